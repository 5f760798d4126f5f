// tb_tick_ctrl: tick_ctrl driven by turtle_tick_model (clk, run, bias_ok), self-checking.
//
// Cycles count from the rise of run and bias_ok together on tick_ctrl's inputs: the first clk
// rising edge with both high is cycle 0. With the model's tt timing bias_ok comes before clk's
// first edge, so that is also the first edge after en.
//
// What the design must do, case by case:
//   enable          ready rises on cycle 48; clk_out's first rising edge comes by cycle 50 from
//                   en; clk_out then passes every clk pulse.
//   disable         en falls with clk high, and again with clk low: the clock stops low, clk_out
//                   stops low, ready is low once run falls, and nothing moves afterwards.
//   re-enable       from the stopped state, at trim code 15 (the fastest clock): the count starts
//                   from zero again, ready again on cycle 48.
//   mid-count       bias_ok dips low for 1 us with clk high on cycle 20: the count restarts and
//                   ready rises on cycle 48 counted from bias_ok's return. Then run dips with clk
//                   low on cycle 46: the same from run's return. Then bias_ok dips with clk high
//                   after ready: ready and clk_out fall at once, and ready rises again on cycle
//                   48 counted from bias_ok's return.
//                   The dips are the bench's, on tick_ctrl's inputs; the model runs on.
//   en low glitch   en low for 100 ns just after a clk rising edge, with ready high: the model
//                   takes en only at the end of clk's low phase, so the glitch is gone by then and
//                   the clock runs on; ready must stay high and clk_out pass every clk pulse.
//   en high glitch  en high for 100 ns from the stopped state: run falls again at once, as nov's
//                   does with clk and ring low, and bias_ok never rises; ready and clk_out must
//                   stay low, and a later enable must count from zero as at the first one.
// Throughout: clk_out rises only with a clk rising edge while ready is high, and falls with the
// following clk falling edge or at once when run or bias_ok falls; ready rises only on cycle 48,
// falls only while run or bias_ok is low and is low at once when either falls, and neither
// output is ever x or z.
//
// Each failed check prints a line starting with FAIL; the last line is "failures = N".
`timescale 1ns / 1ps
`default_nettype none

