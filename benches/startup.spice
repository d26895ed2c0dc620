pearc start and stop
.include "../spice/pearc_osc.spice"
.include "../spice/pearc_dtse.spice"
.include "../spice/pearc_buffer.spice"
.include "../spice/pearc.spice"
.include "fixture.spice"
.param t_on=2n t_off=22n

.control
save v(clk_out) v(en) v(vdd) v(xdut.en_core)

* falling en swept across a period of code 31 at the slow corner
* Each run lasts 20 ns past the fall, enough for the three cycles of the stop and two quiet periods at the slow corner.
foreach run 0 1 2 3 4 5 6 7
  let stop = 22e-9 + $run*0.55e-9
  let finish = stop + 20e-9
  set stop_time = $&stop
  set finish_time = $&finish
  alterparam t_off = $stop_time
  reset
  tran 10p $finish_time 0 25p
  wrdata startup_$run v(clk_out) v(en) v(vdd) v(xdut.en_core)
end
.endc
.end
