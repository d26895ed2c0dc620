.subckt pearc_dtse vdd vss nbias en_core in_p in_n out

* enable inverter
xinv_p disable en_core vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one small gate
xinv_n disable en_core vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one small gate

* input pair
* Both drains see a diode, so the core's two drains carry equal loads and its crossings stay evenly spaced.
xpair_p side_a in_p tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 $ area for a small offset, 25 fF on each core drain
xpair_n side_b in_n tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 $ matches xpair_p

* diode loads and their mirrors
* out is pulled up by three times the current of side a and down by three times that of side b, so it switches
* where the pair's currents are equal, at the crossing of the drains, at every process and temperature.
xload_a side_a side_a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 $ short, so side a settles in a few tens of ps
xload_b side_b side_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 $ matches xload_a
xup out side_a vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=13.74 ps=18.32 $ three times xload_a, 600 uA into out at full steering
xturn turn side_b vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=13.74 ps=18.32 $ matches xup
xturn_diode turn turn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 $ long for matching, since its ratio to xdown sets most of the duty spread
xdown out turn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 $ 1:1 with xturn_diode

* tail, 20 units of 10 uA
xtail_switch tail en_core tail_units vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 mV at 200 uA
xtail0 tail_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xtail1 tail_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xtail2 tail_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xtail3 tail_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xtail4 tail_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xtail5 tail_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xtail6 tail_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xtail7 tail_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xtail8 tail_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xtail9 tail_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xtail10 tail_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xtail11 tail_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xtail12 tail_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xtail13 tail_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xtail14 tail_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xtail15 tail_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xtail16 tail_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xtail17 tail_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xtail18 tail_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xtail19 tail_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode

* off state
* With en_core low the tail is open and both diodes are pulled to vdd, so no mirror conducts and out is held low.
xhold_a side_a en_core vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, only holds the node
xhold_b side_b en_core vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xhold_a, for equal loads
xhold_out out disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, only holds the node

.ends
