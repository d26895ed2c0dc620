pearc_osc block bench with its converter load
.include "../../spice/pearc_osc.spice"
.include "../../spice/pearc_dtse.spice"

.param code=0

* supply and bias pin
vdd vdd 0 {vdd}
iib vdd ibias {ibias}
rib vdd ibias 5meg
cib vdd ibias 50f

* enable after the mirror has settled
ven en_drive 0 pwl(0 0 3n 0 3.05n {vdd})
ren en_drive en_core 1k

* static trim code, all bits alike
vtrim trim_drive 0 {vdd*code/31}
rt0 trim_drive trim0 1k
rt1 trim_drive trim1 1k
rt2 trim_drive trim2 1k
rt3 trim_drive trim3 1k
rt4 trim_drive trim4 1k

* load shunt code 16, which pearc_ssc holds while the mode is off
.param ssc_code=16
vssc4 ssc4_drive 0 {vdd*(floor(ssc_code/16)-2*floor(ssc_code/32))}
vssc3 ssc3_drive 0 {vdd*(floor(ssc_code/8)-2*floor(ssc_code/16))}
vssc2 ssc2_drive 0 {vdd*(floor(ssc_code/4)-2*floor(ssc_code/8))}
vssc1 ssc1_drive 0 {vdd*(floor(ssc_code/2)-2*floor(ssc_code/4))}
vssc0 ssc0_drive 0 {vdd*(floor(ssc_code/1)-2*floor(ssc_code/2))}
rssc4 ssc4_drive ssc4 1k
rssc3 ssc3_drive ssc3 1k
rssc2 ssc2_drive ssc2 1k
rssc1 ssc1_drive ssc1 1k
rssc0 ssc0_drive ssc0 1k

x1 vdd 0 ibias en_core trim4 trim3 trim2 trim1 trim0 ssc4 ssc3 ssc2 ssc1 ssc0 drn_p drn_n pearc_osc

* converter with its wires and the local clock inverter it drives
xconverter vdd 0 ibias en_core drn_p drn_n cmp pearc_dtse
cwire_p drn_p 0 3f
cwire_n drn_n 0 3f
xreceive_n cmp_b cmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreceive_p cmp_b cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98

.control
set num_threads=1
save v(drn_p) v(drn_n) v(x1.tail_p) v(x1.tail_n) v(ibias) i(vdd)

* code 0
tran 5p 30n 0 5p
meas tran idle_a avg i(vdd) from=1n to=2.9n
meas tran t_first when v(drn_p)=v(drn_n) rise=2 td=12n
meas tran t_last when v(drn_p)=v(drn_n) rise=5 td=12n
meas tran drn_high max v(drn_p) from=12n to=30n
meas tran drn_low min v(drn_p) from=12n to=30n
meas tran tail_p_low min v(x1.tail_p) from=12n to=30n
meas tran tail_n_low min v(x1.tail_n) from=12n to=30n
meas tran ibias_v avg v(ibias) from=12n to=30n
let freq0_mhz = 3e-6 / (t_last - t_first)
let drn_swing_v = drn_high - drn_low
let tail_vds0_v = min(tail_p_low, tail_n_low)
let idd_en_low_ua = -1e6 * idle_a
echo "freq0_mhz = $&freq0_mhz"
echo "drn_swing_v = $&drn_swing_v"
echo "tail_vds0_v = $&tail_vds0_v"
echo "ibias_pin_v = $&ibias_v"
echo "idd_en_low_ua = $&idd_en_low_ua"
set freq0 = $&freq0_mhz

* code 31
alterparam code=31
reset
tran 5p 42n 0 5p
meas tran t_first when v(drn_p)=v(drn_n) rise=2 td=12n
meas tran t_last when v(drn_p)=v(drn_n) rise=5 td=12n
meas tran tail_p_low min v(x1.tail_p) from=12n to=42n
meas tran tail_n_low min v(x1.tail_n) from=12n to=42n
let freq31_mhz = 3e-6 / (t_last - t_first)
let tail_vds31_v = min(tail_p_low, tail_n_low)
let span = $freq0 / freq31_mhz

* room beyond 400 MHz at the nearer end of the array
let spare0_pct = 100 * ($freq0 / 400 - 1)
let spare31_pct = 100 * (1 - freq31_mhz / 400)
let cover_pct = min(spare0_pct, spare31_pct)
echo "freq31_mhz = $&freq31_mhz"
echo "tail_vds31_v = $&tail_vds31_v"
echo "span = $&span"
echo "spare0_pct = $&spare0_pct"
echo "spare31_pct = $&spare31_pct"
echo "cover_pct = $&cover_pct"
.endc

.end
