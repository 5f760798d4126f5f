// tb_reset: tick_ctrl alone, with the kit's clock gate, from power-up.
//
// run and bias_ok are low from time 0 and clk toggles at 100 kHz from time 0, so the logic is
// held in reset with its clock running. Every state bit is sampled after three clk cycles in
// reset (once with clk high, once low), three cycles after run and bias_ok release it, after
// ready, and three cycles after run falls again: the outputs clk_out and ready, the
// synchroniser's flops and rst_n, the six counter flops and the clock gate's latch. Each sampled
// bit that is x or z counts once, with a line saying which; the last line is
// "unknown_outputs = N".
`timescale 1ns / 1ps
`default_nettype none

module tb_reset;
  localparam real HALF = 5.0e3;  // 100 kHz

  logic clk = 1'b0;
  logic run = 1'b0;
  logic bias_ok = 1'b0;
  wire clk_out, ready;
  int unsigned unknown = 0;

  tick_ctrl dut (
      .clk(clk), .run(run), .bias_ok(bias_ok), .clk_out(clk_out), .ready(ready)
  );

  always #(HALF) clk = ~clk;

  task automatic count_bits(input string when, input string name, input logic [7:0] value,
                            input int unsigned width);
    for (int unsigned i = 0; i < width; i++)
      if ((^value[i]) === 1'bx) begin
        unknown++;
        $display("UNKNOWN %s: %s bit %0d is %b", when, name, i, value[i]);
      end
  endtask

  task automatic sample(input string when);
    count_bits(when, "clk_out", {7'b0, clk_out}, 1);
    count_bits(when, "ready", {7'b0, ready}, 1);
    count_bits(when, "up_sync", {6'b0, dut.up_sync}, 2);
    count_bits(when, "rst_n", {7'b0, dut.rst_n}, 1);
    count_bits(when, "count", {2'b0, dut.count}, 6);
    count_bits(when, "gate latch", {7'b0, dut.gate.m0}, 1);
  endtask

  initial begin
    // in reset from power-up: three cycles, then once in a high phase and once in a low phase
    repeat (3) @(negedge clk);
    #(HALF / 2.0);
    sample("in reset, clk low");
    @(posedge clk);
    #(HALF / 2.0);
    sample("in reset, clk high");

    // released between edges: run first, bias_ok a cycle later
    @(negedge clk);
    #(HALF / 2.0);
    run = 1'b1;
    repeat (2) @(negedge clk);
    bias_ok = 1'b1;
    repeat (3) @(posedge clk);
    #(HALF / 2.0);
    sample("three cycles after the release");

    // past ready (50 edges after bias_ok) with the gate open
    repeat (55) @(posedge clk);
    #(HALF / 2.0);
    sample("after ready, clk high");

    // in reset again
    @(negedge clk);
    #(HALF / 2.0);
    run = 1'b0;
    repeat (3) @(posedge clk);
    #(HALF / 2.0);
    sample("three cycles after run fell");

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule

`default_nettype wire
