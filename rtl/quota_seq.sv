// Phase, dump and done sequencer of the quota_accu integrator, clocked from the 16 MHz master.
module quota_seq (
  input  logic       clk,        // 16 MHz master
  input  logic       rst,        // synchronous, active high
  input  logic       fast,       // 0: 1 MHz clocks, 1: 2 MHz clocks
  input  logic [7:0] count,      // N, clocks a frame, 1 to 255 (0 is taken as 1)
  input  logic       converted,  // the converter has read the held sum
  output logic       phi1, phi2, dump, done
);

  // PHASE TICKS
  // A 1 MHz clock is 16 master periods (phi1 0-6, gap, phi2 8-14, gap), a 2 MHz clock 8 (phi1 0-2,
  // gap, phi2 4-6, gap).
  typedef struct packed {
    logic [3:0] phi1_last, phi2_first, phi2_last, clock_last;
  } clock_ticks;

  localparam clock_ticks SLOW      = {4'd6, 4'd8, 4'd14, 4'd15};
  localparam clock_ticks FAST      = {4'd2, 4'd4, 4'd6, 4'd7};
  localparam logic [3:0] DUMP_TICK = 4'd1;  // inside phi1 at both rates

  // SEQUENCE STATE
  logic       running;            // low from reset until the first frame starts
  logic       follows_frame;      // a finished frame precedes this one
  logic       frame_fast;         // rate of this frame from its second clock
  logic       clock_fast;         // rate of this clock
  logic [7:0] last_clock;         // N - 1 of this frame
  logic [7:0] clock_index;        // clock within the frame
  logic [3:0] tick;               // master period within the clock

  logic       follows_frame_next, frame_fast_next, clock_fast_next;
  logic [7:0] last_clock_next, clock_index_next;
  logic [3:0] tick_next;

  clock_ticks ticks, ticks_next;  // of this clock's rate and of the next state's

  assign ticks      = clock_fast ? FAST : SLOW;
  assign ticks_next = clock_fast_next ? FAST : SLOW;

  // NEXT STATE
  // The input of the last clock reaches the output in phi1 of the next frame's first clock, so
  // done is given in that clock's phi2. It stays at its final tick until converted is seen, and
  // the finished sum is held while the converter reads it. That clock runs at the finished
  // frame's rate, because the last increment settles in it, and a new rate takes effect from
  // the second clock.
  logic clock_end, frame_start, waiting;

  assign clock_end   = tick == ticks.clock_last;
  assign frame_start = !running || (clock_end && clock_index == last_clock);
  assign waiting     = follows_frame && clock_index == 8'd0 && tick == ticks.phi2_last
                       && !converted;

  always_comb begin
    follows_frame_next = follows_frame;
    frame_fast_next    = frame_fast;
    clock_fast_next    = clock_fast;
    last_clock_next    = last_clock;
    clock_index_next   = clock_index;
    tick_next          = tick;

    if (frame_start) begin
      follows_frame_next = running;
      frame_fast_next    = fast;
      clock_fast_next    = running ? frame_fast : fast;
      last_clock_next    = (count == 8'd0) ? 8'd0 : count - 8'd1;
      clock_index_next   = 8'd0;
      tick_next          = 4'd0;
    end else if (!waiting) begin
      if (clock_end) begin
        clock_fast_next  = frame_fast;
        clock_index_next = clock_index + 8'd1;
        tick_next        = 4'd0;
      end else begin
        tick_next = tick + 4'd1;
      end
    end
  end

  // OUTPUT DECODE
  // Outputs are decoded from the next state and registered, so each one comes from a flop.
  // dump is updated only at DUMP_TICK, to whether this clock starts a frame. The cell forms
  // d = dump and not p1, so dump must stay high past phi1's fall and through the dump clock's
  // phi2. Frames of one clock back to back keep it high.
  logic phi1_next, phi2_next;

  assign phi1_next = tick_next <= ticks_next.phi1_last;
  assign phi2_next = tick_next >= ticks_next.phi2_first && tick_next <= ticks_next.phi2_last;

  // REGISTERS
  always_ff @(posedge clk) begin
    if (rst) begin
      running       <= 1'b0;
      follows_frame <= 1'b0;
      frame_fast    <= 1'b0;
      clock_fast    <= 1'b0;
      last_clock    <= 8'd0;
      clock_index   <= 8'd0;
      tick          <= 4'd0;
      phi1          <= 1'b0;
      phi2          <= 1'b0;
      dump          <= 1'b0;
      done          <= 1'b0;
    end else begin
      running       <= 1'b1;
      follows_frame <= follows_frame_next;
      frame_fast    <= frame_fast_next;
      clock_fast    <= clock_fast_next;
      last_clock    <= last_clock_next;
      clock_index   <= clock_index_next;
      tick          <= tick_next;
      phi1          <= phi1_next;
      phi2          <= phi2_next;
      if (tick_next == DUMP_TICK)
        dump        <= clock_index_next == 8'd0;
      done          <= phi2_next && clock_index_next == 8'd0 && follows_frame_next;
    end
  end

endmodule
