// Real-number model of the quota_accu switched-current integrator, one update a clock.
`timescale 1ns / 1ps

module quota_model #(
  parameter real    LEAK      = 0.0,  // l
  parameter real    GAIN_ERR  = 0.0,  // g
  parameter real    OFFSET    = 0.0,  // o, A per clock
  parameter real    NOISE_RMS = 0.0,  // rms of e(n), A
  parameter integer SEED      = 1
) (
  input  logic phi1, phi2, dump,
  input  real  x,                     // input current of this clock, A (differential)
  output real  y                      // held sum, A (differential)
);

  localparam integer NOISE_STEPS = 1000000;  // $dist_normal returns integers: e(n) in NOISE_RMS / NOISE_STEPS

  localparam real A = 1.0 - LEAK;    // a, the held sum kept over a clock
  localparam real G = 1.0 + GAIN_ERR;

  real    e;
  integer seed;
  logic   dumping;                    // dump level as phi1 fell in this clock

  initial begin
    seed    = SEED;
    dumping = 1'b0;
    y       = 0.0;
  end

  // DUMP OF THIS CLOCK
  // The cell forms d = dump and not p1, so a dump is taken as the dump level when phi1 falls.
  always @(negedge phi1)
    dumping = dump;

  // END OF CLOCK N
  always @(negedge phi2) begin
    e = NOISE_RMS * $dist_normal(seed, 0, NOISE_STEPS) / NOISE_STEPS;
    if (dumping)
      y = G * x + OFFSET + e;          // y(n+1) = (1 + g) x(n) + o + e(n)
    else
      y = A * y + G * x + OFFSET + e;  // y(n+1) = (1 - l) y(n) + (1 + g) x(n) + o + e(n)
  end

endmodule
