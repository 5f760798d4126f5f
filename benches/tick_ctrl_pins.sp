* tick_ctrl_pins: tick_ctrl's input pins as the load they put on clk, run and bias_ok, for the
* benches that simulate the analog top (a bench fixture). From the kit's tt Liberty: clk 9
* dfrtp_1 CLK (1.79 fF) and and2_1 A (1.46 fF), 17.6 fF; run and2_0 A, 1.60 fF; bias_ok and2_0
* B, 1.64 fF. The logic itself runs on the saved waveforms in Icarus where a bench needs it
* (benches/logicreplay.py).
.subckt tick_ctrl_pins vss clk run bias_ok
cpclk clk vss 17.6f
cprun run vss 1.60f
cpok bias_ok vss 1.64f
.ends tick_ctrl_pins
