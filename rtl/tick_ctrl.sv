// tick_ctrl: holds the logic in reset while the oscillator is not running, counts the clock
// after the release and opens clk_out through the kit's clock gate at cycle 48.
//
// Reset is asserted at once when run or bias_ok is low and released through two flops on clk,
// so the counter leaves reset on a clean edge. The counter counts clk's rising edges after the
// release; at its 46th edge ready rises and the clock gate opens. Counted from en (clk's first
// rising edge is cycle 0, about 23 us after en), bias_ok comes after clk's first one or two
// edges (about 32 us after en) and the release two edges later, so ready rises at cycle 48 or
// 49 and the gate's latch, which takes ready while clk is low, lets clk_out's first whole
// pulse out by cycle 50. The counter then stops. ready falls at once with reset, and the gate closes on
// clk's next low phase.
module tick_ctrl (
    input  logic clk,
    input  logic run,
    input  logic bias_ok,
    output logic clk_out,
    output logic ready
);
  localparam int unsigned READY_AT = 46;  // edges after the release

  logic arst_n;
  logic [1:0] sync;
  logic rst_n;
  logic [5:0] count;

  assign arst_n = run & bias_ok;

  // reset synchroniser: asserted at once, released on the second rising edge of clk
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};
  assign rst_n = sync[1];

  // cycle counter, stopped once ready is high
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      ready <= 1'b0;
    end else if (!ready) begin
      count <= count + 6'd1;
      if (count == 6'(READY_AT - 1)) ready <= 1'b1;
    end

  // the kit's clock gate: a latch transparent while clk is low, so no runt reaches clk_out
  sky130_fd_sc_hd__dlclkp_1 gate (
      .CLK (clk),
      .GATE(ready),
      .GCLK(clk_out)
  );
endmodule
