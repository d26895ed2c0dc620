.subckt pearc_buffer vdd vss cmp en test_en clk_out clk_test en_core

* local clock
* The kit's clock buffers have high-threshold PMOS, whose delay mismatch at the slow corner moved the duty cycle by two points, so the local clock is two inverters of standard-threshold devices.
xreceive_n clock_b cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ area for a threshold mismatch of a few mV, 4 fF on cmp
xreceive_p clock_b cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ ratio for a threshold near half of vdd
xclock_n clk clock_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four clock pins and 20 um
xclock_p clk clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ ratio for equal rise and fall
cclock_b clock_b vss 0.3f $ 3 um met1
ccmp cmp vss 0.5f $ 5 um met1 from the pin
cclk clk vss 2f $ 20 um met1 along the flop row

* en synchroniser
* The stages clear only when en_late falls, long after they have cleared on the clock, and they come up cleared.
xsync1 clk en en_late vss vss vdd vdd sync1 sky130_fd_sc_hd__dfrtp_1 $ one pin load, minimum is enough
xsync2 clk sync1 en_late vss vss vdd vdd sync2 sky130_fd_sc_hd__dfrtp_1 $ resolves sync1 for a full period
xsettle clk sync2 en_late vss vss vdd vdd settle sky130_fd_sc_hd__dfrtp_1 $ one pin load
cen en vss 1.6f $ 16 um met1 from the pin to the enable gate and the late clear
csync1 sync1 vss 0.6f $ 6 um met1
csync2 sync2 vss 0.8f $ 8 um met1 to settle, the gate and the or gate
csettle settle vss 0.6f $ 6 um met1

* supply ready
* ready lags the supply by RC, and ready_b stays high until ready is within about a PMOS threshold of vdd. Through a
* supply ramp of up to 50 ns with en high, en_core then stays low until the ramp ends, so the start-state pull-up sets
* the core first. The release follows the PMOS threshold and so comes last at the fast corner, whose ibias settles last,
* where a gate threshold on ready would release it first.
xready_r vdd ready vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm, RC of 8 to 13 ns over the corners
xready_c ready vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 102 fF, bottom plate on vss
xsense_p ready_b ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard threshold, which sets the release
xsense_n ready_b ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so ready_b follows vdd until the PMOS turns off
cready ready vss 1f $ 10 um met1 around the capacitor
cready_b ready_b vss 0.8f $ 8 um met1 to the enable and the late clear

* late clear
* hold follows en up and decays through the resistor after en falls, so en_late falls a delay D after en, once the
* stages have cleared on the clock. D must exceed three periods of the slowest clock at the fast corner, where RC is least.
* hold is charged from en, not from vdd, because en_b lags the supply while it ramps and would leave the charging switch on.
* en_late is also held low until ready, so the stages stay cleared through power-up.
xinvert en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1 $ two small gates
xhold_charge hold en_b en vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hold at 90% within 3.5 ns at the slow corner, so a short en still gets its full D
xhold_switch hold_low en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a few kOhm, small beside the resistor
xhold_r hold hold_low vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kOhm, D of 23 ns at the fast corner against 12.6 ns for three slow periods
xhold_c hold vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF, bottom plate on vss
xlate en hold ready_b vss vss vdd vdd en_late sky130_fd_sc_hd__o21ba_1 $ three reset pins
cen_b en_b vss 0.5f $ 5 um met1
chold hold vss 1f $ 10 um met1 around the capacitor
cen_late en_late vss 1.5f $ 15 um met1 along the flop row

* whole-cycle gate
* The enable is latched by the kit's latch while clk is low, and the clock passes a NAND and an inverter of
* standard-threshold devices. The kit's gate cells have high-threshold PMOS, which moved the duty cycle by a point
* more at the slow corner than at the others.
xlatch sync2 clk vss vss vdd vdd enable_q sky130_fd_sc_hd__dlxtn_1 $ one pin load on clk
xnand_clock gate_b clk nand_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ weak pull-down, which delays the rise of gated to centre the duty cycle
xnand_enable nand_mid enable_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xnand_clock
xnand_clock_p gate_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the gated inverter
xnand_enable_p gate_b enable_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds gate_b high while the gate is closed
xgated_n gated gate_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 8 fF of first stage and the tap
xgated_p gated gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ratio set with xnand_clock for a centred duty cycle
cgate_b gate_b vss 0.3f $ 3 um met1
cenable_q enable_q vss 0.5f $ 5 um met1
cgated gated vss 0.6f $ 6 um met1 to the first stage and the tap

* core enable
* en_core is en once ready, or any synchroniser stage or settle, one stage past the gate input. It falls one
* full cycle after the latch took the low gate input, so the core runs until the gate is closed.
xen_ready ready_b en vss vss vdd vdd en_ready sky130_fd_sc_hd__and2b_1 $ one gate delay on en once ready
xenable en_ready sync1 sync2 settle vss vss vdd vdd enable_sum sky130_fd_sc_hd__or4_1 $ settle on D, the input nearest the output
xenable_drive enable_sum vss vss vdd vdd en_core sky130_fd_sc_hd__buf_4 $ 80 fF of tail switches in about 100 ps
cen_ready en_ready vss 0.3f $ 3 um met1
cen_core en_core vss 0.5f $ 5 um met1 to the pin

* output chain
xfirst_n clk_mid gated vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ a fifth of the last stage's input
xfirst_p clk_mid gated vdd vdd sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=1.10 as=1.10 pd=8.18 ps=8.18 $ ratio set for equal delays
cclk_mid clk_mid vss 0.3f $ 3 um met1
xlast_n clk_out clk_mid vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ fast edges into 100 fF, so that rise against fall moves the duty cycle little over the corners
xlast_p clk_out clk_mid vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.92 pd=19.16 ps=28.74 $ ratio set for equal rise and fall
cclk_out clk_out vss 1f $ 10 um met2 to the pin

* test tap
xtap gated test_en vss vss vdd vdd clk_test sky130_fd_sc_hd__and2_1 $ five flip-flop clock pins of pearc_testmode
ctest_en test_en vss 1f $ 10 um met1 from the pin
cclk_test clk_test vss 0.5f $ 5 um met1 to the pin

.ends
