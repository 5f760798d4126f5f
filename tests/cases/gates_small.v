// A small gate-level netlist in the form Yosys writes (write_verilog -noattr), by hand: a
// reset flop on bit 0 of a bus, its inverse out through a nand with en, and a tie cell whose
// LO output is left open.
module small(clk, en, rst_n, y);
  input clk;
  wire clk;
  input en;
  wire en;
  input rst_n;
  wire rst_n;
  output y;
  wire y;
  wire _0_;
  wire _1_;
  wire \q[0] ;
  sky130_fd_sc_hd__conb_1 _2_ (
    .HI(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _3_ (
    .CLK(clk),
    .D(_0_),
    .Q(\q[0] ),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__inv_1 _4_ (
    .A(\q[0] ),
    .Y(_1_)
  );
  sky130_fd_sc_hd__nand2_1 out (
    .B(en),
    .A(_1_),
    .Y(y)
  );
endmodule
