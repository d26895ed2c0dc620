pearc frequency over the bias current at code 16
.include "../spice/pearc_osc.spice"
.include "../spice/pearc_dtse.spice"
.include "../spice/pearc_buffer.spice"
.include "../spice/pearc.spice"
.include "fixture.spice"
.param t_on=2n t_off=1u
.param code=16

.control
save v(clk_out) v(en) v(vdd)
* ibias 10% below, at and 10% above the corner's
alterparam ibias_scale=0.9
reset
tran 5p 48n 0 5p
wrdata bias_90_c16 v(clk_out) v(en) v(vdd)
alterparam ibias_scale=1
reset
tran 5p 48n 0 5p
wrdata bias_100_c16 v(clk_out) v(en) v(vdd)
alterparam ibias_scale=1.1
reset
tran 5p 48n 0 5p
wrdata bias_110_c16 v(clk_out) v(en) v(vdd)
.endc
.end
