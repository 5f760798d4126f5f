// tb_powerup: tick_ctrl alone, with the kit's cells, from a power-up with en already high.
//
// en tied high through the supply ramp holds run high from the start, so run never falls; only
// bias_ok, low until the reference has settled, marks the power-up. Silicon's flops and latches
// come up in any state, so each case starts from a state the bench sets before the supply is
// "up" at 1 ns (unknown, or definite values forced into the flops and the clock gate's latch),
// and only then do run (high) and bias_ok (low) take their levels. Where nov's divider comes up
// with q high, clk is high from power-up (a partial pulse) until the ring's first edge.
//
//   case                 clk                               bias_ok   state at power-up
//   partial, unknown     high 0.3 to 54 us, then 100 kHz  45 us     every flop and latch unknown
//   partial, count 40    high 0.3 to 54 us, then 100 kHz  45 us     synchroniser 11, count 40,
//                                                                    ready and the latch set
//   partial, count 47    high 0.3 to 54 us, then 100 kHz  45 us     the same with count 47
//   low, unknown         low, then 100 kHz from 50 us     45 us     every flop and latch unknown
//   low, late bias_ok    low, then 100 kHz from 50 us     75 us     count 47, the rest set
//
// Each case fails on: an unknown clk_out or ready from 2 ns on; clk_out high before ready's
// first rise; ready rising on any edge but cycle 48, cycle 0 being clk's first rising edge with
// run and bias_ok both high; ready not risen 80 cycles after bias_ok; clk_out's first rising
// edge not on the clk edge after ready's, or a later clk pulse not passed. It prints a line
// starting with FAIL for each, and "powerup_failures = N" and "unknown_outputs = N" (unknown
// values of clk_out or ready, each counted once when it starts) at the end.
`timescale 1ns / 1ps
`default_nettype none