module tb_tick_ctrl;
  localparam int unsigned READY_AT = 48;       // ready on this cycle from run and bias_ok
  localparam int unsigned OUT_BY_CYCLE = 50;   // clk_out's first rise by this cycle from en
  localparam real START_LIMIT = 1.5e6;  // to ready: twice 46 us + 51 cycles of 14.1 us (code 0)
  localparam real EDGE_LIMIT = 40.0e3;   // a clk edge or run low after en low: a period at most
  localparam real QUIET = 100.0e3;       // watched for stray edges once stopped
  localparam real DIP = 1.0e3;           // mid-count dip of run or bias_ok
  localparam real GLITCH = 100.0;        // en glitches
  localparam real WATCHDOG = 20.0e6;     // the whole bench runs about 4.3 ms

  logic en = 1'b0;
  logic [3:0] trim = 4'd8;
  real vdd = 1.8;
  real temp = 27.0;
  logic run_dip = 1'b0;    // the bench's dips on tick_ctrl's inputs
  logic bias_dip = 1'b0;

  wire clk, run_m, bias_ok_m;
  wire run, bias_ok, arst_n;
  wire clk_out, ready;

  turtle_tick_model osc (
      .en(en), .trim(trim), .vdd(vdd), .temp(temp),
      .clk(clk), .run(run_m), .bias_ok(bias_ok_m)
  );

  assign run = run_m & ~run_dip;
  assign bias_ok = bias_ok_m & ~bias_dip;
  assign arst_n = run & bias_ok;

  tick_ctrl dut (
      .clk(clk), .run(run), .bias_ok(bias_ok), .clk_out(clk_out), .ready(ready)
  );

  // ---- bookkeeping -----------------------------------------------------------------------------
  int unsigned failures = 0;
  bit armed = 1'b0;          // monitors judge from 1 ns on, after the power-up's x
  bit done = 1'b0;
  string case_name = "power-up";

  int unsigned n_clk = 0;        // clk rising edges
  int unsigned n_fall = 0;       // clk falling edges
  int unsigned n_hi = 0;         // clk rising edges since run & bias_ok last rose (cycle n_hi - 1)
  int unsigned n_out = 0;        // clk_out rising edges
  int unsigned n_bias_rise = 0;  // bias_ok rising edges (tick_ctrl's input)
  int unsigned n_ready_rise = 0;
  int unsigned n_ready_fall = 0;
  int unsigned ready_rise_clk = 0;   // n_clk when ready last rose
  int unsigned first_out_clk = 0;    // n_clk at clk_out's first rise since out_seen was cleared
  bit out_seen = 1'b0;
  realtime t_clk_rise = -1.0, t_clk_fall = -1.0, t_out_rise = -1.0, t_out_fall = -1.0;
  realtime t_arst_fall = -1.0;

  function automatic real us(input realtime t);
    return t / 1000.0;
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL [%s] at %0.3f us: %s", case_name, us($realtime), what);
  endtask

  task automatic finish_bench;
    if (!done) begin
      done = 1'b1;
      $display("failures = %0d", failures);
      $finish;
    end
  endtask

  // ---- monitors --------------------------------------------------------------------------------
  always @(posedge clk) begin
    n_clk++;
    t_clk_rise = $realtime;
    if (arst_n) n_hi++;
    else n_hi = 0;
  end

  always @(negedge clk) begin
    n_fall++;
    t_clk_fall = $realtime;
  end

  always @(negedge arst_n) begin
    n_hi = 0;
    t_arst_fall = $realtime;
  end

  always @(posedge bias_ok) n_bias_rise++;

  // no runt: clk_out rises with a clk rising edge of the same instant, while ready is high
  always @(posedge clk_out)
    if (armed) begin
      n_out++;
      t_out_rise = $realtime;
      #0;  // clk's own monitor has then taken an edge of this same instant
      if (!out_seen) begin
        out_seen = 1'b1;
        first_out_clk = n_clk;
      end
      if (clk !== 1'b1 || t_clk_rise != t_out_rise)
        fail("clk_out rose without a clk rising edge: a runt");
      if (ready !== 1'b1) fail("clk_out rose while ready was low");
    end

  // no runt: clk_out falls with clk's falling edge of the same instant, or with run or bias_ok,
  // never on its own within a high phase
  always @(negedge clk_out)
    if (armed) begin
      t_out_fall = $realtime;
      #0;
      if (t_out_rise == t_out_fall) fail("clk_out carried a zero-width pulse");
      else if ((clk !== 1'b0 || t_clk_fall != t_out_fall) && t_arst_fall != t_out_fall)
        fail("clk_out fell without a clk falling edge or a fall of run or bias_ok: a runt");
    end

  always @(negedge clk)
    if (armed) begin
      #0;
      if (clk_out !== 1'b0) fail("clk_out stayed high after clk fell");
    end

  // ready rises on cycle 48 from run and bias_ok
  always @(posedge ready)
    if (armed) begin
      ready_rise_clk = n_clk;
      n_ready_rise++;
      if (t_clk_rise != $realtime) fail("ready rose away from a clk rising edge");
      else if (n_hi != READY_AT + 1)
        fail($sformatf("ready rose on cycle %0d from run and bias_ok, not on cycle %0d",
                       int'(n_hi) - 1, READY_AT));
    end

  always @(negedge ready)
    if (armed) begin
      n_ready_fall++;
      if (arst_n !== 1'b0) fail("ready fell while run and bias_ok were both high");
    end

  // reset at once: ready and clk_out are low 1 ns after run or bias_ok falls
  always @(negedge arst_n)
    if (armed) begin
      #1;
      if (ready !== 1'b0) fail("ready still high 1 ns after run or bias_ok fell");
      if (clk_out !== 1'b0) fail("clk_out still high 1 ns after run or bias_ok fell");
    end

  always @(ready or clk_out)
    if (armed && ((^{ready, clk_out}) === 1'bx))
      fail($sformatf("an output is unknown: ready %b, clk_out %b", ready, clk_out));

  initial begin
    #(WATCHDOG);
    fail("the bench did not end within 20 ms of simulated time");
    finish_bench();
  end

  // ---- helpers ---------------------------------------------------------------------------------
  task automatic wait_ready(input realtime limit, output bit seen);
    realtime t0;
    t0 = $realtime;
    while (ready !== 1'b1 && $realtime - t0 < limit) #100;
    seen = (ready === 1'b1);
  endtask

  task automatic wait_run_low(input realtime limit, output bit seen);
    realtime t0;
    t0 = $realtime;
    while (run_m !== 1'b0 && $realtime - t0 < limit) #10;
    seen = (run_m === 1'b0);
  endtask

  // the next clk rising (or falling) edge, to within 10 ns; a clock that stops is a failure
  task automatic next_edge(input bit rising);
    int unsigned n0;
    realtime t0;
    n0 = rising ? n_clk : n_fall;
    t0 = $realtime;
    while ((rising ? n_clk : n_fall) == n0 && $realtime - t0 < EDGE_LIMIT) #10;
    if ((rising ? n_clk : n_fall) == n0) fail("clk stopped while it should run");
  endtask

  // with the gate open, clk_out rises once for every clk rising edge over the given cycles
  task automatic check_pass(input int unsigned cycles);
    int unsigned c0, o0, f0;
    next_edge(1'b0);
    c0 = n_clk;
    o0 = n_out;
    f0 = n_ready_fall;
    repeat (cycles) next_edge(1'b0);
    if (n_out - o0 != n_clk - c0)
      fail($sformatf("clk_out passed %0d of %0d clk pulses with ready high",
                     n_out - o0, n_clk - c0));
    if (n_ready_fall != f0 || ready !== 1'b1) fail("ready did not stay high");
  endtask

  // en high from the stopped state: ready on cycle 48, clk_out by cycle 50
  task automatic enable_case(input string name, input logic [3:0] code);
    int unsigned c0;
    bit seen;
    case_name = name;
    trim = code;
    if (run_m !== 1'b0 || clk !== 1'b0 || ready !== 1'b0) fail("not stopped before en rose");
    c0 = n_clk;
    out_seen = 1'b0;
    en = 1'b1;
    wait_ready(START_LIMIT, seen);
    if (!seen) fail("ready did not rise within 1.5 ms of en");
    else begin
      // the latch takes ready in the low phase that follows; clk_out's first edge is the next
      repeat (2) next_edge(1'b0);
      if (!out_seen) fail("clk_out did not rise in the clk cycle after ready");
      else if (first_out_clk - c0 - 1 > OUT_BY_CYCLE)
        fail($sformatf("clk_out's first rising edge came at cycle %0d from en, later than %0d",
                       first_out_clk - c0 - 1, OUT_BY_CYCLE));
      $display("[%s] ready at cycle %0d from en, clk_out's first rising edge at cycle %0d",
               name, ready_rise_clk - c0 - 1, first_out_clk - c0 - 1);
      check_pass(10);
    end
  endtask

  // en low in the middle of a clk phase: clock and clk_out stop low, ready low, then nothing moves
  task automatic disable_case(input string name, input bit clk_high);
    int unsigned c0, o0;
    bit seen;
    case_name = name;
    next_edge(clk_high);
    #1000;
    if (clk !== clk_high) fail("clk not at the intended level when en fell");
    en = 1'b0;
    wait_run_low(EDGE_LIMIT, seen);
    if (!seen) fail("run did not fall within 40 us of en");
    else begin
      #1;
      if (clk !== 1'b0) fail("the clock stopped high");
      if (clk_out !== 1'b0) fail("clk_out stopped high");
      if (ready !== 1'b0) fail("ready did not fall with run");
      if (bias_ok !== 1'b0) fail("bias_ok did not fall with run");
      c0 = n_clk;
      o0 = n_out;
      #(QUIET);
      if (n_clk != c0 || n_out != o0) fail("clk or clk_out moved after the stop");
      if (clk !== 1'b0 || clk_out !== 1'b0 || ready !== 1'b0)
        fail("outputs not held low after the stop");
    end
  endtask

  // a dip of run or bias_ok (which = 1: run) on tick_ctrl's inputs on cycle k from their rise,
  // 1 us into a clk high or low phase; ready and clk_out must be low during it. Returns n_clk at
  // the dip's end.
  task automatic dip(input bit which, input int unsigned k, input bit clk_high,
                     output int unsigned c_end);
    realtime t0;
    t0 = $realtime;
    while (n_hi < k + 1 && $realtime - t0 < START_LIMIT) #100;
    if (n_hi != k + 1)
      fail($sformatf("the dip was due on cycle %0d, but came on cycle %0d", k, int'(n_hi) - 1));
    if (!clk_high) next_edge(1'b0);
    #1000;
    if (which) run_dip = 1'b1;
    else bias_dip = 1'b1;
    #1;
    if (ready !== 1'b0 || clk_out !== 1'b0) fail("ready or clk_out not low during the dip");
    #(DIP - 1.0);
    if (ready !== 1'b0 || clk_out !== 1'b0) fail("ready or clk_out not low during the dip");
    run_dip = 1'b0;
    bias_dip = 1'b0;
    c_end = n_clk;
  endtask

  // after a dip ending at n_clk = c_end, ready rises on clk edge `edges` after it
  task automatic check_restart(input int unsigned c_end, input int unsigned edges);
    bit seen;
    wait_ready(START_LIMIT, seen);
    if (!seen) fail("ready did not rise again after the dip");
    else if (ready_rise_clk <= c_end) fail("ready high after the dip without rising again");
    else if (ready_rise_clk - c_end != edges)
      fail($sformatf("after the dip ready rose on clk edge %0d, not %0d", ready_rise_clk - c_end, edges));
    else
      $display("[%s] ready again on clk edge %0d after the dip", case_name, ready_rise_clk - c_end);
  endtask

  // ---- the cases -------------------------------------------------------------------------------
  initial begin
    int unsigned c0, o0, b0, r0, c_end;
    #1 armed = 1'b1;
    #(10.0e3);
    if (ready !== 1'b0 || clk_out !== 1'b0 || clk !== 1'b0 || run !== 1'b0)
      fail("not stopped and in reset with en low");

    enable_case("enable", 4'd8);
    disable_case("disable with clk high", 1'b1);
    enable_case("re-enable at code 15", 4'd15);
    disable_case("disable with clk low", 1'b0);

    // bias_ok dips on cycle 20 with clk high, then run on cycle 46 with clk low: each time the
    // count restarts, and ready rises on cycle 48 from the return, the 49th edge after the dip
    case_name = "mid-count reset";
    trim = 4'd8;
    en = 1'b1;
    r0 = n_ready_rise;
    dip(1'b0, 20, 1'b1, c_end);
    if (n_ready_rise != r0) fail("ready rose before bias_ok's dip ended");
    check_restart(c_end, READY_AT + 1);
    disable_case("disable with clk low", 1'b0);
    case_name = "mid-count reset";
    en = 1'b1;
    r0 = n_ready_rise;
    dip(1'b1, READY_AT - 2, 1'b0, c_end);
    if (n_ready_rise != r0) fail("ready rose before run's dip ended");
    check_restart(c_end, READY_AT + 1);

    // bias_ok dips with clk high after ready: ready and the pulse under way fall at once, and
    // ready rises again on cycle 48 from bias_ok's return
    case_name = "reset after ready";
    dip(1'b0, READY_AT + 5, 1'b1, c_end);
    check_restart(c_end, READY_AT + 1);
    check_pass(5);

    case_name = "en low glitch";
    next_edge(1'b1);
    #1000;
    en = 1'b0;
    #(GLITCH);
    en = 1'b1;
    check_pass(10);
    if (run_m !== 1'b1) fail("the clock stopped after a 100 ns low glitch on en");
    disable_case("disable with clk low", 1'b0);

    case_name = "en high glitch";
    c0 = n_clk;
    o0 = n_out;
    b0 = n_bias_rise;
    en = 1'b1;
    #(GLITCH);
    en = 1'b0;
    #(60.0e3);  // past the model's first-edge (46.1 us) and bias_ok (40.1 us) times
    if (n_clk != c0) fail($sformatf("clk rose %0d times after a 100 ns glitch on en", n_clk - c0));
    if (n_bias_rise != b0) fail("bias_ok rose after a 100 ns glitch on en");
    if (n_out != o0 || clk_out !== 1'b0) fail("clk_out moved after a 100 ns glitch on en");
    if (ready !== 1'b0) fail("ready not low after a 100 ns glitch on en");
    if (run_m !== 1'b0) fail("run still high 60 us after a 100 ns glitch on en");

    enable_case("enable after the glitch", 4'd8);
    disable_case("disable with clk high", 1'b1);

    finish_bench();
  end
endmodule

`default_nettype wire
