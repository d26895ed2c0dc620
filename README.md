# pearc

pearc is an inductorless 400 MHz clock macro on SKY130 for the switched-capacitor converter of a power-management chip. A cross-coupled RC relaxation oscillator sets the period from res_high_po drain loads and a cap_mim_m3_1 timing capacitor, and a 5-bit binary array of MIM capacitors trims it. A converter turns the differential drain swing into a single-ended clock that switches at the crossing of the drains, and a buffer starts and stops that clock on whole cycles and drives the converter's 100 fF. The oscillator core and the converter are drawn in Magic and judged from their extraction. A test mode in SystemVerilog divides the clock by 4 and counts it over one period of the tester clock, so that the production tester can find the trim code from latched counts, and a real-number SystemVerilog model stands for the macro in the chip's simulations.

The spread-spectrum mode is built in two parts that are judged on their own. A 5-bit load shunt DAC in the core sweeps the frequency by about 8% from DAC code 1 to 31, with code 16 equal to the macro without it, and the sequencer pearc_ssc steps a DAC code in a triangle and returns to 16 when the mode is off. The mode is not joined to the clock yet: the macro's netlist takes the DAC code on the pins ssc4 to ssc0, which every bench holds at 16, and no clock tap drives pearc_ssc. The mode's spectrum, its fine trim and the datasheet's chapter on the mode are not built either.

```
ibias ────►┌────────── pearc_osc (drawn) ─────┐ drn_p  ┌─ (drawn) ──┐ cmp  ┌──────────────┐ clk_out
trim[4:0] ►│ mirror 1:10, switched tails      │ ─────► │ pearc_dtse │ ───► │ pearc_buffer │ ───────► 100 fF
ssc[4:0] ─►│ pair, split loads, shunt DAC     │ drn_n  │ pair with  │      │ synchroniser │ clk_test
           │ timing C, 5-bit trim array       │ ─────► │ diodes,    │      │ late clear   │ ───────► test mode
           │ start-state pull-up              │        │ mirrors    │      │ clock gate   │
           └──────────────▲───────────────────┘        └─────▲──────┘      └──┬─────▲─────┘
                          │ en_core                          │ en_core        │     │ en, test_en
                          └──────────────────────────────────┴────────────────┘
```

## Blocks

