pearc supply current
.include "../spice/pearc_osc.spice"
.include "../spice/pearc_dtse.spice"
.include "../spice/pearc_buffer.spice"
.include "../spice/pearc.spice"
.include "fixture.spice"
.param t_on=20n t_off=1u

.control
save v(clk_out) i(vsupply)
tran 5p 60n 0 5p

* the idle window ends before en rises
meas tran idle_avg avg i(vsupply) from=14n to=19n
meas tran run_avg avg i(vsupply) from=40n to=60n
let idd_ma = -1000*run_avg
let idd_off_ua = -1e6*idle_avg
echo "idd_ma = $&idd_ma"
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
