pearc_dtse block bench
.include "../../spice/pearc_dtse.spice"

* The drain swing 2IR follows the corner: 0.68 V slow, 0.45 V fast, 0.55 V typical.
.param swing = {vdd < 1.7 ? 0.68 : vdd > 1.9 ? 0.45 : 0.55}
.param period = 2.5n
.param edge = 100p
.param rload = 1.4k

* supplies
vdd vdd 0 {vdd}
vmeter vdd dut_vdd 0

* bias as in the product
ib vdd nbias {ibias}
rib vdd nbias 5meg
cib vdd nbias 50f
xdiode1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The oscillator's 40 tail units load nbias in the product, so one 40-finger device stands for them here.
xtails tails_drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=80 l=1 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
vtails tails_drain 0 0.6

* enable through 1 kOhm
ven en_source 0 PULSE(0 {vdd} 4n 50p 50p 30n 100n)
ren en_source en_core 1k

* Each drain is a 1.4 kOhm load from vdd with a switched current below it, as in the oscillator.
rload_p vdd in_p {rload}
rload_n vdd in_n {rload}
iswitch_p in_p 0 PULSE(0 {swing/rload} 0 {edge} {edge} {period/2 - edge} {period})
iswitch_n in_n 0 PULSE({swing/rload} 0 0 {edge} {edge} {period/2 - edge} {period})

xdut dut_vdd 0 nbias en_core in_p in_n out pearc_dtse

* load: the input of pearc_buffer, and 20 um of wire to it
cwire out 0 2f
xinverter out 0 0 vdd vdd inverter_out sky130_fd_sc_hd__inv_2
xflop out 0 0 0 vdd vdd flop_q sky130_fd_sc_hd__dfxtp_1
xgate out vdd 0 0 vdd vdd gated sky130_fd_sc_hd__dlclkp_1

.control
set num_threads=1
save v(vdd) v(out) v(in_p) v(in_n) v(nbias) i(vmeter) v(xdut.first)
tran 2p 44n 0 2p
let half = v(vdd)[0] / 2
let low = v(vdd)[0] / 10
let high = v(vdd)[0] * 9 / 10

* one cycle after settling
meas tran in_rise when v(in_p)=v(in_n) rise=1 td=24n
meas tran out_rise when v(out)=$&half rise=1 td=24n
meas tran in_fall when v(in_p)=v(in_n) fall=1 td=24n
meas tran out_fall when v(out)=$&half fall=1 td=24n
meas tran out_next when v(out)=$&half rise=2 td=24n
let duty_pct = 100 * (out_fall - out_rise) / (out_next - out_rise)
let delay_rise_ps = (out_rise - in_rise) * 1e12
let delay_fall_ps = (out_fall - in_fall) * 1e12
meas tran rise_time trig v(out) val=$&low rise=1 td=24n targ v(out) val=$&high rise=1 td=24n
meas tran fall_time trig v(out) val=$&high fall=1 td=24n targ v(out) val=$&low fall=1 td=24n
let rise_ps = rise_time * 1e12
let fall_ps = fall_time * 1e12

* supply current over four whole cycles, and with en_core low
meas tran idd_on avg i(vmeter) from=24n to=34n
meas tran idd_off avg i(vmeter) from=40n to=44n
meas tran out_max_before max v(out) from=0 to=4n
meas tran out_max_after max v(out) from=36n to=44n
meas tran nbias_ripple pp v(nbias) from=24n to=34n
let idd_on_ua = idd_on * 1e6
let idd_off_na = idd_off * 1e9
let out_off_mv = max(out_max_before, out_max_after) * 1e3
let nbias_ripple_mv = nbias_ripple * 1e3

echo "duty_pct = $&duty_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_na = $&idd_off_na"
echo "out_off_mv = $&out_off_mv"
echo "nbias_ripple_mv = $&nbias_ripple_mv"
.endc
.end
