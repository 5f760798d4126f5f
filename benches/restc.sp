turtle-tick restc: temperature coefficient of the kit's poly resistors, w = 0.35
* one resistor each, the corner's supply across it, resistance at 0, 35 and 70 C;
* tc over 0 to 70 C referred to 35 C, in ppm per kelvin
* high_po l = 100 (about 100 kohm), generic_po l = 700 (about 115 kohm)

vh h 0 {vdd}
xrh h 0 0 sky130_fd_pr__res_high_po w=0.35 l=100
vg g 0 {vdd}
xrg g 0 sky130_fd_pr__res_generic_po w=0.35 l=700

.control
set num_threads=1
option temp=0
op
option temp=35
op
option temp=70
op
let rh0 = -op1.v(h)/op1.vh#branch
let rh35 = -op2.v(h)/op2.vh#branch
let rh70 = -op3.v(h)/op3.vh#branch
let rg0 = -op1.v(g)/op1.vg#branch
let rg35 = -op2.v(g)/op2.vg#branch
let rg70 = -op3.v(g)/op3.vg#branch
let highpo_r0_kohm = rh0/1e3
let highpo_r35_kohm = rh35/1e3
let highpo_r70_kohm = rh70/1e3
let generic_r0_kohm = rg0/1e3
let generic_r35_kohm = rg35/1e3
let generic_r70_kohm = rg70/1e3
let highpo_tc_ppm_per_k = (rh70 - rh0)/rh35/70*1e6
let generic_tc_ppm_per_k = (rg70 - rg0)/rg35/70*1e6
print highpo_r0_kohm highpo_r35_kohm highpo_r70_kohm highpo_tc_ppm_per_k
print generic_r0_kohm generic_r35_kohm generic_r70_kohm generic_tc_ppm_per_k
* cpu time and time points of the analyses, for the simulation table
rusage all
.endc
.end
