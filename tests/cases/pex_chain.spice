* a serpentine of three w = 0.35 columns, a w = 1 string of two columns and a tapped pair
.subckt cell a d e f g vdd vss
X0 a m1 vss sky130_fd_pr__res_high_po_0p35 l=60
X1 m1 m2 vss sky130_fd_pr__res_high_po_0p35 l=60
X2 d m2 vss sky130_fd_pr__res_high_po_0p35 l=30
X3 e s1 vss sky130_fd_pr__res_high_po w=1 l=50
X4 s1 vss vss sky130_fd_pr__res_high_po w=1 l=50
X5 f t1 vss sky130_fd_pr__res_high_po_0p35 l=20
X6 t1 g vss sky130_fd_pr__res_high_po_0p35 l=20
X7 vdd t1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 m1 vss 4e-15
C1 m2 vss 2e-15
C2 s1 vss 1e-15
C3 a vss 1e-15
.ends
