pearc frequency over temperature at the typical code
.include "../spice/pearc_osc.spice"
.include "../spice/pearc_dtse.spice"
.include "../spice/pearc_buffer.spice"
.include "../spice/pearc.spice"
.include "fixture.spice"
.param t_on=2n t_off=1u

.control
save v(clk_out) v(en) v(vdd)
option temp=-40
tran 5p 40n 0 5p
wrdata tempco_m40.txt v(clk_out) v(en) v(vdd)
option temp=27
tran 5p 40n 0 5p
wrdata tempco_27.txt v(clk_out) v(en) v(vdd)
option temp=125
tran 5p 40n 0 5p
wrdata tempco_125.txt v(clk_out) v(en) v(vdd)
.endc
.end
