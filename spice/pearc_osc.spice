.subckt pearc_osc vdd vss ibias en_core trim4 trim3 trim2 trim1 trim0 ssc4 ssc3 ssc2 ssc1 ssc0 drn_p drn_n

* drain loads
* Each load is an upper part from vdd to its tap and a lower part from the tap to the drain, about 1.41 kOhm in all
* at shunt code 16 (2IR of 0.56 V at 200 uA). Each part is two strips of the old load's width in parallel, so
* that the load keeps the old ratio of contact end to body and follows the res corners as it did.
xra_p0 vdd tap_p vss sky130_fd_pr__res_high_po w=1.41 l=3.7 $ upper part, 0.4 of the load, which the shunts act on
xra_p1 vdd tap_p vss sky130_fd_pr__res_high_po w=1.41 l=3.7 $ second strip of the upper part
xrb_p0 tap_p drn_p vss sky130_fd_pr__res_high_po w=1.41 l=6.62 $ lower part, sets code 16 equal to the unshunted load of 1.41 kOhm
xrb_p1 tap_p drn_p vss sky130_fd_pr__res_high_po w=1.41 l=6.62 $ second strip of the lower part
xra_n0 vdd tap_n vss sky130_fd_pr__res_high_po w=1.41 l=3.7 $ matches xra_p0
xra_n1 vdd tap_n vss sky130_fd_pr__res_high_po w=1.41 l=3.7 $ matches xra_p1
xrb_n0 tap_n drn_n vss sky130_fd_pr__res_high_po w=1.41 l=6.62 $ matches xrb_p0
xrb_n1 tap_n drn_n vss sky130_fd_pr__res_high_po w=1.41 l=6.62 $ matches xrb_p1

* load shunt code
* A 1 on ssc[k] turns on the PMOS switches of leg k, so every bit is inverted here.
xinv_n4 ssc_b4 ssc4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
xinv_p4 ssc_b4 ssc4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, smallest balanced
xinv_n3 ssc_b3 ssc3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinv_n4
xinv_p3 ssc_b3 ssc3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinv_p4
xinv_n2 ssc_b2 ssc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinv_n4
xinv_p2 ssc_b2 ssc2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinv_p4
xinv_n1 ssc_b1 ssc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinv_n4
xinv_p1 ssc_b1 ssc1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinv_p4
xinv_n0 ssc_b0 ssc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinv_n4
xinv_p0 ssc_b0 ssc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinv_p4

* load shunt legs
* Leg k joins vdd to the tap through an upper half, its switch and a lower half, with 2^k times the conductance of
* leg 0, so that each code step adds about 0.27% of the frequency. The whole code shunts the upper part by about a
* quarter of its conductance, and the steps shrink by about a third from code 1 to code 31.
* Every leg is built of one unit strip, in series for bits 1 and 0 and in parallel for bits 3 and 4, so that the
* weights hold over the res corners and temperature. Wider strips of the same weights at the typical corner moved
* bit 4 by -2.5% and +2.2% against the unit strips at the slow and fast corners.
* The switch sits in the middle of its leg. At the vdd end an off switch's capacitance behind the whole leg shunts
* the tap as a loss at 700 MHz, which cut the sweep at the fast corner and code 0 to 6.1%, and at the tap end its
* capacitance on the tap raised the sweep at code 0 to 9.6% at the typical corner.
xleg_p4u0 vdd mid_p4a vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip, 8.7 kOhm, long against its contact end
xleg_p4u1 vdd mid_p4a vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_p4u2 vdd mid_p4a vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_p4u3 vdd mid_p4a vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_p4l0 mid_p4b tap_p vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_p4l1 mid_p4b tap_p vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_p4l2 mid_p4b tap_p vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_p4l3 mid_p4b tap_p vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_p3u0 vdd mid_p3a vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_p3u1 vdd mid_p3a vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_p3l0 mid_p3b tap_p vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_p3l1 mid_p3b tap_p vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_p2u vdd mid_p2a vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_p2l mid_p2b tap_p vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_p1u0 vdd leg_p1u0 vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_p1u1 leg_p1u0 mid_p1a vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_p1l0 mid_p1b leg_p1l0 vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_p1l1 leg_p1l0 tap_p vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_p0u0 vdd leg_p0u0 vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_p0u1 leg_p0u0 leg_p0u1 vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_p0u2 leg_p0u1 leg_p0u2 vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_p0u3 leg_p0u2 mid_p0a vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_p0l0 mid_p0b leg_p0l0 vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_p0l1 leg_p0l0 leg_p0l1 vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_p0l2 leg_p0l1 leg_p0l2 vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_p0l3 leg_p0l2 tap_p vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n4u0 vdd mid_n4a vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n4u1 vdd mid_n4a vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n4u2 vdd mid_n4a vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n4u3 vdd mid_n4a vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n4l0 mid_n4b tap_n vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n4l1 mid_n4b tap_n vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n4l2 mid_n4b tap_n vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n4l3 mid_n4b tap_n vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n3u0 vdd mid_n3a vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n3u1 vdd mid_n3a vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n3l0 mid_n3b tap_n vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n3l1 mid_n3b tap_n vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n2u vdd mid_n2a vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n2l mid_n2b tap_n vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n1u0 vdd leg_n1u0 vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n1u1 leg_n1u0 mid_n1a vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n1l0 mid_n1b leg_n1l0 vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n1l1 leg_n1l0 tap_n vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n0u0 vdd leg_n0u0 vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n0u1 leg_n0u0 leg_n0u1 vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n0u2 leg_n0u1 leg_n0u2 vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n0u3 leg_n0u2 mid_n0a vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n0l0 mid_n0b leg_n0l0 vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n0l1 leg_n0l0 leg_n0l1 vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n0l2 leg_n0l1 leg_n0l2 vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip
xleg_n0l3 leg_n0l2 tap_n vss sky130_fd_pr__res_high_po w=0.35 l=7.73 $ unit strip