module powerup_case #(
    parameter string NAME = "",
    parameter bit PARTIAL = 1'b1,       // clk high from power-up until 54 us
    parameter bit PRESET = 1'b0,        // definite state at power-up, else unknown
    parameter int unsigned COUNT = 0,   // the counter's state at power-up
    parameter real BIAS_OK_NS = 45.0e3
) ();
  localparam real HALF = 5.0e3;             // 100 kHz
  localparam real FIRST_RISE = 50.0e3;      // clk's first rise without a partial pulse
  localparam real PARTIAL_FALL = 54.0e3;    // the partial pulse's end
  localparam int unsigned READY_CYCLE = 48;
  localparam int unsigned LIMIT_CYCLES = 80;

  logic clk, run, bias_ok;
  wire clk_out, ready;
  wire armed_ok = run & bias_ok;

  tick_ctrl dut (
      .clk(clk), .run(run), .bias_ok(bias_ok), .clk_out(clk_out), .ready(ready)
  );

  int unsigned failures = 0;
  int unsigned unknown = 0;
  bit done = 1'b0;
  bit armed = 1'b0;
  bit ready_seen = 1'b0;
  int unsigned edges_ok = 0;    // clk rising edges with run and bias_ok both high
  int unsigned ready_edge = 0;  // edges_ok when ready rose
  int unsigned out_first = 0;   // edges_ok at clk_out's first rise after ready
  int unsigned out_rises = 0;
  bit ready_was_x = 1'b0, out_was_x = 1'b0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL [%s] at %0.3f us: %s", NAME, $realtime / 1000.0, what);
  endtask

  // the state before the supply is up: forced into the flops, and into the clock gate's latch
  // through its own inputs (ready high and its clock released with clk low, then clk high
  // closes it); the forced variables keep their values once released
  task automatic preset_state();
    force dut.up_sync = 2'b11;
    force dut.count = 6'(COUNT);
    force dut.ready = 1'b1;
    force dut.up = 1'b1;
  endtask

  task automatic release_state();
    release dut.up_sync;
    release dut.count;
    release dut.ready;
  endtask

  initial begin
    if (PRESET) preset_state();
    #0.1;
    clk = 1'b0;
    #0.1;
    if (PRESET) release_state();
    #0.1;
    clk = PARTIAL;
    #0.7;
    if (PRESET) release dut.up;
    run = 1'b1;
    bias_ok = 1'b0;
    #1.0;
    armed = 1'b1;
    watch_unknown("ready", ready, ready_was_x);
    watch_unknown("clk_out", clk_out, out_was_x);
    if (!out_was_x && clk_out !== 1'b0) fail("clk_out high before ready");
  end

  // the clock: the partial pulse or a low start, then 100 kHz
  initial begin
    #(PARTIAL ? PARTIAL_FALL : FIRST_RISE);
    if (PARTIAL) begin
      clk = 1'b0;
      #(HALF);
    end
    forever begin
      clk = 1'b1;
      #(HALF);
      clk = 1'b0;
      #(HALF);
    end
  end

  initial begin
    #(BIAS_OK_NS);
    bias_ok = 1'b1;
  end

  always @(posedge clk) if (armed_ok === 1'b1) edges_ok++;

  // unknown outputs, each counted when it starts
  task automatic watch_unknown(input string name, input logic value, inout bit was_x);
    if ((^value) === 1'bx) begin
      if (!was_x) begin
        unknown++;
        fail($sformatf("%s unknown", name));
      end
      was_x = 1'b1;
    end else was_x = 1'b0;
  endtask

  always @(ready) if (armed) watch_unknown("ready", ready, ready_was_x);

  always @(clk_out)
    if (armed) begin
      watch_unknown("clk_out", clk_out, out_was_x);
      if (!out_was_x) begin
        if (!ready_seen && clk_out !== 1'b0) fail("clk_out rose before ready");
      end
    end

  always @(posedge ready)
    if (armed && !ready_seen) begin
      #0;
      ready_seen = 1'b1;
      ready_edge = edges_ok;
      if (edges_ok != READY_CYCLE + 1)
        fail($sformatf("ready rose on cycle %0d with run and bias_ok high, not on cycle %0d",
                       int'(edges_ok) - 1, READY_CYCLE));
    end

  always @(posedge clk_out)
    if (armed && ready_seen) begin
      #0;
      out_rises++;
      if (out_rises == 1) begin
        out_first = edges_ok;
        if (edges_ok != ready_edge + 1)
          fail($sformatf("clk_out's first rise on cycle %0d, ready's on cycle %0d",
                         int'(edges_ok) - 1, int'(ready_edge) - 1));
      end
    end

  // end: five clk pulses after ready, or the limit
  initial begin
    wait (bias_ok === 1'b1);
    wait (ready_seen || edges_ok >= LIMIT_CYCLES);
    if (!ready_seen) fail($sformatf("ready not risen %0d cycles after bias_ok", LIMIT_CYCLES));
    else begin
      repeat (6) @(negedge clk);
      if (out_rises != edges_ok - ready_edge)
        fail($sformatf("clk_out passed %0d of the %0d clk pulses after ready", out_rises,
                       edges_ok - ready_edge));
      $display("[%s] ready on cycle %0d, clk_out's first rise on cycle %0d", NAME,
               int'(ready_edge) - 1, int'(out_first) - 1);
    end
    done = 1'b1;
  end
endmodule

module tb_powerup;
  powerup_case #(.NAME("partial, unknown"), .PARTIAL(1'b1), .PRESET(1'b0)) partial_unknown ();
  powerup_case #(.NAME("partial, count 40"), .PARTIAL(1'b1), .PRESET(1'b1), .COUNT(40))
      partial_40 ();
  powerup_case #(.NAME("partial, count 47"), .PARTIAL(1'b1), .PRESET(1'b1), .COUNT(47))
      partial_47 ();
  powerup_case #(.NAME("low, unknown"), .PARTIAL(1'b0), .PRESET(1'b0)) low_unknown ();
  powerup_case #(.NAME("low, late bias_ok"), .PARTIAL(1'b0), .PRESET(1'b1), .COUNT(47),
                 .BIAS_OK_NS(75.0e3)) low_late ();

  initial begin
    wait (partial_unknown.done && partial_40.done && partial_47.done && low_unknown.done
          && low_late.done);
    $display("powerup_failures = %0d", partial_unknown.failures + partial_40.failures
             + partial_47.failures + low_unknown.failures + low_late.failures);
    $display("unknown_outputs = %0d", partial_unknown.unknown + partial_40.unknown
             + partial_47.unknown + low_unknown.unknown + low_late.unknown);
    $finish;
  end

  initial begin
    #(5.0e6);
    $display("FAIL: the cases did not end within 5 ms");
    $finish;
  end
endmodule

`default_nettype wire
