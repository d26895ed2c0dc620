pearc_osc block bench
.include "../../spice/pearc_osc.spice"

.param bit0=0 bits=0

* supply and bias pin
vdd vdd 0 {vdd}
iib vdd ibias {ibias}
rib vdd ibias 5meg
cib vdd ibias 50f

* enable after the mirror has settled
ven en_drive 0 pwl(0 0 3n 0 3.05n {vdd})
ren en_drive en_core 1k

* static trim code
vtrim0 trim0_drive 0 pwl(0 0 0.5n 0 0.55n {vdd*bit0})
vtrim trim_drive 0 pwl(0 0 0.5n 0 0.55n {vdd*bits})
rt0 trim0_drive trim0 1k
rt1 trim_drive trim1 1k
rt2 trim_drive trim2 1k
rt3 trim_drive trim3 1k
rt4 trim_drive trim4 1k

x1 vdd 0 ibias en_core trim4 trim3 trim2 trim1 trim0 drn_p drn_n pearc_osc

* converter input and its wire
cl_p drn_p 0 10f
cl_n drn_n 0 10f

.control
set num_threads=1
save v(drn_p) v(drn_n) v(x1.tail_p) v(x1.tail_n) v(ibias) i(vdd)

* code 0
tran 5p 40n 0 5p
meas tran idle_a avg i(vdd) from=1n to=2.9n
meas tran t_first when v(drn_p)=v(drn_n) rise=2 td=15n
meas tran t_last when v(drn_p)=v(drn_n) rise=5 td=15n
meas tran drn_high max v(drn_p) from=15n to=40n
meas tran drn_low min v(drn_p) from=15n to=40n
meas tran tail_p_low min v(x1.tail_p) from=15n to=40n
meas tran tail_n_low min v(x1.tail_n) from=15n to=40n
meas tran ibias_v avg v(ibias) from=15n to=40n
let freq0_mhz = 3e-6 / (t_last - t_first)
let drn_swing_v = drn_high - drn_low
let tail_vds_v = min(tail_p_low, tail_n_low)
let idd_en_low_ua = -1e6 * idle_a
echo "freq0_mhz = $&freq0_mhz"
echo "drn_swing_v = $&drn_swing_v"
echo "tail_vds_v = $&tail_vds_v"
echo "ibias_pin_v = $&ibias_v"
echo "idd_en_low_ua = $&idd_en_low_ua"
set freq0 = $&freq0_mhz

* code 1, for the step at code 0
alterparam bit0=1
reset
tran 5p 40n 0 5p
meas tran t_first when v(drn_p)=v(drn_n) rise=2 td=15n
meas tran t_last when v(drn_p)=v(drn_n) rise=5 td=15n
let freq1_mhz = 3e-6 / (t_last - t_first)
let step0_pct = 100 * ($freq0 / freq1_mhz - 1)
echo "freq1_mhz = $&freq1_mhz"
echo "step0_pct = $&step0_pct"

* code 31
alterparam bits=1
reset
tran 5p 40n 0 5p
meas tran t_first when v(drn_p)=v(drn_n) rise=2 td=15n
meas tran t_last when v(drn_p)=v(drn_n) rise=5 td=15n
meas tran tail_p_low min v(x1.tail_p) from=15n to=40n
meas tran tail_n_low min v(x1.tail_n) from=15n to=40n
let freq31_mhz = 3e-6 / (t_last - t_first)
let tail_vds31_v = min(tail_p_low, tail_n_low)
let span = $freq0 / freq31_mhz
echo "freq31_mhz = $&freq31_mhz"
echo "tail_vds31_v = $&tail_vds31_v"
echo "span = $&span"
.endc

.end
