// Drives quota_model with the transistor benches' clocks and prints its held sum at each sample instant.
`timescale 1ns / 1ps

module quota_model_tb #(
  parameter real    LEAK      = 0.0,
  parameter real    GAIN_ERR  = 0.0,
  parameter real    OFFSET    = 0.0,
  parameter real    NOISE_RMS = 0.0,
  parameter integer SEED      = 1
);

  // 50 % crossings of the 1 MHz bench clock, ns from the start of a clock
  localparam real PERIOD    = 1000.0;
  localparam real PHI1_RISE = 62.5;
  localparam real PHI1_FALL = 500.0;
  localparam real PHI2_RISE = 562.5;
  localparam real PHI2_FALL = 1000.0;
  localparam real MID_PHI1  = (PHI1_RISE + PHI1_FALL) / 2.0;
  localparam real SAMPLE    = PHI2_FALL - 5.0;

  logic   phi1 = 1'b0;
  logic   phi2 = 1'b0;
  logic   dump = 1'b0;
  real    x    = 0.0;
  real    y;

  quota_model #(
    .LEAK(LEAK), .GAIN_ERR(GAIN_ERR), .OFFSET(OFFSET), .NOISE_RMS(NOISE_RMS), .SEED(SEED)
  ) dut (.phi1, .phi2, .dump, .x, .y);

  string  path;
  integer file;
  integer fields;
  integer flag;
  real    value;
  real    start;

  task automatic wait_until(input real t);
    #(t - $realtime);
  endtask

  // INPUT SEQUENCE
  // one line a clock: the dump flag and x in A
  initial begin
    if (!$value$plusargs("inputs=%s", path))
      $fatal(1, "no +inputs=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);

    for (int m = 0; !$feof(file); m++) begin
      fields = $fscanf(file, "%d %e\n", flag, value);
      if (fields != 2) begin
        if (!$feof(file))
          $fatal(1, "%s, clock %0d: unreadable line", path, m);
        break;
      end
      start = m * PERIOD;

      wait_until(start + PHI1_RISE);
      phi1 = 1'b1;
      wait_until(start + MID_PHI1);
      x    = value;
      dump = flag != 0;
      wait_until(start + PHI1_FALL);
      phi1 = 1'b0;
      wait_until(start + PHI2_RISE);
      phi2 = 1'b1;
      wait_until(start + SAMPLE);
      $display("sample %0d %.9e", m, y);
      wait_until(start + PHI2_FALL);
      phi2 = 1'b0;
    end
    $fclose(file);
    $finish;
  end

endmodule
