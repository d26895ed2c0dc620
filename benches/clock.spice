pearc clock at the typical code
.include "../spice/pearc_osc.spice"
.include "../spice/pearc_dtse.spice"
.include "../spice/pearc_buffer.spice"
.include "../spice/pearc.spice"
.include "fixture.spice"
.param t_on=2n t_off=1u

.control
save v(clk_out) v(en) v(vdd) v(ibias) i(vsupply)
tran 5p 40n 0 5p
wrdata clock.txt v(clk_out) v(en) v(vdd)

* bias pin and current over the last 20 ns
meas tran ibias_pin avg v(ibias) from=20n to=40n
meas tran supply_avg avg i(vsupply) from=20n to=40n
let ibias_v = ibias_pin
let idd_ma = -1000*supply_avg
echo "ibias_v = $&ibias_v"
echo "idd_ma = $&idd_ma"
.endc
.end
