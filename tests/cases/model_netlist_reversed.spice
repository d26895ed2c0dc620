* pearc_osc, extracted by Magic
.subckt pearc_osc vdd vss ibias en_core trim4 trim3 trim2 trim1 trim0 drn_p drn_n
X0 vss vss vss sky130_fd_pr__res_high_po_1p41 l=4.9
X1 s_n drn_p drn_n vss sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5 l=0.15
X2 vdd drn_n vss sky130_fd_pr__res_high_po_1p41 l=4.9
X3 s_p plate_p4 sky130_fd_pr__cap_mim_m3_1 l=11.18 w=11.18
X4 drn_p vdd vss sky130_fd_pr__res_high_po_1p41
+ l=5.2 mult=2
X5 drn_p drn_n s_p vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
Cw0 drn_n drn_p 5.72032e-15
Cw1 s_n s_p 9.75259e-15
.ends pearc_osc

.subckt pearc_dtse vdd vss nbias en_core in_p in_n out
X0 vdd in_p vss sky130_fd_pr__res_high_po_1p41 l=9.9
.ends
