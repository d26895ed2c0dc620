pearc swing at the end of long runs at the lowest trim codes
.include "../spice/pearc_osc.spice"
.include "../spice/pearc_dtse.spice"
.include "../spice/pearc_buffer.spice"
.include "../spice/pearc.spice"
.include "fixture.spice"
.param t_on=2n t_off=1u

.control
save v(clk_out) v(en) v(vdd) v(xdut.drn_p) v(xdut.drn_n)
* Each run lasts 200 ns, so that a swing dying away has stopped the clock, or is still seen to shrink, in the last 40 ns.
foreach code 0 1
  alterparam code = $code
  reset
  tran 5p 200n 0 5p
  wrdata settle_c$code v(clk_out) v(en) v(vdd) v(xdut.drn_p) v(xdut.drn_n)
end
.endc
.end
