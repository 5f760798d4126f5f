// tick_ctrl: counts the clock from its start and opens clk_out through the kit's clock gate at
// cycle 48, once the reference is up.
//
// Cycles count from en: clk's first rising edge after run rose is cycle 0 (19 to 31 us after en
// in the model bench's start-up runs at the three corners). run is synchronised by two flops on
// clk (reset at once while run is low), which release the counter on cycle 1; the counter then
// counts clk's rising edges and stops at its last value, so ready can rise on cycle 48 whatever
// the clock's speed. bias_ok comes 7 to 15 us after clk's first edge there, one to three cycles
// in; its own two flops (cleared at once while run or bias_ok is low) let ready rise on the
// third edge after it at the earliest.
// ready rises on cycle 48, or on that third edge if it is later; it falls at once while run or
// bias_ok is low, and after a dip of bias_ok alone it rises again on the third edge after. The
// gate's latch takes ready while clk is low, so clk_out's first whole pulse is cycle 49 and no
// runt reaches clk_out; the gate closes on clk's next low phase after ready falls.
module tick_ctrl (
    input  logic clk,
    input  logic run,
    input  logic bias_ok,
    output logic clk_out,
    output logic ready
);
  localparam int unsigned READY_AT = 48;  // the cycle on whose rising edge ready rises

  logic [1:0] run_sync;
  logic [1:0] ok_sync;
  logic ok_n;
  logic rst_n;
  logic [5:0] count;

  // run's synchroniser: asserted at once, released on cycle 1
  always_ff @(posedge clk or negedge run)
    if (!run) run_sync <= 2'b00;
    else run_sync <= {run_sync[0], 1'b1};
  assign rst_n = run_sync[1];

  // bias_ok's synchroniser: cleared at once while run or bias_ok is low
  assign ok_n = run & bias_ok;
  always_ff @(posedge clk or negedge ok_n)
    if (!ok_n) ok_sync <= 2'b00;
    else ok_sync <= {ok_sync[0], 1'b1};

  // cycles after the release: count is k - 1 after cycle k's edge, and stops at READY_AT - 2
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count <= '0;
    else if (count != 6'(READY_AT - 2)) count <= count + 6'd1;

  // ready: on cycle READY_AT (count READY_AT - 2 before its edge), bias_ok synchronised by then
  always_ff @(posedge clk or negedge ok_n)
    if (!ok_n) ready <= 1'b0;
    else if (count == 6'(READY_AT - 2) && ok_sync[1]) ready <= 1'b1;

  // the kit's clock gate: a latch transparent while clk is low, so no runt reaches clk_out
  sky130_fd_sc_hd__dlclkp_1 gate (
      .CLK (clk),
      .GATE(ready),
      .GCLK(clk_out)
  );
endmodule
