.include "sources.spice"

* macro under test in test mode
xdut vdd 0 ibias en test_en trim4 trim3 trim2 trim1 trim0 ssc4 ssc3 ssc2 ssc1 ssc0 clk_out clk_test pearc

* enable, test mode and reset through 1 kOhm with 50 ps edges
ven en_drive 0 pwl(0 0 {t_on} 0 {t_on+50p} {vdd})
ren en_drive en 1k
vtest_en test_en_drive 0 {vdd}
rtest_en test_en_drive test_en 1k
vrst_n rst_n_drive 0 pwl(0 0 {t_reset} 0 {t_reset+50p} {vdd})
rrst_n rst_n_drive rst_n 1k

* tester clock through 1 kOhm with 50 ps edges
vtck tck_drive 0 pulse(0 {vdd} {t_tck} 50p 50p {t_window/2-50p} {t_window})
rtck tck_drive tck 1k

* loads
* The bridge into the logic draws nothing, so one flop stands for the load of the prescaler's clock pin.
cclk_out clk_out 0 100f
xtest_load clk_test 0 0 0 vdd vdd test_q sky130_fd_sc_hd__dfxtp_1

* test-mode logic in Icarus
* Bridges and the logic get 1 ps delays in place of their default 1 ns.
aenter [clk_test rst_n test_en tck] [logic_clk_test logic_rst_n logic_test_en logic_tck] into_logic
.model into_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [logic_clk_test logic_rst_n logic_test_en logic_tck]
+ [logic_count15 logic_count14 logic_count13 logic_count12 logic_count11 logic_count10 logic_count9 logic_count8
+  logic_count7 logic_count6 logic_count5 logic_count4 logic_count3 logic_count2 logic_count1 logic_count0
+  logic_count_valid] testmode
.model testmode d_cosim simulation="ivlng" sim_args=["testmode.vvp"] delay=1p

* outputs back to voltages
* count_seen follows count_valid with a slow edge, so that a stop on it comes after the count has settled.
aleave [logic_count15 logic_count14 logic_count13 logic_count12 logic_count11 logic_count10 logic_count9 logic_count8
+  logic_count7 logic_count6 logic_count5 logic_count4 logic_count3 logic_count2 logic_count1 logic_count0
+  logic_count_valid]
+ [count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+  count_valid] out_of_logic
.model out_of_logic dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
aseen [logic_count_valid] [count_seen] seen_late
.model seen_late dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
