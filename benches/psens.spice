pearc frequency over supply at both ends of the trim range
.include "../spice/pearc_osc.spice"
.include "../spice/pearc_dtse.spice"
.include "../spice/pearc_buffer.spice"
.include "../spice/pearc.spice"
.include "fixture.spice"
.param t_on=2n t_off=1u

.control
save v(clk_out) v(en) v(vdd)
foreach code 0 31
  alterparam code = $code
  alterparam vdd=1.62
  reset
  tran 5p 52n 0 5p
  wrdata psens_1v62_c$code v(clk_out) v(en) v(vdd)
  alterparam vdd=1.8
  reset
  tran 5p 52n 0 5p
  wrdata psens_1v80_c$code v(clk_out) v(en) v(vdd)
  alterparam vdd=1.98
  reset
  tran 5p 52n 0 5p
  wrdata psens_1v98_c$code v(clk_out) v(en) v(vdd)
end
.endc
.end
