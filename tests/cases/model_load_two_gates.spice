* pearc_osc with its load shunt DAC, cut down to the loads and a few other devices
.subckt pearc_osc vdd vss ibias en_core trim4 trim3 trim2 trim1 trim0 ssc4 ssc3 ssc2 ssc1 ssc0 drn_p drn_n
X0 vss vss vss sky130_fd_pr__res_high_po_1p41 l=3.7
Xra_p0 vdd tap_p vss sky130_fd_pr__res_high_po w=1.41 l=3.7
Xra_p1 tap_p vdd vss sky130_fd_pr__res_high_po w=1.41 l=3.7
Xrb_p0 tap_p drn_p vss sky130_fd_pr__res_high_po w=1.41 l=6.65
Xrb_p1 drn_p a_10_20# vss sky130_fd_pr__res_high_po w=1.41 l=3.3
Xrb_p2 a_10_20# tap_p vss sky130_fd_pr__res_high_po w=1.41 l=3.35
Xra_n vdd tap_n vss sky130_fd_pr__res_high_po w=1.41 l=1.85
Xrb_n tap_n drn_n vss sky130_fd_pr__res_high_po w=1.41 l=3.3
Xleg_n4 vdd mid_n4 vss sky130_fd_pr__res_high_po w=0.35 l=7.17
Xsw_n4 mid_n4 a_4_b# tap_n vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15
Xinv_n4 a_4_b# ssc4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinv_p4 a_4_b# ssc4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xleg_p4u0 vdd a_40_1# vss sky130_fd_pr__res_high_po w=0.35 l=7.17
Xleg_p4u1 vdd a_40_1# vss sky130_fd_pr__res_high_po w=0.35 l=7.17
Xsw_p4a a_40_1# a_4_b# a_40_2# vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15
Xsw_p4b a_40_2# ssc_b3 a_40_1# vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15
Xleg_p4l0 a_40_2# tap_p vss sky130_fd_pr__res_high_po w=0.35 l=7.17
Xleg_p4l1 a_40_2# tap_p vss sky130_fd_pr__res_high_po w=0.35 l=7.17
Xinv_n3 ssc_b3 ssc3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinv_p3 ssc_b3 ssc3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xleg_p3u vdd mid_p3a vss sky130_fd_pr__res_high_po w=0.35 l=7.17
Xsw_p3 mid_p3a ssc_b3 mid_p3b vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15
Xleg_p3l mid_p3b tap_p vss sky130_fd_pr__res_high_po w=0.35 l=7.17
Xinv_n2 ssc_b2 ssc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinv_p2 ssc_b2 ssc2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xleg_p2u vdd mid_p2a vss sky130_fd_pr__res_high_po w=0.35 l=14.34
Xsw_p2 mid_p2a ssc_b2 mid_p2b vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15
Xleg_p2l mid_p2b tap_p vss sky130_fd_pr__res_high_po w=0.35 l=14.34
Xinv_n1 ssc_b1 ssc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinv_p1 ssc_b1 ssc1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xleg_p1u vdd mid_p1a vss sky130_fd_pr__res_high_po w=0.35 l=28.68
Xsw_p1 mid_p1a ssc_b1 mid_p1b vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15
Xleg_p1l mid_p1b tap_p vss sky130_fd_pr__res_high_po w=0.35 l=28.68
Xinv_n0 ssc_b0 ssc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinv_p0 ssc_b0 ssc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xleg_p0u0 vdd leg_p0u0 vss sky130_fd_pr__res_high_po w=0.35 l=28.68
Xleg_p0u1 leg_p0u0 mid_p0a vss sky130_fd_pr__res_high_po w=0.35 l=28.68
Xsw_p0 mid_p0a ssc_b0 mid_p0b vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15
Xleg_p0l0 mid_p0b leg_p0l0 vss sky130_fd_pr__res_high_po w=0.35 l=28.68
Xleg_p0l1 leg_p0l0 tap_p vss sky130_fd_pr__res_high_po w=0.35 l=28.68
Xm1 drn_p drn_n s_p vss sky130_fd_pr__nfet_01v8 w=100 l=0.15
Xm2 drn_n drn_p s_n vss sky130_fd_pr__nfet_01v8 w=100 l=0.15
Xmup s_p en_core vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xc1 s_p s_n sky130_fd_pr__cap_mim_m3_1 w=5.92 l=5.92
Cw0 drn_p vss 2.1e-15
.ends pearc_osc
