// tick_ctrl: counts the clock once run and bias_ok are up, and opens clk_out at cycle 48.
//
// Every flop is cleared, and the clock gate's latch follows the cleared ready, while run or
// bias_ok is low. bias_ok is low at every power-up, also with en tied high, where run never
// falls, so the logic never counts from the state its cells come up in. Cycle 0 is clk's first
// rising edge with both high; the synchroniser releases the counter on cycle 1, ready rises on
// cycle 48 and the counter stops. The gate's latch takes ready while clk is low, so clk_out's
// first whole pulse is cycle 49, and no pulse reaches clk_out before ready, even where nov comes
// up with clk high. A fall of run or bias_ok drops ready at once and restarts the count; run
// falls only while clk is low, and a fall of bias_ok while clk is high ends clk_out's pulse with
// it.
module tick_ctrl (
    input  logic clk,
    input  logic run,
    input  logic bias_ok,
    output logic clk_out,
    output logic ready
);
  localparam int unsigned READY_AT = 48;  // the cycle on whose rising edge ready rises

  wire up = run & bias_ok;
  logic [1:0] up_sync;
  logic rst_n;
  logic [5:0] count;
  logic gate_clk;

  // synchroniser
  always_ff @(posedge clk or negedge up)
    if (!up) up_sync <= 2'b00;
    else up_sync <= {up_sync[0], 1'b1};
  assign rst_n = up_sync[1];

  // count is k - 1 after cycle k's edge, and stops at READY_AT - 2
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count <= '0;
    else if (count != 6'(READY_AT - 2)) count <= count + 6'd1;

  always_ff @(posedge clk or negedge up)
    if (!up) ready <= 1'b0;
    else if (count == 6'(READY_AT - 2)) ready <= 1'b1;

  // the kit's clock gate, its clock held low while run or bias_ok is low: its latch, which has
  // no reset, then follows the cleared ready whatever state it came up in, so nov's partial
  // power-up pulse cannot pass
  sky130_fd_sc_hd__and2_1 gate_clock (
      .A(clk),
      .B(up),
      .X(gate_clk)
  );
  sky130_fd_sc_hd__dlclkp_1 gate (
      .CLK (gate_clk),
      .GATE(ready),
      .GCLK(clk_out)
  );
endmodule
