`timescale 1ns / 1ps

module servo_tb #(
  parameter VARIANT = "paper",
  parameter int LATENCY = 1,
  parameter int PHASES = 1,
  parameter int UPDATES = 10,
  parameter real EPSILON = 0.6,
  parameter int SPECIAL = 100,
  parameter TARGETS = "servo_targets.txt",
  parameter RESULTS = "servo_codes.txt",
  parameter LEVELS = "chain_levels.txt",
  parameter START = "",
  parameter int LIMIT = 100000
);

  localparam real PERIOD = 25.0;

  logic clk = 1'b0;
  logic [19:0] dac;
  logic [7:0] code;
  logic done;

  always #(PERIOD / 2) clk = ~clk;

  servo #(
    .BITS(8), .DACBITS(20), .VLOW(0.0), .VHIGH(1.4), .VZERO(0.2), .VLSB(1.0 / 256),
    .EPSILON(EPSILON), .UPDATES(UPDATES), .PHASES(PHASES), .TARGETS(TARGETS), .RESULTS(RESULTS),
    .START(START)
  ) servo (.clk(clk), .code(code), .dac(dac), .done(done));

  chain8 #(
    .VARIANT(VARIANT), .LATENCY(LATENCY), .DACBITS(20), .VLOW(0.0), .VHIGH(1.4),
    .VREFN(0.2), .VREFP(1.2), .SPECIAL(SPECIAL), .LEVELS(LEVELS)
  ) chain (.clk(clk), .dac(dac), .code(code));

  // period limit
  initial begin
    for (int n = 0; n < LIMIT && !done; n++)
      @(posedge clk);
    if (!done)
      $fatal(1, "servo_tb: no result after %0d periods", LIMIT);
    $display("servo_tb: finished after %0.1f ns", $realtime);
    $finish;
  end

endmodule