* load shunt switches
* Each on-resistance is at most 5% of its leg at the slow corner, so that the steps hardly move with the corner.
xsw_p4 mid_p4a ssc_b4 mid_p4b vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=16.32 ps=20.4 $ about 210 Ohm at slow in the middle of the leg
xsw_p3 mid_p3a ssc_b3 mid_p3b vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=8.16 ps=12.24 $ half of xsw_p4
xsw_p2 mid_p2a ssc_b2 mid_p2b vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=4.08 ps=8.16 $ a quarter of xsw_p4
xsw_p1 mid_p1a ssc_b1 mid_p1b vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=4.08 ps=4.08 $ an eighth of xsw_p4
xsw_p0 mid_p0a ssc_b0 mid_p0b vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 nf=1 ad=0.5075 as=0.5075 pd=2.33 ps=2.33 $ a sixteenth of xsw_p4
xsw_n4 mid_n4a ssc_b4 mid_n4b vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=16.32 ps=20.4 $ matches xsw_p4
xsw_n3 mid_n3a ssc_b3 mid_n3b vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=8.16 ps=12.24 $ matches xsw_p3
xsw_n2 mid_n2a ssc_b2 mid_n2b vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=4.08 ps=8.16 $ matches xsw_p2
xsw_n1 mid_n1a ssc_b1 mid_n1b vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=4.08 ps=4.08 $ matches xsw_p1
xsw_n0 mid_n0a ssc_b0 mid_n0b vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 nf=1 ad=0.5075 as=0.5075 pd=2.33 ps=2.33 $ matches xsw_p0

* cross-coupled pair
xm1 drn_p drn_n s_p vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ near weak inversion at the fold, and narrow enough that its gates leave the loop gain to oscillate at code 0 fast, hot and at 1.62 V
xm2 drn_n drn_p s_n vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ matches xm1

* timing capacitor
* It is split into two units of opposite orientation, so that each source node sees one top and one bottom plate.
* The fixed part is small, because extraction lowers code 0 by about 15% at slow and hot, where it must still reach 404 MHz.
xc1 s_p s_n sky130_fd_pr__cap_mim_m3_1 w=6.42 l=6.42 $ 86.3 fF, half of the fixed 172.7 fF
xc2 s_n s_p sky130_fd_pr__cap_mim_m3_1 w=6.42 l=6.42 $ 86.3 fF

* bias diode
xmd0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of 10 uA, L 1 um for matching and output resistance
xmd1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second unit, 20 uA in the diode

* tail p, 20 units for 1:10
xmtp0 tail_p ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtp1 tail_p ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtp2 tail_p ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtp3 tail_p ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtp4 tail_p ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtp5 tail_p ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtp6 tail_p ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtp7 tail_p ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtp8 tail_p ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtp9 tail_p ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtp10 tail_p ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtp11 tail_p ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtp12 tail_p ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtp13 tail_p ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtp14 tail_p ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtp15 tail_p ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtp16 tail_p ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtp17 tail_p ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtp18 tail_p ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtp19 tail_p ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmsp s_p en_core tail_p vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 20 mV at 220 uA, inside the headroom budget

* tail n, 20 units for 1:10
xmtn0 tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtn1 tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtn2 tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtn3 tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtn4 tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtn5 tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtn6 tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtn7 tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtn8 tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtn9 tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtn10 tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtn11 tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtn12 tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtn13 tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtn14 tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtn15 tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtn16 tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtn17 tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtn18 tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmtn19 tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as the diode, L 1 um
xmsn s_n en_core tail_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 20 mV at 220 uA, inside the headroom budget

