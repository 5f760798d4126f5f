// replay_tb: tick_ctrl's kit-cell netlist (flow/cells.sh's gate-level Verilog, the kit's Verilog
// models) driven by the edges of clk, run and bias_ok that a transistor run of the analog top
// gave, for the benches that carry the logic (benches/logicreplay.py).
//
// The events file (+events=PATH) holds one line an edge, "TIME_NS NAME LEVEL", in time order,
// NAME one of clk, run, bias_ok. The inputs start low 1 ps after time 0, as in the transistor
// run, where the supply starts at 0 V. It prints "NAME TIME_NS" for each rising edge of clk, ready
// and clk_out and each falling edge of clk and clk_out ("clk_fall", "clk_out_fall"), at the
// simulator's 1 ps resolution, so the outputs' edges are counted against clk's edges as the logic
// saw them; "end TIME_NS" after the last event, and "error ..." for a line it cannot read.
`timescale 1ns / 1ps
`default_nettype none

module replay_tb;
  logic clk, run, bias_ok;
  wire clk_out, ready;

  tick_ctrl dut (
      .clk(clk), .run(run), .bias_ok(bias_ok), .clk_out(clk_out), .ready(ready)
  );

  always @(posedge clk) $display("clk %.3f", $realtime);
  always @(negedge clk) if ($realtime > 0.002) $display("clk_fall %.3f", $realtime);
  always @(posedge ready) $display("ready %.3f", $realtime);
  always @(posedge clk_out) $display("clk_out %.3f", $realtime);
  always @(negedge clk_out) if ($realtime > 0.002) $display("clk_out_fall %.3f", $realtime);

  initial begin
    int fd, n, level;
    real t;
    string path;
    logic [8*8-1:0] name;
    if (!$value$plusargs("events=%s", path)) begin
      $display("error no +events=PATH");
      $finish;
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("error cannot open %s", path);
      $finish;
    end
    #0.001;
    clk = 1'b0;
    run = 1'b0;
    bias_ok = 1'b0;
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%f %s %d\n", t, name, level);
      if (n != 3) begin
        if (!$feof(fd)) $display("error unreadable line after %.3f", $realtime);
        break;
      end
      if (t < $realtime) begin
        $display("error event at %.3f before %.3f", t, $realtime);
        break;
      end
      #(t - $realtime);
      if (name == "clk") clk = level[0];
      else if (name == "run") run = level[0];
      else if (name == "bias_ok") bias_ok = level[0];
      else $display("error unknown signal %s", name);
    end
    #1;
    $display("end %.3f", $realtime);
    $finish;
  end
endmodule
