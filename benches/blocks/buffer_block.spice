pearc_buffer block bench
.include "../../spice/pearc_buffer.spice"

.param period = 2.5n
.param steps = 12
.param phase = 0
.param test_high = 0
.param en_on = {10n + phase*period/steps}
.param en_off = {en_on + 25n}

* supplies
vdut vdd_dut 0 {vdd}
vstim vdd_stim 0 {vdd}

* converter output
vclock clock_src 0 pulse(0 {vdd} 0 50p 50p {period/2 - 50p} {period})
xdrive1 clock_src 0 0 vdd_stim vdd_stim clock_mid sky130_fd_sc_hd__inv_1
xdrive2 clock_mid 0 0 vdd_stim vdd_stim cmp sky130_fd_sc_hd__inv_2

* enables
ven en_src 0 pulse(0 {vdd} {en_on} 50p 50p {en_off - en_on - 50p} 1u)
ren en_src en 1k
vtest test_src 0 pulse(0 {test_high*vdd} 20n 50p 50p 1u 2u)
rtest test_src test_en 1k

xdut vdd_dut 0 cmp en test_en clk_out clk_test en_core pearc_buffer

* loads
cclk_out clk_out 0 100f
cen_core en_core 0 80f
xprescaler clk_test 0 0 0 vdd_stim vdd_stim prescaler_q sky130_fd_sc_hd__dfxtp_1

* Every flop starts at 1, the worst power-up state. With en low the chain must clear itself
* before en first rises.
.ic v(xdut.sync1)={vdd} v(xdut.sync2)={vdd} v(xdut.settle)={vdd}

.control
save clk_out cmp en en_core clk_test test_en vdd_dut vdut#branch
let runs = 12
let tper = 2.5e-9
let big = 1
let rise_high_min = big
let rise_low_min = big
let rise_high_max = 0
let rise_low_max = 0
let fall_high_min = big
let fall_low_min = big
let fall_high_max = 0
let fall_low_max = 0
let start_min = big
let start_max = 0
let core_delay_min = big
let core_delay_max = 0
let core_margin_min = big
let idle_peak = 0
let clear_max = 0
let k = 0
while k < runs
  alterparam phase = $&k
  reset
  tran 5p 50n 0 5p
  let vh = v(vdd_dut)[0]/2
  let vlow = v(vdd_dut)[0]*0.1
  let vhigh = v(vdd_dut)[0]*0.9
  meas tran t_en_rise when v(en)=$&vh rise=1
  meas tran t_en_fall when v(en)=$&vh fall=1
  meas tran t_clear when v(en_core)=$&vh fall=1
  let clear_max = max(clear_max, t_clear)

* pulses after en rises
  meas tran r1 when v(clk_out)=$&vh rise=1 td=$&t_en_rise
  meas tran r2 when v(clk_out)=$&vh rise=2 td=$&t_en_rise
  meas tran r3 when v(clk_out)=$&vh rise=3 td=$&t_en_rise
  meas tran r4 when v(clk_out)=$&vh rise=4 td=$&t_en_rise
  meas tran f1 when v(clk_out)=$&vh fall=1 td=$&r1
  meas tran f2 when v(clk_out)=$&vh fall=2 td=$&r1
  meas tran f3 when v(clk_out)=$&vh fall=3 td=$&r1
  let highs = vector(3)
  let lows = vector(3)
  let highs[0] = f1 - r1
  let highs[1] = f2 - r2
  let highs[2] = f3 - r3
  let lows[0] = r2 - f1
  let lows[1] = r3 - f2
  let lows[2] = r4 - f3
  let rise_high_min = min(rise_high_min, vecmin(highs))
  let rise_high_max = max(rise_high_max, vecmax(highs))
  let rise_low_min = min(rise_low_min, vecmin(lows))
  let rise_low_max = max(rise_low_max, vecmax(lows))
  let start = (r1 - t_en_rise)/tper
  let start_min = min(start_min, start)
  let start_max = max(start_max, start)
  let quiet_end = r1 - 0.3e-9
  meas tran peak_before max v(clk_out) from=$&t_en_rise to=$&quiet_end

* pulses before and after en falls
  let window = t_en_fall - 2*tper
  meas tran g1 when v(clk_out)=$&vh rise=1 td=$&window
  meas tran g2 when v(clk_out)=$&vh rise=2 td=$&window
  meas tran g3 when v(clk_out)=$&vh rise=3 td=$&window
  meas tran g4 when v(clk_out)=$&vh rise=4 td=$&window
  meas tran h1 when v(clk_out)=$&vh fall=1 td=$&g1
  meas tran h2 when v(clk_out)=$&vh fall=2 td=$&g1
  meas tran h3 when v(clk_out)=$&vh fall=3 td=$&g1
  meas tran h4 when v(clk_out)=$&vh fall=4 td=$&g1
  meas tran g_last when v(clk_out)=$&vh rise=last
  meas tran h_last when v(clk_out)=$&vh fall=last
  let highs = vector(5)
  let lows = vector(4)
  let highs[0] = h1 - g1
  let highs[1] = h2 - g2
  let highs[2] = h3 - g3
  let highs[3] = h4 - g4
  let highs[4] = h_last - g_last
  let lows[0] = g2 - h1
  let lows[1] = g3 - h2
  let lows[2] = g4 - h3
  let lows[3] = lows[2]
  if g_last > h4
    let lows[3] = g_last - h4
  end
  let fall_high_min = min(fall_high_min, vecmin(highs))
  let fall_high_max = max(fall_high_max, vecmax(highs))
  let fall_low_min = min(fall_low_min, vecmin(lows))
  let fall_low_max = max(fall_low_max, vecmax(lows))
  let quiet_start = h_last + 0.3e-9
  meas tran peak_after max v(clk_out) from=$&quiet_start to=50n
  let idle_peak = max(idle_peak, max(peak_before, peak_after))

