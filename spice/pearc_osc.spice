.subckt pearc_osc vdd vss ibias en_core trim4 trim3 trim2 trim1 trim0 drn_p drn_n

* drain loads
xr1 vdd drn_p vss sky130_fd_pr__res_high_po w=1.41 l=4.9 $ 1.41 kOhm, 2IR of 0.56 V at 200 uA
xr2 vdd drn_n vss sky130_fd_pr__res_high_po w=1.41 l=4.9 $ matches xr1

* cross-coupled pair
xm1 drn_p drn_n s_p vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ wide enough to reach the fold in weak inversion
xm2 drn_n drn_p s_n vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ matches xm1

* timing capacitor
* It is split into two units of opposite orientation, so that each source node sees one top and one bottom plate.
xc1 s_p s_n sky130_fd_pr__cap_mim_m3_1 w=6.63 l=6.63 $ 92 fF, half of the fixed 184 fF
xc2 s_n s_p sky130_fd_pr__cap_mim_m3_1 w=6.63 l=6.63 $ 92 fF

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
xmun s_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always off, balances the load of xmup

* trim bit 0
* Keeper length halves with each bit, so that every bit's plates settle within about 5 ns of en rising.
* The keepers' channels load each plate by a few fF, so the units below bit 4 depart from binary weights.
* Their sizes were set from core periods at the three corners for the most even steps.
xct0p s_p plate_p0 sky130_fd_pr__cap_mim_m3_1 w=3.20 l=3.20 $ 22.5 fF, above the binary 17.1 fF to make up for its keepers
xct0n s_n plate_n0 sky130_fd_pr__cap_mim_m3_1 w=3.20 l=3.20 $ partner of xct0p
xmt0 plate_p0 trim0 plate_n0 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ scales with the bit, under 15 ps with its capacitors
xmk0p plate_p0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vss when on, 13 times the reactance of its unit at 400 MHz
xmh0p plate_p0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdd when off, so the switch stays off
xmk0n plate_n0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh0n plate_n0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0p

* trim bit 1
xct1p s_p plate_p1 sky130_fd_pr__cap_mim_m3_1 w=4.09 l=4.09 $ 36.0 fF, above the binary 34.2 fF to make up for its keepers
xct1n s_n plate_n1 sky130_fd_pr__cap_mim_m3_1 w=4.09 l=4.09 $ partner of xct1p
xmt1 plate_p1 trim1 plate_n1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ scales with the bit, under 15 ps with its capacitors
xmk1p plate_p1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh1p plate_p1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0p
xmk1n plate_n1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh1n plate_n1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0p

* trim bit 2
xct2p s_p plate_p2 sky130_fd_pr__cap_mim_m3_1 w=5.60 l=5.60 $ 66.1 fF, below the binary 68.4 fF for even steps
xct2n s_n plate_n2 sky130_fd_pr__cap_mim_m3_1 w=5.60 l=5.60 $ partner of xct2p
xmt2 plate_p2 trim2 plate_n2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ scales with the bit, under 15 ps with its capacitors
xmk2p plate_p2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh2p plate_p2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0p
xmk2n plate_n2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh2n plate_n2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0p

* trim bit 3
xct3p s_p plate_p3 sky130_fd_pr__cap_mim_m3_1 w=7.96 l=7.96 $ 131.4 fF, below the binary 136.8 fF for even steps
xct3n s_n plate_n3 sky130_fd_pr__cap_mim_m3_1 w=7.96 l=7.96 $ partner of xct3p
xmt3 plate_p3 trim3 plate_n3 vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ scales with the bit, under 15 ps with its capacitors
xmk3p plate_p3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh3p plate_p3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0p
xmk3n plate_n3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh3n plate_n3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0p

* trim bit 4
xct4p s_p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=11.55 l=11.55 $ 273.6 fF, adds 136.8 fF across the timing node with its partner
xct4n s_n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=11.55 l=11.55 $ partner of xct4p
xmt4 plate_p4 trim4 plate_n4 vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=4 ad=1.392 as=2.088 pd=10.76 ps=16.14 $ scales with the bit, under 15 ps with its capacitors
xmk4p plate_p4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh4p plate_p4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0p
xmk4n plate_n4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh4n plate_n4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0p

.ends
