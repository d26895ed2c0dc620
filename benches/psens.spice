pearc frequency over supply at the typical code
.include "../spice/pearc_osc.spice"
.include "../spice/pearc_dtse.spice"
.include "../spice/pearc_buffer.spice"
.include "../spice/pearc.spice"
.include "fixture.spice"
.param t_on=2n t_off=1u

.control
save v(clk_out) v(en) v(vdd)
alterparam vdd=1.62
reset
tran 5p 40n 0 5p
wrdata psens_1v62.txt v(clk_out) v(en) v(vdd)
alterparam vdd=1.8
reset
tran 5p 40n 0 5p
wrdata psens_1v80.txt v(clk_out) v(en) v(vdd)
alterparam vdd=1.98
reset
tran 5p 40n 0 5p
wrdata psens_1v98.txt v(clk_out) v(en) v(vdd)
.endc
.end
