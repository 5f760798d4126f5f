// model_tb: turtle_tick_model with tick_ctrl's RTL at one point, for the model bench
// (benches/model.py). The parameters come from the fit at the corner (iverilog -P), the point
// (code, supply, temperature) from the command line's -P too. en rises at 10 us, as in the
// transistor run (benches/model_top.sp), and the bench ends at STOP_US. It prints one line an
// event, "NAME TIME_NS", for en's rise and each rising edge of clk, ready and clk_out; the
// bench's measurements are benches/model.py's, the same as on the transistor run's data.
`timescale 1ns / 1ps
`default_nettype none

module model_tb;
  parameter real F_CORNER_KHZ = 99.49;
  parameter real S1 = 0.036;
  parameter real S2 = 0.0;
  parameter real KV = 1.5e-3;
  parameter real A1 = 7.1e-5;
  parameter real A2 = -3.8e-6;
  parameter real T_FIRST_US = 23.0;
  parameter real T_OK_US = 32.5;
  parameter int CODE = 11;
  parameter real VDD = 1.8;
  parameter real TEMP = 27.0;
  parameter real EN_US = 10.0;
  parameter real STOP_US = 800.0;

  logic en = 1'b0;
  logic [3:0] trim = 4'(CODE);
  real vdd = VDD;
  real temp = TEMP;
  wire clk, run, bias_ok, clk_out, ready;

  turtle_tick_model #(
      .F_CORNER_KHZ(F_CORNER_KHZ), .S1(S1), .S2(S2), .KV(KV), .A1(A1), .A2(A2),
      .T_FIRST_US(T_FIRST_US), .T_OK_US(T_OK_US)
  ) osc (
      .en(en), .trim(trim), .vdd(vdd), .temp(temp),
      .clk(clk), .run(run), .bias_ok(bias_ok)
  );

  tick_ctrl ctrl (
      .clk(clk), .run(run), .bias_ok(bias_ok), .clk_out(clk_out), .ready(ready)
  );

  always @(posedge en) $display("en %.3f", $realtime);
  always @(posedge clk) $display("clk %.3f", $realtime);
  always @(posedge ready) $display("ready %.3f", $realtime);
  always @(posedge clk_out) $display("clk_out %.3f", $realtime);

  initial begin
    #(EN_US * 1000.0) en = 1'b1;
    #((STOP_US - EN_US) * 1000.0);
    $display("end %.3f", $realtime);
    $finish;
  end
endmodule
