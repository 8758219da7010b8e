`timescale 1ns / 1ps

module quota_seq_reset_tb;

  // SETTINGS
  localparam integer UNKNOWN_PERIODS = 20;    // master periods with every input unknown
  localparam integer RESET_PERIODS   = 2;
  localparam integer CHECK_PERIODS   = 1200;  // master periods checked after each reset
  localparam integer SEED            = 733;

  logic       clk = 1'b0;
  logic       rst, fast, converted;
  logic [7:0] count;
  logic       phi1, phi2, dump, done;

  quota_seq dut (
    .clk(clk), .rst(rst), .fast(fast), .count(count), .converted(converted),
    .phi1(phi1), .phi2(phi2), .dump(dump), .done(done)
  );

  always #31.25 clk = ~clk;

  integer seed = SEED;
  integer unknown_outputs = 0;
  integer samples = 0;
  integer phi1_seen = 0, phi2_seen = 0, dump_seen = 0, done_seen = 0;
  logic   prev_phi1 = 1'b0, prev_phi2 = 1'b0;
  logic   released = 1'b0;         // the next phi1 starts the first frame after reset
  integer clock_index = 0;
  integer frame_length = 3;        // N of this frame
  integer next_length = 3;         // N given for the next frame

  function automatic integer unknown(input logic level);
    return (level !== 1'b0 && level !== 1'b1) ? 1 : 0;
  endfunction

  // ONE CHECKED PERIOD
  // Inputs stay unknown wherever the sequencer must ignore them: count and fast except at the
  // edge that starts a frame, converted except while done is high.
  task automatic checked_period;
    @(negedge clk);
    samples = samples + 1;
    unknown_outputs = unknown_outputs + unknown(phi1) + unknown(phi2) + unknown(dump) + unknown(done);
    if (phi1 === 1'b1) phi1_seen = phi1_seen + 1;
    if (phi2 === 1'b1) phi2_seen = phi2_seen + 1;
    if (dump === 1'b1) dump_seen = dump_seen + 1;
    if (done === 1'b1) done_seen = done_seen + 1;

    // frame position
    if (phi1 === 1'b1 && prev_phi1 !== 1'b1) begin
      if (released || clock_index == frame_length - 1) begin
        clock_index  = 0;
        frame_length = next_length;
      end else begin
        clock_index = clock_index + 1;
      end
      released = 1'b0;
    end

    // count and rate in the gap after the last phi2 only
    if (prev_phi2 === 1'b1 && phi2 === 1'b0 && clock_index == frame_length - 1) begin
      next_length = 1 + ($random(seed) & 3);
      count       = next_length;
      fast        = $random(seed);
    end else begin
      count = 8'bx;
      fast  = 1'bx;
    end
    converted = (done === 1'b1) ? 1'b1 : 1'bx;

    prev_phi1 = phi1;
    prev_phi2 = phi2;
  endtask

  // RESET FROM AN UNKNOWN STATE
  // The reset edge is sampled with the inputs still unknown, and the first frame reads the
  // count and rate given at the release.
  task automatic reset_and_check;
    @(negedge clk);
    rst       = 1'b1;
    fast      = 1'bx;
    count     = 8'bx;
    converted = 1'bx;
    repeat (RESET_PERIODS) checked_period;
    rst         = 1'b0;
    count       = 3;
    fast        = 1'b0;
    next_length = 3;
    released    = 1'b1;
    repeat (CHECK_PERIODS) checked_period;
  endtask

  // RUN
  initial begin
    rst       = 1'bx;
    fast      = 1'bx;
    count     = 8'bx;
    converted = 1'bx;
    repeat (UNKNOWN_PERIODS) @(negedge clk);
    reset_and_check;

    // a second reset in the middle of a frame
    repeat ($random(seed) & 31) @(negedge clk);
    reset_and_check;

    if (samples != 2 * (RESET_PERIODS + CHECK_PERIODS) || phi1_seen == 0 || phi2_seen == 0
        || dump_seen == 0 || done_seen == 0) begin
      $display("FAIL: the sequence did not run after reset (%0d samples, phi1 %0d, phi2 %0d, dump %0d, done %0d)",
               samples, phi1_seen, phi2_seen, dump_seen, done_seen);
      $fatal(1);
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
