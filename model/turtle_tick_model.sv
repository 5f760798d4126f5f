// turtle_tick_model: real-number model of the turtle-tick clock for chip simulations.
//
//   f = f_corner * r(code) * (1 + kv*(vdd - 1.8)) * (1 + a1*(T - 27) + a2*(T - 27)^2)
//   r(code) = 1 + s1*(code - 8) + s2*(code - 8)^2
//
// en high starts the clock at once from the stopped state: run rises, the reference releases
// bias_ok t_ok_us later, and clk's first rising edge comes t_first_us after en; clk then toggles
// every 1/(2f). en low is taken only while clk is low, so the clock always stops low, as nov
// does; run falls then and bias_ok with it. The clock runs at its final frequency from its first
// edge: the transistor circuit's start from the preset (up to 40 % off, locked within 35
// cycles) is not modelled, so ready's time from en differs by up to a few percent (cycles agree).
//
// make model (benches/model.py) fits every parameter at each corner from block runs (core and
// bias locked to a bench clock at codes 4, 8 and 12, at 1.62 and 1.98 V and at 0, 27 and 70 C;
// the analog top's start-up for t_first and t_ok) and prints them; the defaults are its tt fit
// in run L2 (the model bench at tt of 27 December 2026, docs/datasheet.md).
`timescale 1ns / 1ps
module turtle_tick_model #(
    parameter real F_CORNER_KHZ = 100.3643,  // code 8, 1.8 V, 27 C
    parameter real S1 = 0.03771,          // trim: relative step a code
    parameter real S2 = 6.934e-4,         // trim: curvature
    parameter real KV = -3.568e-3,        // supply: relative change a volt
    parameter real A1 = 7.952e-6,         // temperature: relative change a kelvin
    parameter real A2 = -3.0004e-6,       // temperature: curvature a kelvin squared
    parameter real T_FIRST_US = 46.06,    // en to clk's first rising edge
    parameter real T_OK_US = 40.063       // en to bias_ok
) (
    input  logic       en,
    input  logic [3:0] trim,
    input  real        vdd,
    input  real        temp,
    output logic       clk,
    output logic       run,
    output logic       bias_ok
);
  real f_khz, half_ns;

  function automatic real freq_khz(input logic [3:0] code, input real v, input real t);
    real dc, dt;
    dc = real'(code) - 8.0;
    dt = t - 27.0;
    return F_CORNER_KHZ * (1.0 + S1 * dc + S2 * dc * dc) * (1.0 + KV * (v - 1.8))
           * (1.0 + A1 * dt + A2 * dt * dt);
  endfunction

  // the outputs leave x 1 ps after time 0, so that logic waiting on their edges sees them fall
  initial begin
    #0.001;
    clk = 1'b0;
    run = 1'b0;
    bias_ok = 1'b0;
  end

  // start: run at once, bias_ok after the reference's start-up; each start has its own number,
  // so the timer of an earlier start that was stopped again cannot raise bias_ok early
  int unsigned starts = 0;
  task automatic reference(input int unsigned mine);
    #(T_OK_US * 1000.0);
    if (run && starts == mine) bias_ok = 1'b1;
  endtask

  always @(posedge en) begin
    if (!run) begin
      run = 1'b1;
      starts++;
      fork
        reference(starts);
      join_none
    end
  end

  // the clock: first rising edge T_FIRST_US after run, then a half period at a time; the
  // frequency follows trim, vdd and temp once a period; en is looked at once a period, at the
  // end of the low half, so a disable ends the run on a low level (nov takes it earlier in the
  // low half, once ring is low too). Before the first edge clk and ring are both low, so en low
  // ends the start at once, as nov's run latch does.
  always begin
    wait (run);
    fork
      #(T_FIRST_US * 1000.0);
      wait (!en);
    join_any
    disable fork;
    while (run) begin
      if (!en) begin
        run = 1'b0;
        bias_ok = 1'b0;
      end else begin
        f_khz = freq_khz(trim, vdd, temp);
        half_ns = 1.0e6 / (2.0 * f_khz);
        clk = 1'b1;
        #(half_ns);
        clk = 1'b0;
        #(half_ns);
      end
    end
  end
endmodule
