.include "sources.spice"

* macro under test
xdut vdd 0 ibias en test_en trim4 trim3 trim2 trim1 trim0 ssc4 ssc3 ssc2 ssc1 ssc0 clk_out clk_test pearc

* test mode off through 1 kOhm
vtest_en test_en_drive 0 0
rtest_en test_en_drive test_en 1k

* enable through 1 kOhm with 50 ps edges
ven en_drive 0 pwl(0 0 {t_on} 0 {t_on+50p} {vdd} {t_off} {vdd} {t_off+50p} 0)
ren en_drive en 1k

* loads: the converter and one test-mode clock pin
cclk_out clk_out 0 100f
xtest_load clk_test 0 0 0 vdd vdd test_q sky130_fd_sc_hd__dfxtp_1