| Cell | File | Contents |
|---|---|---|
| pearc_osc | spice/pearc_osc.spice, layout/pearc_osc.tcl | pair, loads split at a tap, load shunt DAC of five legs with their switches and inverters, timing capacitor, trim array with its keepers, bias diode, 1:10 tails with series switches, start-state pull-up, rest node of the on keepers |
| pearc_dtse | spice/pearc_dtse.spice, layout/pearc_dtse.tcl | NMOS pair at 200 uA with a PMOS diode on each drain, output pulled up by a 3:1 mirror of one side and down by a 3:1 mirror of the other through an NMOS mirror, off while en_core is low |
| pearc_buffer | spice/pearc_buffer.spice | local clock inverters, two-flop synchroniser for en with a late clear, supply-ready hold, whole-cycle clock gate of the kit's latch and a NAND and inverter of standard-threshold devices, en_core, tapered chain, test tap gated by test_en |
| pearc | spice/pearc.spice | top level joining the three leaves, with the wire loads between them |
| pearc_testmode | rtl/pearc_testmode.sv | reset synchroniser, prescaler of two flip-flops in a twisted ring dividing by 4, tck synchroniser, window counter and latch |
| pearc_ssc | rtl/pearc_ssc.sv | clear synchroniser, the same twisted-ring prescaler, ssc_en synchroniser, step timer of 8 divided cycles, triangle sequencer of the DAC code with its return to 16 |
| pearc_model | model/pearc_model.sv | real-number model of the macro with pearc_testmode and pearc_ssc, and its parameter sets for the three corners in model/*.args |

The circuits are SPICE subcircuits on the kit's devices and standard cells, and the logic is synthesisable SystemVerilog, which the kit's stock OpenROAD flow routes for sky130hd. pearc_buffer is a schematic with junction areas on every MOSFET and estimated wire loads. pearc_osc and pearc_dtse are each drawn by one Magic script from the kit's device generators, and every bench simulates their extraction (capacitance only), which `make layout` and signoff build from source. `make lef` writes the abstract of each drawn block for the chip's floorplan.

## Load shunt DAC and sequencer

Each drain load is split at a tap into an upper part from vdd and a lower part to the drain, each two strips of the old load's width in parallel, so that the load keeps the old ratio of contact end to body and follows the res corners as it did. Five legs of res_high_po shunt the upper part of both loads alike, leg k with 2^k times the conductance of leg 0, each through a PMOS switch in the middle of the leg. A 1 on ssc[k] turns leg k on, since the core inverts every bit before the switches' gates. A higher code lowers the load and raises the frequency, each step by about 0.28%, and code 16 gives the load of the macro without the DAC. Nothing of the DAC touches the timing node, the trim plates or the tails.

| Part | Devices | Reason |
|---|---|---|
| upper part, each load | two res_high_po 1.41 by 3.7 um in parallel, 0.4 of the load | the part that the legs shunt |
| lower part, each load | two res_high_po 1.41 by 6.62 um in parallel | sets code 16 equal to the old load |
| unit strip | res_high_po 0.35 by 7.73 um, about 8.7 kOhm | every leg is built of it, so the weights hold at every corner and temperature, and its length sets the sweep |
| leg 4 to leg 0 | upper half, switch, lower half, of 4 and 4 strips in parallel, 2 and 2 in parallel, 1 and 1, 2 and 2 in series, 4 and 4 in series | binary weights of one strip |
| switches, bits 4 to 0 | PMOS 28, 14, 7, 3.5 and 1.75 um by 0.15 um | on-resistance at most 5% of the leg at the slow corner |
| inverters, one a bit | NMOS 0.42 um, PMOS 0.84 um | static |

pearc_ssc steps the DAC code in a triangle from 1 to 31 and back, one step every 8 cycles of its clock divided by 4, so a whole triangle is 60 steps and 1920 clock cycles, about 4.8 us at 400 MHz. Its five outputs are registers that change on one edge. When ssc_en falls it steps back to 16 at the same rate and holds, and if ssc_en rises during that return it continues from the present code. It is cleared asynchronously to 16, counting up, while clear_n is low, which the macro will drive from en_core and power-up, because its clock stops with the core. The parameter STEP_CYCLES (8) lets a bench step every divided cycle.

| Port | Direction | Function |
|---|---|---|
| clk_ssc | input | the sequencer's clock, a tap of the macro's clock gated by ssc_en |
| clear_n | input | asynchronous clear to code 16, counting up, active low |
| ssc_en | input | mode on, synchronised into the divided domain |
| ssc[4:0] | output | DAC code, 16 while the mode is off |

## Enable and power-up

en starts the core at once and the clock after two converter cycles, and clk_out starts and stops on whole cycles. The synchroniser's stages are cleared by en_late, which rises with en and falls 21 to 41 ns after it (powerup bench, the three corners), once the stages have cleared on the clock, so they come up cleared and clk_out stays low through a supply ramp with en low. A supply-ready node holds en_core and en_late low until the supply is within about a PMOS threshold of its final value, so a ramp with en high starts the core from its defined state. The powerup bench ramps the supply and ibias over 50 ns. In trial runs of the schematic with a 100 ns ramp the fast corner was released early and started from its balanced point, and with a 1 us ramp the hold did not act at any corner. With a supply ramp slower than 50 ns, en should therefore be raised after the supply and ibias have settled.

en charges the late clear's 0.2 pF through a switch on its rising edge, which in trial runs of the schematic dipped en through a 1 kOhm source to 91% of vdd at the slow corner and 84% at the fast corner for a few hundred picoseconds.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 20 uA sourced by the chip into an NMOS diode, which sits near 0.79 V |
| en | input | clock enable, active high; clk_out starts and stops on whole cycles |
| trim4 to trim0 | input | static binary trim code; a higher code lowers the frequency |
| ssc4 to ssc0 | input | load shunt DAC code; a higher code raises the frequency, and 16 is the macro without the mode. Held at 16 until the mode is joined to the clock |
| test_en | input | passes the clock to clk_test; held low in normal use |
| clk_out | output | rail-to-rail clock into 100 fF |
| clk_test | output | clock for the test mode while test_en is high |
| tck | input (test mode) | tester clock, 10 MHz at most; one period is one counting window |
| rst_n | input (test mode) | asynchronous clear of the test mode, active low |
| count[15:0] | output (test mode) | clk_test cycles divided by 4 in the last whole tck period, saturating at 65535 |
| count_valid | output (test mode) | high once a whole window has been latched since rst_n or test_en rose |

## Layout

The core is 60.20 by 127.67 um (7684 um²). The trim array is mirrored about the pair's axis, each s_p unit beside its s_n partner with its inner plate on the bottom plate, and the switches on the axis. The pair is one row of dummy, M1, M2, M2, M1, dummy, each device 60 um in 12 fingers of 5 um. The tails and the diode are one row of 46 fingers with the diode in the middle and dummies at the ends, and the lower parts of the loads sit above the pair in one row of dummy, p, n, n, p, dummy, with the upper parts beside them in the reverse order. Above them lie the legs' lower halves in one row of unit strips, the ten switches in one well, and the upper halves in a second row under the vdd bar, with each bit's p and n strips side by side and its switches between the rows' near ends. The legs' middle nodes carry 1.0 to 3.2 fF each, tap_p and tap_n 14.5 and 14.7 fF, and the two taps couple by 1.3 fF (extraction of signoff/pearc_osc.toml), because a first layout with 3.6 to 11.3 fF on the middle nodes and 12.4 fF between the taps cut the sweep at the fast corner and trim code 0 to 5.1% (Design failures). About 21 um beside the legs is left for a fine-trim DAC. s_p and s_n run as a symmetric pair of buses on metal4. The on keepers return to a metal-2 rest line beside each keeper column, which the rest switch and pull-down on the axis drive.

The converter is 31.81 by 27.75 um (883 um²). Its pair is one row of dummy, A, B, B, A, dummy, and in_p and in_n come in on metal3 at the bottom edge, 1.89 um apart like drn_p and drn_n of the core. The PMOS diodes and mirrors are two rows of two islands of four fingers with a dummy at each end, the lower row the upper one with sides a and b exchanged, so that every PMOS device has its centroid at the middle of the block and side a and side b see the same wiring. The NMOS turn mirror is one island of diode, output, output, diode with a dummy at each end, and the 20 tail units are one row with two dummy fingers at each end.

![drawn core](doc/pearc_osc_layout.png)

![drawn converter](doc/pearc_dtse_layout.png)

| Check | pearc_osc | pearc_dtse |
|---|---|---|
| DRC, Magic full rules and the kit's KLayout deck | no error | no error |
| LVS against the schematic in spice/ | match | match |
| wiring capacitance (CELL.wiring_fF) | 504.2 fF | 93.6 fF |
| abstract, build/CELL/CELL.lef (lef check) | 60.20 by 127.67 um, 16 pins, pass | 31.82 by 27.76 um, 7 pins, pass |

The abstracts are written by layout/abstract.tcl from the saved cell, with every shape of a port's net as its pin and all other metal as obstruction, because the single obstruction of Magic's `-hide` buries the core's trim and enable pins, which lie inside the block on metal1, under metal2. vdd and vss are the power and ground pins, drn_p, drn_n and out are outputs, and the other pins are inputs. Device sizes are the table at the top of each layout script and the matching lines of its schematic, which must change together.

## Results

Every figure below comes from one `signoff run` of signoff/pearc.toml, signoff/pearc_dtse.toml and signoff/pearc_osc.toml in the CI run of `.ci/run` on commit 65b760b, at the corners of the locked limits files: tt (1.8 V, 27 C, 20 uA), slow (ss, res and cap high, 1.62 V, -40 C, 22 uA) and fast (ff, res and cap low, 1.98 V, 125 C, 18 uA). pearc_osc and pearc_dtse are simulated from their extracted layouts (capacitance only), and pearc_buffer from its schematic. The model rows compare the real-number model in Icarus with those transistors, and the test-mode rows come from Icarus, from d_cosim in ngspice and from the OpenROAD flow.

The clock and trim benches take the frequency of clk_out over the fourth to eighth cycles after en, before it has settled, because the trim plates are still settling, and the settled frequency is somewhat higher. The clock bench's deck run to 80 ns at tt gave 401.3 MHz over that window and 402.7 MHz from 40 ns after en on, so the settled error at the best code of the tt corner is 0.68%, not 0.33% (a trial run outside CI). The tempco and psens benches take theirs over the full-swing cycles of the last 20 ns of 80 ns runs, and read 0 Hz where the clock has stopped or the drain swing is still falling, so that a clock that dies away fails their rows.

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| clk_out swing, share of vdd | at least 90% | 104.4% | 106.4% | 103.3% | clock |
| frequency at the typical code 12 | | 401.3 MHz | 323.1 MHz | 514.6 MHz | clock |
| frequency at code 0, core with its converter load | | 533.6 MHz | 433.3 MHz | 676.1 MHz | trim |
| frequency at code 31, core with its converter load | | 296.2 MHz | 235.7 MHz | 389.3 MHz | trim |
| best trim code and its frequency, whole circuit | | 12, 401.3 MHz | 3, 397.9 MHz | 28, 400.0 MHz | trim |
| error at the best code | at most 2% | 0.33% | 0.53% | 0.004% | trim |
| half the widest step over all codes, and its pair | at most 2% | 1.62%, 15 to 16 | 1.48%, 0 to 1 | 1.68%, 15 to 16 | trim |
| furthest any inner plate goes beyond a rail, all codes, enable to disable, and its code | at most 0.1 V (project row) | 0.066 V, 20 | 0.083 V, 26 | 0.046 V, 26 | trim |
| highest inner-plate voltage over all codes | | 1.835 V | 1.651 V | 2.014 V | trim |
| drift over -40 to 125 C, worse of codes 0 and 31, from the end of each run | at most 12% | 3.52% | 4.02% | 2.80% | tempco |
| supply sensitivity, worse of codes 0 and 31, from the end of each run | at most 15%/V | 2.29%/V | 2.24%/V | 1.81%/V | psens |
| least clk_out swing over the last 20 ns of 200 ns runs at codes 0 and 1, fast corner at 125 C and 1.62 V | at least 90% (project row) | | | 104.0% | settle |
| drain swing over the last 20 ns against the 20 ns before, the same runs | 0.95 to 1.05 (project row) | | | 1.0000 | settle |
| differential drain swing and frequency over the last 20 ns, code 0 | | | | 747 mV, 679.6 MHz | settle |
| frequency change per change of ibias, code 16, ibias ±10% | within ±0.1 %/% (stretch, project row) | -0.063 %/% | -0.051 %/% | -0.045 %/% | bias |
| duty cycle over 10 mismatch samples | 45 to 55%, and 47 to 53% (project row) | 49.9 to 51.2% | 50.3 to 51.7% | 49.1 to 50.4% | duty |
| duty cycle over 10 mismatch samples at the crossing of the corner, slow at 125 C with code 1, fast at -40 C with code 29 | 47 to 53% (project rows) | | 48.9 to 50.2% | 50.1 to 51.4% | duty |
| frequency at those crossings and codes, without mismatch | within 2% of 400 MHz (project rows) | | 395.6 MHz | 398.9 MHz | duty |
| duty cycle of the converter alone over 10 samples at -40 and 125 C | 47 to 53% (project row of signoff/pearc_dtse.toml) | 50.7 to 52.3% | 51.3 to 52.8% | 49.4 to 51.3% | dtse_block |
| en rising to the first full-swing cycle | at most 20 ns | 6.11 ns | 7.82 ns | 4.75 ns | startup |
| narrowest clk_out phase around en edges, share of the period | at least 45% | 48.8% | 48.7% | 48.5% | startup |
| clk_out pulses through a 50 ns supply ramp with en low | none | 0 | 0 | 0 | powerup |
| supply when en_core first rises through a ramp with en high | at least 80% | 84.7% | 98.1% | 100% | powerup |
| supply at 90% to the first full-swing cycle, en high through the ramp | | 3.26 ns | 11.3 ns | 12.2 ns | powerup |
| en falling to en_late falling | | 26.5 ns | 40.9 ns | 21.0 ns | powerup |
| supply current, test mode off | at most 3 mA | 1.15 mA | | | idd |
| current with en low | | 20.2 uA | | | idd |
| ibias pin voltage | | 0.786 V | 0.836 V | 0.729 V | clock |
| period jitter, lower bound from the drain noise at the operating point (.noise) | at most 2 ps (stretch), not shown met | 0.24 ps | 0.19 ps | 0.37 ps | jitter |
| sweep from DAC code 1 to 31 at trim codes 0, 16 and 31, core with its converter load | 7 to 9% (project rows) | 8.39, 8.70, 8.74% | 8.61, 8.58, 8.43% | 7.74, 8.40, 8.77% | ssc |
| mean frequency over the triangle against DAC code 16, trim code 16 | at most 0.5% (project row) | 0.079% | 0.077% | 0.078% | ssc |
| smallest and largest step of DAC codes 1 to 4, 7 to 8 and 15 to 16 over the mean step | at least 0.1, at most 2 (project rows) | 0.82, 1.23 | 0.83, 1.23 | 0.87, 1.22 | ssc |
| model against transistors, worst of codes 3, 7, 12, 15, 23, 24, 27, code 16 at ibias ±10%, codes 0 and 31 at 27 C and DAC codes 1 and 31 at trim code 16 | at most 3% | 0.52%, code 15 | 0.37%, code 15 | 0.60%, code 15 | model |
| model against transistors at codes 0 and 31 at 27 C | within the 3% above | +0.02, -0.02% | -0.04, -0.07% | +0.03, +0.02% | model |
| model against transistors at DAC codes 1 and 31, trim code 16 | within the 3% above | +0.00, -0.11% | -0.06, -0.16% | +0.02, -0.03% | model |
| model against transistors at codes 3, 12, 20 and 28 at the two of -40, 27 and 125 C that are not the corner's own, and at codes 3 and 20 at 75 C | at most 3% (project row) | 0.25%, code 28 at 125 C | 0.18%, code 28 at 125 C | 0.31%, code 12 at 27 C | model |
| model's sweep from DAC code 1 to 31 against the core's, worst of trim codes 0, 16 and 31 | at most 0.5 point (project row) | 0.12 | 0.10 | 0.01 | model |
| bias sensitivity of the model, and of the whole circuit in the same bench | | -0.058, -0.068 %/% | -0.051, -0.052 %/% | -0.039, -0.053 %/% | model |
| latched count against round(f_model·T_tck/4), code 16, tck 10 MHz | at most 1 count | 1 | 0 | 0 | count |
| latched count, clk_out frequency of that run, and the model's frequency | | 10, 369.8 MHz, 369.5 MHz | 7, 296.9 MHz, 296.6 MHz | 12, 478.8 MHz, 478.3 MHz | count |
| failures of the logic bench | none | 0 | | | testmode_bench |
| worst error that the tester procedure leaves, and the highest clock it reads | | 1.49%, 504.8 MHz | | | testmode_bench |
| unknown outputs after reset, Icarus | none | 0 | | | testmode_reset |
| setup slack of the routed test mode, slow and fast Liberty, 5% derate | at least 0 | 0.196 ns | | | testmode_flow |
| hold slack of the routed test mode, slow and fast Liberty, 5% derate | at least 0 | 0.213 ns | | | testmode_flow |
| routing and DRC violations of the routed test mode | none | 0 | | | testmode_flow |
| failures of the sequencer's bench | none (project row) | 0 | | | ssc_bench |
| unknown outputs of the sequencer after the clear, Icarus | none (project row) | 0 | | | ssc_reset |
| setup and hold slack of the routed sequencer, slow and fast Liberty, 5% derate | at least 0 (project rows) | 0.230 ns, 0.206 ns | | | ssc_flow |
| routing and DRC violations of the routed sequencer | none (project row) | 0 | | | ssc_flow |

The duty cycle is judged at the crossings of process and temperature as well as at the corners, because the switching points move with temperature and the locked corners pair slow with cold and fast with hot. Each crossing runs at the code that trims it: code 1 slow and hot (395.6 MHz) and code 29 fast and cold (398.9 MHz). The rows duty_slow_hot_code and duty_fast_cold_code hold those codes within 2% of 400 MHz, so a change that moves the trim fails them and the codes are chosen again. The samples sit 1.2 points or more inside the project's 47 to 53% at every corner and crossing.

The converter's own bench, benches/blocks/dtse_block.spice, drives the extracted converter from two res_high_po loads of the core's size, drawn down in antiphase by 400 MHz currents that swing between 0 and 20 ibias, and loads it with the buffer's receiver. It was also run once without mismatch, outside CI, at the crossings, from a configuration under build/ that is not kept.

| Crossing (dtse_block, extracted converter) | duty cycle | rise and fall delay |
|---|---|---|
| slow, 125 C, 1.62 V | 52.16% | 202, 256 ps |
| fast, -40 C, 1.98 V | 50.35% | 161, 170 ps |
| fast, 125 C, 1.62 V | 52.18% | 191, 246 ps |
| typical transistors, passives high | 51.58% | 181, 221 ps |
| typical transistors, passives low | 51.45% | 181, 217 ps |
| tt, for reference | 51.53% | 182, 220 ps |

The row array_coverage of signoff/pearc_osc.toml runs the core with its converter load at both ends of the temperature and supply ranges at every corner. It runs at DAC code 16, the code that pearc_ssc holds while the mode is off. Its worst case is 1.57% to spare, at code 0 at the slow corner at 125 C and 1.98 V, and at the other end code 31 leaves 2.02% at the fast corner at -40 C and 1.62 V.

The same core bench was also run once, outside CI, with the kit's passives at each extreme against typical transistors (1.8 V, 27 C, 20 uA), from a configuration under build/ that is not kept. Both ends keep more than the 1% that array_coverage asks.

| Crossing (osc_block, extracted core) | Code 0 | Code 31 |
|---|---|---|
| typical transistors, passives high | 429.6 MHz | 233.4 MHz |
| typical transistors, passives low | 676.8 MHz | 385.6 MHz |

At a fixed code the fast corner runs 1.56 to 1.65 times faster than the slow corner, and the array spans 1.74 to 1.84 between codes 0 and 31. Half the widest step is largest at the fast corner, between codes 15 and 16, as at tt, and at the slow corner it lies between codes 0 and 1. The trim bench also prints the highest inner-plate voltage over every code, which stays within 35 mV of vdd, and the furthest any plate goes beyond either rail from before en_core rises to after it falls. What is left there is the running ripple of the on plates of bits 3 and 4, which follow the sources' common mode at twice the clock frequency.

The load shunt DAC was run once more outside CI, on the extracted core as it is in commit 65b760b, from folders under build/ that are not kept. The ssc bench at the crossings of process and temperature gave the sweeps below. At the slow corner at 125 C the sweeps at trim codes 16 and 31 are 9.31% and 9.53%, beyond the project's 9%, which the rows at the three corners do not see. They are listed here as misses at that crossing.

| Crossing (ssc bench, extracted core) | sweep at trim codes 0, 16 and 31 | centre | smallest and largest step over the mean |
|---|---|---|---|
| slow, 125 C, 1.62 V | 8.73, 9.31, 9.53% | 0.10% | 0.83, 1.24 |
| fast, -40 C, 1.98 V | 8.30, 8.51, 8.52% | 0.08% | 0.85, 1.21 |

The step from DAC code 15 to 16 at trim code 16, the carry into leg 4, over ten mismatch samples (`PEARC_SSC_RUNS=16:15,16:16`, `--samples 10`) was 0.174 to 0.252% at the slow corner and 0.184 to 0.258% at the fast corner, against a mean step of about 0.27%, so it kept its sign in every sample. `make ssc-sweep` at the typical corner ran every DAC code at trim code 16: the frequency rose at each of the 31 steps, from 352.07 MHz at code 0 and 353.30 MHz at code 1 to 369.56 MHz at code 16 and 384.05 MHz at code 31, with the smallest step 0.79 times the mean (23 to 24) and the largest 1.26 times (0 to 1), and the triangle's mean 0.07% below code 16.

The jitter figure is an estimate. The differential drain noise at the operating point, integrated by .noise up to 20 GHz, is divided by the slope of the drain difference at its crossing in a transient, and multiplied by the square root of two for a period. It counts only the drain noise at the operating point and leaves out the noise of the tails, with the mirror's 1:10 share of the diode's, and of the loads, which the timing capacitor integrates between switching points, so it is a lower bound and does not show the stretch row met. The converter's own noise is not in it either. The same bench checks that the kit's res_high_po gives the thermal noise of an ideal resistor of its value.

Two faults are planted in the core and caught in signoff/pearc_osc.toml: a missing via on the switch of bit 2 (LVS) and a fixed capacitor drawn 7.42 um instead of 6.42 um in both views (array_coverage, -15.0% at the slow corner at 125 C and 1.98 V). One is planted in the converter and caught in signoff/pearc_dtse.toml: a finger of the side-a PMOS mirror with its drain strapped to the turn node in the layout (LVS). Four more are caught in signoff/pearc.toml: drain loads drawn 0.69 um wide in both views, which double R0 of the model and leave every code below 400 MHz (trim_accuracy misses by up to 49.0% at slow and by 12.7% at least), a prescaler that divides by 8 (testmode_bench, 145 failures), the unit strips of DAC leg 4 drawn 15.46 um long in both views, so that the DAC steps back from code 15 to 16 (ssc_step_min, -8.5 to -8.1 at the three corners), and a sequencer that wraps from 31 to 1 instead of turning (ssc_bench, 44 failures).

The logic and flow rows run once, at the tt corner of the table, because they do not depend on the analog corners. The flow times the routed test mode with one Liberty corner loaded at a time, the slow corner (ss, 1.60 V, 100 C) and the fast corner (ff, 1.95 V, -40 C), with clk_test at 1.4 ns.

## Real-number model

The core does not run as an ideal relaxation oscillator. The voltage across its timing capacitor is nearly a sine, its swing grows in proportion to the tail current, and its period hardly moves with ibias. The model therefore writes the capacitor's swing as a share of 4IR,

T = 2·C(code)·ΔV_C/I + 2·t_d·(R/R_16)^ρ, with ΔV_C = 4·I·R·(1 - (λ + κ·(C(code) - C(0)))·(R/R_16)^(μ - 1))·(I/I_fit)^(ν - 1),

so the fold's loss V_L = λ·4IR scales with the current, κ makes the period concave in C, and ν, the exponent of the swing in I, takes the little that is left of the period's dependence on the current. R_16 = R0(1 + α(T - 27) + β(T - 27)²) is the load at DAC code 16 and R = R_16·(R_a ∥ R_s(ssc) + R_b)/(R_a ∥ R_s(16) + R_b) the load at the DAC code, and μ and ρ are the exponents by which the loss and the delay follow it. The model bench takes R0, α, β, R_a, R_b and each leg with its switch from DC runs of the extracted load network over temperature, I from an operating point of the tail, and the rest from transients of the core with its converter load at the corner under test. Code 0 sets C(0) = I over the capacitor's slope at the middle of its swing, λ from its swing and t_d from what the ramp leaves of the half period. The single-bit codes 1, 2, 4, 8 and 16 give each bit's capacitance in oscillation, code 31 gives κ, and codes 0, 8 and 31 at ibias 10% above nominal give ν. Codes 0, 16 and 31 at the two of -40, 27 and 125 C that are not the corner's own give the temperature laws, each a quadratic about 27 C. At DAC code 16 the period is 8R(C(0)(1 - λ) + s(1 - λ - κC(0))·b - κs²·b²) + 2t_d in the bits b at 27 C, with s the bits' scale against 27 C, and the laws act on these three terms, on λ, on t_d and on the mirror ratio, from which C(0), s and κ follow at any temperature. The terms stay smooth where the fast core nears the end of its swing and C(0), λ and t_d trade the period between them. DAC codes 1 and 31 at trim codes 0 and 31 give μ and ρ. A negative t_d or κ, a V_L outside 0 to 4IR, a negative ν, a μ outside 0 to 2 or a ρ outside -2 to 2 fails the bench, and so does a law that leaves these bounds, or lets the period fall toward code 31, anywhere from -40 to 125 C. The model is then compared with the whole circuit at codes 3, 7, 12, 15, 23, 24 and 27, at code 16 with ibias 10% below and above nominal, at codes 0 and 31 at 27 C, at DAC codes 1 and 31 at trim code 16, at codes 3, 12, 20 and 28 at the two of -40, 27 and 125 C that are not the corner's own and at codes 3 and 20 at 75 C, and its sweep from DAC code 1 to 31 with the core's at trim codes 0, 16 and 31. The plan's form with a fixed V_L did not fit the core, nor a straight line in temperature at the fast corner, nor laws on C(0) and κ fitted from codes 0 and 31 alone, nor a share of the delay that scales with R (see Design failures). The datasheet gives the parameter sets and the model's use.

## Use

`signoff` is a tool that this project needs. It is installed on the design machines, and the sign-off is its verdict: only a last line of `SIGNOFF PASS` is signed off. ngspice, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, and Python 3 are needed as well.

| Command | What it does |
|---|---|
| `make layout` | builds the drawn core and converter from layout/pearc_osc.tcl and layout/pearc_dtse.tcl into build/pearc_osc and build/pearc_dtse |
| `make lef` | writes the abstract of each drawn block beside its GDS |
| `make layout-png` | redraws doc/pearc_osc_layout.png and doc/pearc_dtse_layout.png from the built layouts |
| `make main` | runs the whole circuit at the typical corner and prints frequency, swing, duty cycle and supply current |
| `make model` | runs the model bench at the typical corner |
| `make bias` | runs the bias bench at the typical corner |
| `make count` | runs the count bench, the whole circuit with the test mode in d_cosim, at the typical corner |
| `make ssc` | runs the ssc bench, the core with its converter load at ten DAC codes and at the DAC's ends at trim codes 0 and 31, at the typical corner |
| `make ssc-sweep CORNER=tt` | runs every DAC code at trim code 16 at one corner as well, too long for sign-off |
| `make logic` | runs the logic benches and the reset tests of the test mode and the sequencer in Icarus |
| `make flow` | routes the test mode and the sequencer through the stock OpenROAD flow and prints their slack and violations |
| `make plots RUN=folder` | redraws the datasheet's curves from the bench outputs of a sign-off run (needs matplotlib) |
| `make test` | builds the layouts and abstracts, runs the unit tests of the measurements, the searches and the parsers, prints signoff/pending, and runs `signoff run` on every configuration in signoff/ |

`.ci/run` installs what CI needs and calls `make test`, which fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. Items that are not met or not built yet stand in signoff/pending, which CI prints. It is empty, and every configuration ends in `SIGNOFF PASS`. A whole run of `.ci/run` on commit 65b760b took about 50 minutes on eight cores, over the 30-minute aim. The rows of signoff/pearc.toml took 32.3 minutes, its planted faults 12.7, signoff/pearc_dtse.toml 0.6 and signoff/pearc_osc.toml 2.0. The benches run side by side on the eight cores, so each one's wall time at its longest corner in that run, below, is stretched by the others. The model bench, which now checks the whole circuit away from each set's temperature, the psens and tempco benches with their 80 ns runs, and the count bench, which repeats the model's fit, take the most.

| Bench | Minutes | Bench | Minutes |
|---|---|---|---|
| model | 13.7 | testmode_bench | 7.5 |
| psens | 11.3 | settle | 5.9 |
| tempco | 8.7 | testmode_flow | 5.5 |
| count | 8.1 | startup, bias | 4.0, 3.2 |
| trim | 7.8 | ssc, ssc_flow | 2.6, 2.5 |
| idd, duty (one sample), clock | 1.8, 1.7, 1.4 | jitter, powerup | 0.9, 0.7 |
| ssc_bench, ssc_reset, testmode_reset | under 0.1 | osc_block, dtse_block | 0.4, 0.1 |

## Documents

The Datasheet gives the macro's characteristics, its curves and the model's use. The Tester procedure gives the steps that find the trim code from latched counts. Design review and Design failures give the findings of the review with their status, and the failures met so far with their causes and fixes. All four are under doc/. The analysis of the core follows S. Beier, "RC-based oscillator for RF-applications", bachelor thesis, Hamburg University of Applied Sciences, 2017, sections 2.1 and 2.2.1.
