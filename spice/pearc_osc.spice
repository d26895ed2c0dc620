.subckt pearc_osc vdd vss ibias en_core trim4 trim3 trim2 trim1 trim0 drn_p drn_n

* drain loads
xr1 vdd drn_p vss sky130_fd_pr__res_high_po w=1.41 l=4.9 $ 1.41 kOhm, 2IR of 0.56 V at 200 uA
xr2 vdd drn_n vss sky130_fd_pr__res_high_po w=1.41 l=4.9 $ matches xr1

* cross-coupled pair
xm1 drn_p drn_n s_p vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ wide enough to reach the fold in weak inversion
xm2 drn_n drn_p s_n vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ matches xm1

* timing capacitor
* It is split into two units of opposite orientation, so that each source node sees one top and one bottom plate.
* The fixed part is small, because extraction lowers code 0 by about 15% at slow and hot, where it must still reach 404 MHz.
xc1 s_p s_n sky130_fd_pr__cap_mim_m3_1 w=5.92 l=5.92 $ 73.7 fF, half of the fixed 147 fF
xc2 s_n s_p sky130_fd_pr__cap_mim_m3_1 w=5.92 l=5.92 $ 73.7 fF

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
xct0p s_p plate_p0 sky130_fd_pr__cap_mim_m3_1 w=2.86 l=2.86 $ 18.1 fF, a sixteenth of bit 4 and 2 fF for its switch and keepers
xct0n s_n plate_n0 sky130_fd_pr__cap_mim_m3_1 w=2.86 l=2.86 $ partner of xct0p
xmt0 plate_p0 trim0 plate_n0 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ scales with the bit, under 15 ps with its capacitors
xmk0p plate_p0 trim0 rest vss sky130_fd_pr__nfet_01v8 w=0.42 l=10.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at rest when on, about 4 times the reactance of its unit at 400 MHz
xmh0p plate_p0 trim0 s_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ties the plate to s_p when off
xmk0n plate_n0 trim0 rest vss sky130_fd_pr__nfet_01v8 w=0.42 l=10.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh0n plate_n0 trim0 s_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ties the plate to s_n when off

* trim bit 1
xct1p s_p plate_p1 sky130_fd_pr__cap_mim_m3_1 w=3.90 l=3.90 $ 32.8 fF, 2% over an eighth of bit 4
xct1n s_n plate_n1 sky130_fd_pr__cap_mim_m3_1 w=3.90 l=3.90 $ partner of xct1p
xmt1 plate_p1 trim1 plate_n1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ scales with the bit, under 15 ps with its capacitors
xmk1p plate_p1 trim1 rest vss sky130_fd_pr__nfet_01v8 w=0.42 l=5.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh1p plate_p1 trim1 s_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0p
xmk1n plate_n1 trim1 rest vss sky130_fd_pr__nfet_01v8 w=0.42 l=5.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh1n plate_n1 trim1 s_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0n

* trim bit 2
xct2p s_p plate_p2 sky130_fd_pr__cap_mim_m3_1 w=5.50 l=5.50 $ 63.9 fF, a quarter of bit 4
xct2n s_n plate_n2 sky130_fd_pr__cap_mim_m3_1 w=5.50 l=5.50 $ partner of xct2p
xmt2 plate_p2 trim2 plate_n2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ scales with the bit, under 15 ps with its capacitors
xmk2p plate_p2 trim2 rest vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh2p plate_p2 trim2 s_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0p
xmk2n plate_n2 trim2 rest vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh2n plate_n2 trim2 s_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0n

* trim bit 3
xct3p s_p plate_p3 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 125.1 fF, 2.5% under half of bit 4, for the carries into bit 3 at the fast corner
xct3n s_n plate_n3 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ partner of xct3p
xmt3 plate_p3 trim3 plate_n3 vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ scales with the bit, under 15 ps with its capacitors
xmk3p plate_p3 trim3 rest vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh3p plate_p3 trim3 s_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0p
xmk3n plate_n3 trim3 rest vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh3n plate_n3 trim3 s_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0n

* trim bit 4
xct4p s_p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18 $ 256.7 fF, adds 128.4 fF across the timing node with its partner
xct4n s_n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18 $ partner of xct4p
xmt4 plate_p4 trim4 plate_n4 vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=4 ad=1.392 as=2.088 pd=10.76 ps=16.14 $ scales with the bit, under 15 ps with its capacitors
xmk4p plate_p4 trim4 rest vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh4p plate_p4 trim4 s_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0p
xmk4n plate_n4 trim4 rest vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmk0p
xmh4n plate_n4 trim4 s_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmh0n

.ends
