.subckt pearc_dtse vdd vss nbias en_core in_p in_n out

* enable inverter
xinv_p disable en_core vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one small gate
xinv_n disable en_core vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one small gate

* input pair with mirror load
xpair_p first in_p tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ area for an offset that moves the duty cycle by a fraction of a point, 25 fF on each drain
xpair_n mirror in_n tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xpair_p
xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ mirror for the 200 uA tail, long for matching, since its offset sets most of the duty spread
xload_out first mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matches xload_diode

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

* second stage, 26 units of sink
* The sink sets the switching point of first near the middle of its swing, which centres the duty cycle over the corners.
xstage out first vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ drives well above the 260 uA sink once first falls
xsink_switch out en_core sink_units vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 20 mV at 260 uA
xsink0 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink1 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink2 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink3 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink4 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink5 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink6 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink7 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink8 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink9 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink10 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink11 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink12 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink13 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink14 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink15 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink16 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink17 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink18 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink19 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink20 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink21 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink22 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink23 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink24 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode
xsink25 sink_units nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit as the core diode

* off state
* With en_core low both tails are open, first is pulled to vdd and out to vss, so no current flows.
xhold_first first en_core vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, only holds the node
xhold_out out disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, only holds the node

* wire loads
cw_first first vss 1f $ 10 um of met1 to the second stage
cw_tail_units tail_units vss 1f $ 10 um of met1 across the tail units
cw_sink_units sink_units vss 1.5f $ 15 um of met1 across the sink units
cw_nbias nbias vss 3f $ 30 um of met1 along the unit gates
.ends
