pearc power-up
.include "../spice/pearc_osc.spice"
.include "../spice/pearc_dtse.spice"
.include "../spice/pearc_buffer.spice"
.include "../spice/pearc.spice"

.param t_ramp=50n t_fall=70n en_high=0 code=13

* macro under test
xdut vdd 0 ibias en test_en trim4 trim3 trim2 trim1 trim0 ssc4 ssc3 ssc2 ssc1 ssc0 clk_out clk_test pearc

* supply and bias ramped together from 0
vsupply vdd 0 pwl(0 0 {t_ramp} {vdd})
ibias_source vdd ibias pwl(0 0 {t_ramp} {ibias})
ribias_source vdd ibias 5meg
cibias_source vdd ibias 50f

* en through 1 kOhm, low or following the supply, falling at t_fall
ven en_drive 0 pwl(0 0 {t_ramp} {vdd*en_high} {t_fall} {vdd*en_high} {t_fall+50p} 0)
ren en_drive en 1k

* test mode off through 1 kOhm
vtest_en test_en_drive 0 0
rtest_en test_en_drive test_en 1k

* trim code following the supply through 1 kOhm
vtrim4 trim4_drive 0 pwl(0 0 {t_ramp} {vdd*(floor(code/16)-2*floor(code/32))})
vtrim3 trim3_drive 0 pwl(0 0 {t_ramp} {vdd*(floor(code/8)-2*floor(code/16))})
vtrim2 trim2_drive 0 pwl(0 0 {t_ramp} {vdd*(floor(code/4)-2*floor(code/8))})
vtrim1 trim1_drive 0 pwl(0 0 {t_ramp} {vdd*(floor(code/2)-2*floor(code/4))})
vtrim0 trim0_drive 0 pwl(0 0 {t_ramp} {vdd*(floor(code/1)-2*floor(code/2))})
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* load shunt code 16, following the supply through 1 kOhm as pearc_ssc's clear holds it
vssc4 ssc4_drive 0 pwl(0 0 {t_ramp} {vdd})
rssc4 ssc4_drive ssc4 1k
rssc3 0 ssc3 1k
rssc2 0 ssc2 1k
rssc1 0 ssc1 1k
rssc0 0 ssc0 1k

* loads: the converter and one test-mode clock pin
cclk_out clk_out 0 100f
xtest_load clk_test 0 0 0 vdd vdd test_q sky130_fd_sc_hd__dfxtp_1

.control
save v(clk_out) v(en) v(vdd) v(xdut.en_core) v(xdut.xbuffer.en_late)

* en low through the ramp and 50 ns after it
* Steps of at most 100 ps here and 50 ps below give the figures of 10 ps steps within 0.05 ns, in a quarter of the time.
tran 10p 100n 0 100p
wrdata powerup_0 v(clk_out) v(en) v(vdd) v(xdut.en_core) v(xdut.xbuffer.en_late)

* en high from the start, then falling to show the late clear
alterparam en_high=1
reset
tran 10p 130n 0 50p
wrdata powerup_1 v(clk_out) v(en) v(vdd) v(xdut.en_core) v(xdut.xbuffer.en_late)
.endc
.end