* en_core after en falls
  meas tran t_core_fall when v(en_core)=$&vh fall=1 td=$&t_en_fall
  let core_delay = t_core_fall - t_en_fall
  let core_delay_min = min(core_delay_min, core_delay)
  let core_delay_max = max(core_delay_max, core_delay)
  let core_margin_min = min(core_margin_min, t_core_fall - h_last)

* steady state, first run only
  if k = 0
    let settled = t_en_rise + 8*tper
    meas tran a1 when v(clk_out)=$&vh rise=1 td=$&settled
    meas tran a5 when v(clk_out)=$&vh rise=5 td=$&settled
    meas tran b1 when v(clk_out)=$&vh fall=1 td=$&a1
    meas tran b2 when v(clk_out)=$&vh fall=2 td=$&a1
    meas tran b3 when v(clk_out)=$&vh fall=3 td=$&a1
    meas tran b4 when v(clk_out)=$&vh fall=4 td=$&a1
    meas tran a2 when v(clk_out)=$&vh rise=2 td=$&settled
    meas tran a3 when v(clk_out)=$&vh rise=3 td=$&settled
    meas tran a4 when v(clk_out)=$&vh rise=4 td=$&settled
    let duty = 100*(b1 + b2 + b3 + b4 - a1 - a2 - a3 - a4)/(a5 - a1)
    meas tran c1 when v(cmp)=$&vh rise=1 td=$&settled
    meas tran c5 when v(cmp)=$&vh rise=5 td=$&settled
    meas tran d1 when v(cmp)=$&vh fall=1 td=$&c1
    meas tran d2 when v(cmp)=$&vh fall=2 td=$&c1
    meas tran d3 when v(cmp)=$&vh fall=3 td=$&c1
    meas tran d4 when v(cmp)=$&vh fall=4 td=$&c1
    meas tran c2 when v(cmp)=$&vh rise=2 td=$&settled
    meas tran c3 when v(cmp)=$&vh rise=3 td=$&settled
    meas tran c4 when v(cmp)=$&vh rise=4 td=$&settled
    let cmp_duty = 100*(d1 + d2 + d3 + d4 - c1 - c2 - c3 - c4)/(c5 - c1)
    meas tran t_rise trig v(clk_out) val=$&vlow rise=1 td=$&settled targ v(clk_out) val=$&vhigh rise=1 td=$&settled
    meas tran t_fall trig v(clk_out) val=$&vhigh fall=1 td=$&settled targ v(clk_out) val=$&vlow fall=1 td=$&settled
    meas tran i_avg avg vdut#branch from=$&a1 to=$&a5
    let idd = -i_avg
  end
  let k = k + 1
end

echo "duty_pct = $&duty"
echo "cmp_duty_pct = $&cmp_duty"
let duty_shift = duty - cmp_duty
echo "duty_shift_pct = $&duty_shift"
let rise_ps = t_rise*1e12
let fall_ps = t_fall*1e12
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
let idd_ma = idd*1e3
echo "idd_ma = $&idd_ma"
echo "start_cycles_min = $&start_min"
echo "start_cycles_max = $&start_max"
let v = rise_high_min*1e12
echo "en_rise_high_min_ps = $&v"
let v = rise_low_min*1e12
echo "en_rise_low_min_ps = $&v"
let v = rise_high_max*1e12
echo "en_rise_high_max_ps = $&v"
let v = rise_low_max*1e12
echo "en_rise_low_max_ps = $&v"
let v = fall_high_min*1e12
echo "en_fall_high_min_ps = $&v"
let v = fall_low_min*1e12
echo "en_fall_low_min_ps = $&v"
let v = fall_high_max*1e12
echo "en_fall_high_max_ps = $&v"
let v = fall_low_max*1e12
echo "en_fall_low_max_ps = $&v"
echo "idle_peak_v = $&idle_peak"
let v = core_delay_min*1e9
echo "en_core_delay_min_ns = $&v"
let v = core_delay_max*1e9
echo "en_core_delay_max_ns = $&v"
let v = core_margin_min*1e9
echo "en_core_margin_ns = $&v"
let v = clear_max*1e9
echo "clear_ns = $&v"

* test tap on
alterparam phase = 0
alterparam test_high = 1
reset
tran 5p 50n 0 5p
let vh = v(vdd_dut)[0]/2
meas tran e1 when v(clk_test)=$&vh rise=1 td=21n
meas tran e5 when v(clk_test)=$&vh rise=5 td=21n
meas tran test_peak_before max v(clk_test) from=0 to=20n
let test_period = (e5 - e1)/4*1e9
echo "test_period_ns = $&test_period"
echo "test_peak_before_v = $&test_peak_before"
.endc
.end
