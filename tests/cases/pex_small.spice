* a small extracted netlist for layout/reduce_pex.py's tests
.subckt cell a b vss
X0 a b vss sky130_fd_pr__res_high_po_0p35 l=10
C0 a b 3e-16
C1 a b 2e-15
C2 a vss 5e-16
C3 b vss 4e-15
.ends