* start state
* With en_core low the tails are open and the mirror stays biased. s_p is pulled to vdd, so M1 is off and M2 leads at release.
xmup s_p en_core vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds s_p at vdd while en_core is low
xmun s_n en_core rest vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties rest to s_n while en_core is low, as wide as xmup to balance its load, long so that xmup holds s_p within 25 mV of vdd as the plates rise after disable

* keeper return
* The on keepers return to rest, which follows s_n while en_core is low, so the on plates wait near s_n and land above vss when the sources fall at enable.
* rest is taken from s_n rather than vdd, because s_n floats while the core is off and plates lifted from vdd would lift it above vdd.
xmrest rest en_core vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ holds rest within 10 mV of vss against the ripple currents of every on keeper

* trim bit 0
* The on keepers' length halves with each bit, so that every bit's plates settle within about 5 ns of en rising.
* The off keeper ties each plate to its own source node, so an off plate follows that node inside the rails and its switch stays off.
* It is short, because the unit itself carries the plate along and a long channel would load the source node. 0.5 um leaves room for the trim line in the layout.
* A bit adds less period as the code rises, so the units were set from periods of the extracted core over every code at the three corners.
xct0p s_p plate_p0 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04 $ 20.4 fF, a sixteenth of bit 4 and 2.4 fF for its switch and keepers
xct0n s_n plate_n0 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04 $ partner of xct0p
xmt0 plate_p0 trim0 plate_n0 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ scales with the bit, under 15 ps with its capacitors
xmk0p plate_p0 trim0 rest vss sky130_fd_pr__nfet_01v8 w=0.42 l=10.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at rest when on, about 4 times the reactance of its unit at 400 MHz
xmh0p plate_p0 trim0 s_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ties the plate to s_p when off
xmk0n plate_n0 trim0 rest vss sky130_fd_pr__nfet_01v8 w=0.42 l=10.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh0n plate_n0 trim0 s_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ties the plate to s_n when off

* trim bit 1
xct1p s_p plate_p1 sky130_fd_pr__cap_mim_m3_1 w=4.14 l=4.14 $ 36.8 fF, 2.4% over an eighth of bit 4
xct1n s_n plate_n1 sky130_fd_pr__cap_mim_m3_1 w=4.14 l=4.14 $ partner of xct1p
xmt1 plate_p1 trim1 plate_n1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ scales with the bit, under 15 ps with its capacitors
xmk1p plate_p1 trim1 rest vss sky130_fd_pr__nfet_01v8 w=0.42 l=5.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh1p plate_p1 trim1 s_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0p
xmk1n plate_n1 trim1 rest vss sky130_fd_pr__nfet_01v8 w=0.42 l=5.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh1n plate_n1 trim1 s_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0n

* trim bit 2
xct2p s_p plate_p2 sky130_fd_pr__cap_mim_m3_1 w=5.83 l=5.83 $ 71.5 fF, a quarter of bit 4
xct2n s_n plate_n2 sky130_fd_pr__cap_mim_m3_1 w=5.83 l=5.83 $ partner of xct2p
xmt2 plate_p2 trim2 plate_n2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ scales with the bit, under 15 ps with its capacitors
xmk2p plate_p2 trim2 rest vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh2p plate_p2 trim2 s_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0p
xmk2n plate_n2 trim2 rest vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh2n plate_n2 trim2 s_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0n

* trim bit 3
xct3p s_p plate_p3 sky130_fd_pr__cap_mim_m3_1 w=8.22 l=8.22 $ 140.1 fF, 2.6% under half of bit 4, for the carries into bit 3 at the fast corner
xct3n s_n plate_n3 sky130_fd_pr__cap_mim_m3_1 w=8.22 l=8.22 $ partner of xct3p
xmt3 plate_p3 trim3 plate_n3 vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ scales with the bit, under 15 ps with its capacitors
xmk3p plate_p3 trim3 rest vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh3p plate_p3 trim3 s_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0p
xmk3n plate_n3 trim3 rest vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh3n plate_n3 trim3 s_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0n

* trim bit 4
xct4p s_p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=11.18 l=12.54 $ 287.6 fF, adds 143.8 fF across the timing node with its partner, longer than wide so that the array keeps its width
xct4n s_n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=11.18 l=12.54 $ partner of xct4p
xmt4 plate_p4 trim4 plate_n4 vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=4 ad=1.392 as=2.088 pd=10.76 ps=16.14 $ scales with the bit, under 15 ps with its capacitors
xmk4p plate_p4 trim4 rest vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh4p plate_p4 trim4 s_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0p
xmk4n plate_n4 trim4 rest vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh4n plate_n4 trim4 s_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0n

.ends
