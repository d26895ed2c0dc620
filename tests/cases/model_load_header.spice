* stand-ins for the kit's poly resistor, 300 Ohm a square, and for a PMOS switch that is on, 1000 Ohm um
.param vdd=1.8
.subckt sky130_fd_pr__res_high_po a b body w=1 l=1
r1 a b {300*l/w}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15
r1 d s {1000/w}
.ends
