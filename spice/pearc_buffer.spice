.subckt pearc_buffer vdd vss cmp en test_en clk_out clk_test en_core

* local clock
xclock cmp vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_2 $ drives four clock pins and 20 um
ccmp cmp vss 0.5f $ 5 um met1 from the pin
cclk clk vss 2f $ 20 um met1 along the flop row

* en synchroniser
xsync1 clk en vss vss vdd vdd sync1 sky130_fd_sc_hd__dfxtp_1 $ one pin load, minimum is enough
xsync2 clk sync1 vss vss vdd vdd sync2 sky130_fd_sc_hd__dfxtp_1 $ resolves sync1 for a full period
xsettle clk sync2 vss vss vdd vdd settle sky130_fd_sc_hd__dfxtp_1 $ one pin load
cen en vss 1.2f $ 12 um met1 from the pin to sync1 and the or gate
csync1 sync1 vss 0.6f $ 6 um met1
csync2 sync2 vss 0.8f $ 8 um met1 to settle, the gate and the or gate
csettle settle vss 0.6f $ 6 um met1

* whole-cycle gate
xgate clk sync2 vss vss vdd vdd gated sky130_fd_sc_hd__dlclkp_1 $ drives 4 fF of first stage and the tap
cgated gated vss 0.6f $ 6 um met1 to the first stage and the tap

* core enable
* en_core is en or any synchroniser stage or settle, one stage past the gate input. It falls one
* full cycle after the latch took the low gate input, so the core runs until the gate is closed.
xenable en sync1 sync2 settle vss vss vdd vdd enable_sum sky130_fd_sc_hd__or4_1 $ settle on D, the input nearest the output
xenable_drive enable_sum vss vss vdd vdd en_core sky130_fd_sc_hd__buf_4 $ 80 fF of tail switches in about 100 ps
cen_core en_core vss 0.5f $ 5 um met1 to the pin

* output chain
xfirst_n clk_mid gated vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ a quarter of the last stage's input
xfirst_p clk_mid gated vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.55 as=0.55 pd=4.38 ps=4.38 $ ratio set for equal delays
cclk_mid clk_mid vss 0.3f $ 3 um met1
xlast_n clk_out clk_mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fanout of 5 into 100 fF within the current budget
xlast_p clk_out clk_mid vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.31 as=2.61 pd=9.58 ps=19.16 $ ratio set for equal rise and fall
cclk_out clk_out vss 1f $ 10 um met2 to the pin

* test tap
xtap gated test_en vss vss vdd vdd clk_test sky130_fd_sc_hd__and2_1 $ one prescaler clock pin
ctest_en test_en vss 1f $ 10 um met1 from the pin
cclk_test clk_test vss 0.5f $ 5 um met1 to the pin

.ends
