`timescale 1ns / 1ps

module quota_seq_tb;

  // SETTINGS
  localparam integer FRAMES       = 160;      // frames whose held sum is checked
  localparam integer PERIOD_LIMIT = 400000;   // master periods before the run is declared stuck
  localparam integer SEED         = 4101;
  localparam integer LATE_MAX     = 300;      // longest wait for converted, master periods
  localparam integer MESSAGE_MAX  = 40;

  localparam real LEAK       = 2.0e-3;
  localparam real GAIN_ERR   = -1.5e-3;
  localparam real OFFSET     = 0.4e-9;
  localparam real FULL_SCALE = 1.25e-6;
  localparam real TOLERANCE  = 1.0e-12;       // relative, with FULL_SCALE as the floor

  localparam real A = 1.0 - LEAK;
  localparam real G = 1.0 + GAIN_ERR;

  localparam integer EARLY = 0, PROMPT = 1, LATE = 2;

  // DEVICE AND MODEL
  logic       clk = 1'b0;
  logic       rst, fast, converted;
  logic [7:0] count;
  logic       phi1, phi2, dump, done;
  real        x, y;

  quota_seq dut (
    .clk(clk), .rst(rst), .fast(fast), .count(count), .converted(converted),
    .phi1(phi1), .phi2(phi2), .dump(dump), .done(done)
  );

  quota_model #(.LEAK(LEAK), .GAIN_ERR(GAIN_ERR), .OFFSET(OFFSET)) model (
    .phi1(phi1), .phi2(phi2), .dump(dump), .x(x), .y(y)
  );

  always #31.25 clk = ~clk;

  integer failures = 0;

  task automatic fail(input string what);
    failures = failures + 1;
    if (failures <= MESSAGE_MAX)
      $display("FAIL at %t: %s", $realtime, what);
  endtask

  // OUTPUT EDGES
  // Every edge is counted as an event and again from the samples, so a glitch between two
  // master edges shows up as a difference.
  integer counting = 0;
  integer event_edges = 0;
  integer sampled_edges = 0;

  always @(phi1) if (counting) event_edges = event_edges + 1;
  always @(phi2) if (counting) event_edges = event_edges + 1;
  always @(dump) if (counting) event_edges = event_edges + 1;
  always @(done) if (counting) event_edges = event_edges + 1;

  // CHECKER STATE
  integer seed = SEED;
  integer periods = 0;
  logic   prev_phi1 = 1'b0, prev_phi2 = 1'b0, prev_dump = 1'b0, prev_done = 1'b0;
  integer run = 0;                 // samples the phase pair has held
  integer last_high = 0;           // 1 or 2, the phase high before this gap
  logic   from_reset = 1'b1;       // the previous sample was in reset
  logic   frame_fast = 1'b0;       // rate the frame asked for, from its second clock
  logic   clock_fast = 1'b0;       // rate this clock must run at
  integer frame_length = 1;
  integer clock_index = 0;
  integer rise_period = 0;         // master period in which phi1 of this clock rose
  logic   after_dump_clock = 1'b0; // the previous clock was a frame's first clock
  logic   follows_frame = 1'b0;    // a finished frame precedes this one
  real    reference = 0.0;
  real    y_before = 0.0;
  integer frames_checked = 0;

  // STIMULUS STATE
  integer plan_index = 0;
  integer mode = EARLY;
  integer late_wait = 0;
  integer reset_after = -1;        // samples until a reset in the middle of a frame
  integer reset_length = 0;
  logic   prev_phi1_drive = 1'b0, prev_phi2_drive = 1'b0, prev_done_drive = 1'b0;

  // COVERAGE
  integer seen_one = 0, seen_full = 0, seen_zero = 0, seen_slow = 0, seen_fast = 0;
  integer seen_early = 0, seen_late = 0, seen_prompt = 0, resets = 0, frames_after_reset = 0;
  integer seen_faster = 0, seen_slower = 0, seen_dump_held = 0, fast_after_reset = 0;
  integer applied_count = 0;
  integer finished_length = 1;     // the frame whose sum is held for done
  integer finished_count = 0;
  logic   finished_fast = 1'b0;
  real    finished_sum = 0.0;

  function automatic integer width(input logic rate);
    return rate ? 3 : 7;
  endfunction

  function automatic string rate_name(input logic rate);
    return rate ? "2 MHz" : "1 MHz";
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // FRAME PLAN
  // The first frames cover the corners of count and rate, the rest are drawn from the seed.
  task automatic apply_plan;
    integer n;
    logic   rate;
    case (plan_index)
      0: begin n = 1;   rate = 1'b0; end
      1: begin n = 255; rate = 1'b0; end
      2: begin n = 255; rate = 1'b1; end
      3: begin n = 0;   rate = 1'b1; end
      4: begin n = 1;   rate = 1'b1; end
      5: begin n = 2;   rate = 1'b0; end
      default: begin
        n    = ($random(seed) & 7) == 0 ? 1 + ($random(seed) & 255) : 1 + ($random(seed) & 15);
        n    = n > 255 ? 255 : n;
        rate = $random(seed) & 1;
      end
    endcase
    count = n;
    fast  = rate;
    plan_index = plan_index + 1;
  endtask

  task automatic apply_junk;
    count = $random(seed);
    fast  = $random(seed);
  endtask

  // CHECKS OF ONE SAMPLE
  // Samples are taken at the falling master edge, so the inputs read here are those the
  // sequencer saw at the rising edge just before.
  task automatic check_sample;
    logic   expect_phi1, expect_phi2, expect_dump, new_frame, last_clock, done_clock, phi2_fell, phi1_rose;
    logic   previous_fast;
    integer w, since_rise;
    string  where;

    if (counting) begin
      sampled_edges = sampled_edges + (phi1 != prev_phi1) + (phi2 != prev_phi2)
                      + (dump != prev_dump) + (done != prev_done);
      if (sampled_edges != event_edges) begin
        fail("an output changed between master edges");
        sampled_edges = event_edges;
      end
    end

    if (rst) begin
      if (phi1 !== 1'b0 || phi2 !== 1'b0 || dump !== 1'b0 || done !== 1'b0)
        fail("an output is not low in reset");
      if (prev_phi2 && !phi2)
        reference = (clock_index == 0) ? G * x + OFFSET : A * reference + G * x + OFFSET;
      from_reset       = 1'b1;
      follows_frame    = 1'b0;
      after_dump_clock = 1'b0;
      counting         = 1;
    end else begin
      w          = width(clock_fast);
      last_clock = clock_index == frame_length - 1;
      done_clock = clock_index == 0 && follows_frame;

      // expected phases from the previous sample
      if (from_reset) begin
        expect_phi1 = 1'b1;
        expect_phi2 = 1'b0;
      end else if (prev_phi1) begin
        expect_phi1 = run < w;
        expect_phi2 = 1'b0;
      end else if (prev_phi2) begin
        expect_phi1 = 1'b0;
        expect_phi2 = run < w || (done_clock && !converted);
      end else begin
        expect_phi1 = last_high == 2;
        expect_phi2 = last_high == 1;
      end

      if (phi1 === 1'b1 && phi2 === 1'b1)
        fail("phi1 and phi2 overlap");
      if (phi1 !== expect_phi1) begin
        if (prev_phi1)
          fail($sformatf("phi1 is not %0d master periods long in clock %0d of the frame, which must run at %s",
                         w, clock_index, rate_name(clock_fast)));
        else if (from_reset)
          fail("phi1 does not start the first frame after reset");
        else
          fail("the gap before phi1 is not one master period");
      end
      if (phi2 !== expect_phi2) begin
        if (prev_phi2 && done_clock)
          fail("the first phi2 of the frame is not held until converted");
        else if (prev_phi2)
          fail($sformatf("phi2 is not %0d master periods long in clock %0d of the frame, which must run at %s",
                         w, clock_index, rate_name(clock_fast)));
        else
          fail("the gap before phi2 is not one master period");
      end

      // clock and frame boundaries
      phi1_rose = phi1 && !prev_phi1;
      phi2_fell = prev_phi2 && !phi2;

      if (phi2_fell) begin
        reference = (clock_index == 0) ? G * x + OFFSET : A * reference + G * x + OFFSET;
        if (last_clock) begin
          finished_sum    = reference;
          finished_length = frame_length;
          finished_count  = applied_count;
          finished_fast   = frame_fast;
        end
      end else if (done && prev_done && y != y_before) begin
        fail("the held sum changed while done is high");
      end else if (y != y_before) begin
        fail("the held sum changed outside the end of phi2");
      end

      // A frame's first clock runs at the finished frame's rate, and the first frame after
      // reset at its own.
      if (phi1_rose) begin
        new_frame        = from_reset || last_clock;
        after_dump_clock = !from_reset && clock_index == 0;
        previous_fast    = clock_fast;
        rise_period      = periods;
        if (new_frame) begin
          follows_frame = !from_reset;
          clock_fast    = from_reset ? fast : frame_fast;
          frame_fast    = fast;
          applied_count = count;
          frame_length  = (count == 8'd0) ? 1 : count;
          clock_index   = 0;
        end else begin
          clock_fast  = frame_fast;
          clock_index = clock_index + 1;
        end
        if (clock_index == 1 && clock_fast && !previous_fast) seen_faster = seen_faster + 1;
        if (clock_index == 1 && !clock_fast && previous_fast) seen_slower = seen_slower + 1;
        if (from_reset && clock_fast) fast_after_reset = fast_after_reset + 1;
        done_clock = clock_index == 0 && follows_frame;
      end

      // dump, one master period after phi1 rises in a frame's first clock to the same in the next
      since_rise  = periods - rise_period;
      expect_dump = (clock_index == 0 && since_rise >= 1) || (after_dump_clock && since_rise == 0);
      if (dump !== expect_dump) begin
        where = $sformatf("at master period %0d of clock %0d of the frame (phi1 rises at 0)", since_rise, clock_index);
        if (dump === 1'b1 && !prev_dump)
          fail({"dump rises ", where, (clock_index == 0 && !after_dump_clock) ? ", 1 expected" : ", where it must stay low"});
        else if (dump === 1'b0 && prev_dump)
          fail({"dump falls ", where, (clock_index != 0 && after_dump_clock) ? ", 1 expected" : ", where it must stay high"});
        else if (expect_dump)
          fail({"dump is not high ", where});
        else
          fail({"dump is high ", where});
      end
      if (phi1_rose && after_dump_clock && clock_index == 0 && dump === 1'b1)
        seen_dump_held = seen_dump_held + 1;

      if (done !== (phi2 && done_clock))
        fail("done is not high exactly in phi2 of the first clock after a finished frame");

      // held sum of the finished frame
      if (done && !prev_done) begin
        if (magnitude(y - finished_sum) > TOLERANCE * (magnitude(finished_sum) + FULL_SCALE))
          fail($sformatf("held sum %g A against %g A after %0d clocks as done rises", y,
                         finished_sum, finished_length));
        frames_checked = frames_checked + 1;
        if (finished_length == 1) seen_one = seen_one + 1;
        if (finished_length == 255) seen_full = seen_full + 1;
        if (finished_count == 0) seen_zero = seen_zero + 1;
        if (finished_fast) seen_fast = seen_fast + 1; else seen_slow = seen_slow + 1;
        if (mode == EARLY) seen_early = seen_early + 1;
        if (mode == PROMPT) seen_prompt = seen_prompt + 1;
        if (mode == LATE) seen_late = seen_late + 1;
        if (resets > 0) frames_after_reset = frames_after_reset + 1;
      end

      from_reset = 1'b0;
    end

    if ({phi1, phi2} == {prev_phi1, prev_phi2})
      run = run + 1;
    else
      run = 1;
    if (phi1) last_high = 1;
    if (phi2) last_high = 2;
    prev_phi1 = phi1;
    prev_phi2 = phi2;
    prev_dump = dump;
    prev_done = done;
    y_before  = y;
  endtask

  // STIMULUS OF ONE SAMPLE
  // The input current is drawn at each rise of phi1 and held through the clock. count and
  // fast are random in the frame and take the planned values only in the period before the
  // edge that starts the next frame, the gap after the last phi2. converted is random except
  // in the first clock after a finished frame, where the mode of this done drives it.
  task automatic drive_sample;
    if (reset_after == 0) begin
      rst = 1'b1;
      reset_length = reset_length - 1;
      if (reset_length == 0) begin
        reset_after = -1;
        resets = resets + 1;
        apply_plan;
      end
    end else begin
      rst = 1'b0;
      if (reset_after > 0)
        reset_after = reset_after - 1;
    end

    if (!rst && phi1 && !prev_phi1_drive) begin
      x = FULL_SCALE * (($random(seed) % 100001) / 100000.0);
      if (clock_index == 0) begin
        apply_junk;
        if (plan_index == 9 || plan_index == 40 || plan_index == 100) begin
          reset_after  = $random(seed) & 255;
          reset_length = 1 + ($random(seed) & 3);
        end
      end
      if (clock_index == 0 && follows_frame) begin
        mode      = $random(seed) & 3;
        mode      = mode == 3 ? LATE : mode;
        late_wait = (($random(seed) & 1) ? width(clock_fast) : 1 + ($random(seed) & 511) % LATE_MAX);
        converted = mode == EARLY;
      end else begin
        converted = $random(seed);
      end
    end else if (!rst && done) begin
      if (!prev_done_drive)
        apply_junk;
      if (mode == PROMPT)
        converted = 1'b1;
      else if (mode == LATE) begin
        converted = late_wait == 0;
        if (late_wait > 0) late_wait = late_wait - 1;
      end
    end else if (!rst && !phi1 && !(clock_index == 0 && follows_frame)) begin
      converted = $random(seed);
    end

    if (!rst && prev_phi2_drive && !phi2 && clock_index == frame_length - 1)
      apply_plan;

    prev_phi1_drive = phi1;
    prev_phi2_drive = phi2;
    prev_done_drive = done;
  endtask

  // RUN
  initial begin
    $timeformat(-9, 2, " ns", 0);
    rst       = 1'b1;
    converted = 1'b0;
    x         = 0.0;
    apply_plan;

    repeat (3) @(negedge clk) check_sample;
    rst = 1'b0;

    while (frames_checked < FRAMES && periods < PERIOD_LIMIT) begin
      @(negedge clk);
      periods = periods + 1;
      check_sample;
      drive_sample;
    end

    if (frames_checked < FRAMES)
      fail($sformatf("only %0d of %0d frames finished in %0d master periods", frames_checked, FRAMES, periods));
    if (seen_one == 0 || seen_full == 0 || seen_zero == 0 || seen_slow == 0 || seen_fast == 0)
      fail("the frames did not cover N = 1, 0 and 255 at both rates");
    if (seen_early == 0 || seen_prompt == 0 || seen_late == 0)
      fail("the frames did not cover early, prompt and late conversions");
    if (resets == 0 || frames_after_reset == 0)
      fail("no frame was checked after a reset in the middle of a frame");
    if (seen_faster == 0 || seen_slower == 0)
      fail("the frames did not cover a rate change both ways in a frame of two clocks or more");
    if (fast_after_reset == 0)
      fail("no first frame after reset ran at 2 MHz");
    if (seen_dump_held == 0)
      fail("no dump was held through frames of one clock back to back");

    $display("checked %0d frames in %0d master periods with %0d resets: %0d of one clock, %0d of 255, %0d slow, %0d fast, %0d early, %0d prompt and %0d late conversions",
             frames_checked, periods, resets, seen_one, seen_full, seen_slow, seen_fast,
             seen_early, seen_prompt, seen_late);
    $display("rate changes in a second clock: %0d to 2 MHz, %0d to 1 MHz; first frames after reset at 2 MHz: %0d; dumps held into the next frame's first clock: %0d",
             seen_faster, seen_slower, fast_after_reset, seen_dump_held);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
