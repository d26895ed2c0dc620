pearc start and stop
.include "../spice/pearc_osc.spice"
.include "../spice/pearc_dtse.spice"
.include "../spice/pearc_buffer.spice"
.include "../spice/pearc.spice"
.include "fixture.spice"

* The synchroniser has no reset and may power up set, which runs the core until it clears, so en rises only after 20 ns.
.param t_on=20n t_off=45.1n

.control
save v(clk_out) v(en) v(vdd)
tran 5p 60n 0 5p
wrdata clock.txt v(clk_out) v(en) v(vdd)
.endc
.end
