pearc start and stop
.include "../spice/pearc_osc.spice"
.include "../spice/pearc_dtse.spice"
.include "../spice/pearc_buffer.spice"
.include "../spice/pearc.spice"
.include "fixture.spice"

* The synchroniser has no reset and may power up set, which runs the core until it clears, so en rises only after 20 ns.
.param t_on=20n t_off=40n

.control
save v(clk_out) v(en) v(vdd)

* falling en swept across the slowest period
foreach run 0 1 2 3 4 5 6 7
  let stop = 40e-9 + $run*0.4e-9
  let finish = stop + 8e-9
  set stop_time = $&stop
  set finish_time = $&finish
  alterparam t_off = $stop_time
  reset
  tran 10p $finish_time 0 10p
  wrdata startup_$run v(clk_out) v(en) v(vdd)
end
.endc
.end
