pearc frequency over temperature at both ends of the trim range
.include "../spice/pearc_osc.spice"
.include "../spice/pearc_dtse.spice"
.include "../spice/pearc_buffer.spice"
.include "../spice/pearc.spice"
.include "fixture.spice"
.param t_on=2n t_off=1u

.control
save v(clk_out) v(en) v(vdd) v(xdut.drn_p) v(xdut.drn_n)
* Each run lasts 80 ns, so its frequency is taken over the last 20 ns, after a healthy core's swing has settled
* and a dying one's has stopped the clock or its drain swing shrinks by more than a tenth in 10 ns.
foreach code 0 31
  alterparam code = $code
  reset
  option temp=-40
  tran 5p 80n 0 5p
  wrdata tempco_m40_c$code v(clk_out) v(en) v(vdd) v(xdut.drn_p) v(xdut.drn_n)
  option temp=27
  tran 5p 80n 0 5p
  wrdata tempco_27_c$code v(clk_out) v(en) v(vdd) v(xdut.drn_p) v(xdut.drn_n)
  option temp=125
  tran 5p 80n 0 5p
  wrdata tempco_125_c$code v(clk_out) v(en) v(vdd) v(xdut.drn_p) v(xdut.drn_n)
end
.endc
.end
