// replay_tb: tick_ctrl's kit-cell netlist (flow/cells.sh's gate-level Verilog, the kit's Verilog
// models) driven by the edges of clk, run and bias_ok that a transistor run of the analog top
// gave, for the benches that carry the logic (benches/logicreplay.py).
//
// The events file (+events=PATH) holds one line an edge, "TIME_NS NAME LEVEL", in time order,
// NAME one of clk, run, bias_ok; the first line of each sets its level at power-up, before which
// it is unknown, as are the cells' flops and latch. It prints "NAME TIME_NS" for each rise of clk
// from low, each rise of ready and clk_out, and each fall of clk and clk_out from high
// ("clk_fall", "clk_out_fall"), at the simulator's 1 ps resolution, so the outputs' edges are
// counted against clk's edges as the logic saw them; "end TIME_NS" after the last event, and
// "error ..." for a line it cannot read or an output unknown 2 ns after every input is known.
// The cells switch with the kit's unit delay (benches/logicreplay.py).
`timescale 1ns / 1ps
`default_nettype none

module replay_tb;
  logic clk, run, bias_ok;
  wire clk_out, ready;

  tick_ctrl dut (
      .clk(clk), .run(run), .bias_ok(bias_ok), .clk_out(clk_out), .ready(ready)
  );

  logic clk_last = 1'bx, out_last = 1'bx;

  // clk's level at power-up is no edge
  always @(clk) begin
    if (clk_last === 1'b0 && clk === 1'b1) $display("clk %.3f", $realtime);
    if (clk_last === 1'b1 && clk === 1'b0) $display("clk_fall %.3f", $realtime);
    clk_last = clk;
  end
  always @(posedge ready) $display("ready %.3f", $realtime);
  always @(clk_out) begin
    if (clk_out === 1'b1) $display("clk_out %.3f", $realtime);
    if (out_last === 1'b1 && clk_out !== 1'b1) $display("clk_out_fall %.3f", $realtime);
    out_last = clk_out;
  end

  // an output still unknown 2 ns (two cell delays) after every input is known is an error
  initial begin
    wait ((^{clk, run, bias_ok}) !== 1'bx);
    #2;
    forever begin
      if ((^{clk_out, ready}) === 1'bx)
        $display("error unknown output at %.3f: ready %b, clk_out %b", $realtime, ready, clk_out);
      @(clk_out or ready);
      #0;
    end
  end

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
