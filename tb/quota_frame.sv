// quota_seq with a frame table and seeded input codes, run inside the frame bench by ngspice's d_cosim.
`timescale 1ps / 1ps

module quota_frame (
  input  logic [1:0] from_deck,  // clk, rst
  output logic [7:0] to_deck     // phi1, phi2, dump, done, code[3:0]
);

  // SETTINGS
  localparam integer SEED       = 3573;  // frames of -1.25, +2.25 and -5 uA
  localparam integer CODE_MAX   = 5;     // 0.25 uA a step in the deck, so |x| <= 1.25 uA
  localparam integer CODE_TICK  = 3;     // x changes at the falling master edge after it, mid-phi1
  localparam integer ANSWER_LAG = 3;     // master periods from done to converted

  // Clocks a frame. The last frame only starts, so that done reports the one before it.
  function automatic logic [7:0] frame_length(input integer frame);
    case (frame)
      0:       return 8'd1;
      1:       return 8'd2;
      2:       return 8'd5;
      default: return 8'd1;
    endcase
  endfunction

  logic clk, rst;
  assign {clk, rst} = from_deck;

  // SEQUENCER
  logic [7:0] count;
  logic       converted;
  logic       phi1, phi2, dump, done;

  quota_seq sequencer (
    .clk(clk), .rst(rst), .fast(1'b0), .count(count), .converted(converted),
    .phi1(phi1), .phi2(phi2), .dump(dump), .done(done)
  );

  // FRAME TABLE
  // Frames are followed by counting phi1 pulses, since dump stays high across frames of one
  // clock. The next frame's count is given from the second master period of the last clock.
  integer frame = 0;
  integer clock_index = 0;
  integer ticks_high = 0;           // master edges seen with phi1 high in this clock
  logic   phi1_seen = 1'b0;

  assign count = frame_length(frame);

  always @(posedge clk) begin
    phi1_seen <= phi1;
    if (phi1 && !phi1_seen) begin
      ticks_high <= 1;
      if (clock_index + 1 >= count) begin
        frame       <= frame + 1;
        clock_index <= 0;
      end else begin
        clock_index <= clock_index + 1;
      end
    end else if (phi1) begin
      ticks_high <= ticks_high + 1;
    end
  end

  // CONVERTER
  logic [ANSWER_LAG-1:0] done_delayed = '0;

  always @(posedge clk) done_delayed <= {done_delayed[ANSWER_LAG-2:0], done};
  assign converted = done_delayed[ANSWER_LAG-1];

  // INPUT CODE
  // One signed code a clock in -CODE_MAX..CODE_MAX, drawn at the middle of phi1 as the other
  // benches change x; it stays 0 until the first clock.
  integer      seed = SEED;
  logic [3:0]  code = 4'd0;

  always @(negedge clk)
    if (phi1 && ticks_high == CODE_TICK)
      code <= 4'($random(seed) % (CODE_MAX + 1));

  assign to_deck = {phi1, phi2, dump, done, code};

endmodule
