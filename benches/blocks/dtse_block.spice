pearc_dtse block bench between core drains and the receiver
.include "../../spice/pearc_dtse.spice"

.param freq=400e6

* supply and bias pin
vdd vdd 0 {vdd}
iib vdd nbias {ibias}
rib vdd nbias 5meg
cib vdd nbias 50f
xdiode0 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cnbias nbias 0 4f $ 40 um of metal 2 along the bias line

* enable after the mirror has settled
ven en_drive 0 pwl(0 0 3n 0 3.05n {vdd})
ren en_drive en_core 1k
cen_core en_core 0 8f $ 80 um of metal 2 across the macro

* core drains
* Each drain is the core's own load resistor from vdd, drawn down by a current that swings between 0 and both tails,
* 20 ibias. The swing then follows the resistor's corner and ibias as the core's does, and the converter's input
* current and capacitance work against the same 1.41 kOhm as in the macro.
xdrain_p vdd drn_p 0 sky130_fd_pr__res_high_po w=1.41 l=4.9
xdrain_n vdd drn_n 0 sky130_fd_pr__res_high_po w=1.41 l=4.9
idrain_p drn_p 0 sin({10*ibias} {10*ibias} {freq} 0 0 0)
idrain_n drn_n 0 sin({10*ibias} {10*ibias} {freq} 0 0 180)
cwire_p drn_p 0 3f $ 30 um of metal 2 to the converter
cwire_n drn_n 0 3f $ 30 um of metal 2 to the converter

* converter on its own supply meter
vmeter vdd vdd_converter 0
xconverter vdd_converter 0 nbias en_core drn_p drn_n out pearc_dtse

* receiver inverter and the stage it drives
cwire_out out 0 2f $ 20 um of metal 1 to the buffer
cpin out 0 0.5f $ 5 um of metal 1 from the buffer's pin
xreceive_n clock_b out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreceive_p clock_b out vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98
cclock_b clock_b 0 0.3f
xclock_n clk clock_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclock_p clk clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58
cclk clk 0 2f

.control
set num_threads=1
save v(out) v(en_core) v(vdd) v(drn_p) v(drn_n) i(vmeter)
tran 5p 25n 0 5p

* whole input periods, one before enable and five after start-up
meas tran idle_a avg i(vmeter) from=0.25n to=2.75n
meas tran run_a avg i(vmeter) from=12.5n to=25n
meas tran out_high max v(out) from=12.5n to=25n
meas tran out_low min v(out) from=12.5n to=25n
meas tran drn_high max v(drn_p) from=12.5n to=25n
meas tran drn_low min v(drn_p) from=12.5n to=25n
meas tran supply avg v(vdd) from=12.5n to=25n
let idd_ua = 1e6 * run_a
let idd_off_ua = 1e6 * idle_a
let swing_pct = 100 * (out_high - out_low) / supply
let drn_swing_v = drn_high - drn_low
echo "idd_ua = $&idd_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "swing_pct = $&swing_pct"
echo "drn_swing_v = $&drn_swing_v"
wrdata converter.txt v(out) v(en_core) v(vdd) v(drn_p) v(drn_n)
.endc

.end
