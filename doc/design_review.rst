Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the locked limits and the plan, and who worked concrete cases through it by hand. Findings DR-1 to DR-11 came from that review. DR-12 and DR-13 came from a second reading of the plan and the specification. DR-14 to DR-22 came from runs of the schematic and a review of the revised plan, DR-23 to DR-30 from runs of the drawn core and a review of the changed plan, which covers the model and the spread-spectrum mode, DR-31 to DR-33 from a review of the signed-off macro and the spread-spectrum plan that acts on the loads, and DR-34 to DR-36 from runs of the signed-off macro at its crossings and a reading of its documents. Status is that of the last `signoff run` of signoff/pearc.toml, signoff/pearc_dtse.toml and signoff/pearc_osc.toml at the corners of the locked limits files, with pearc_osc and pearc_dtse extracted from their layouts and pearc_buffer as a schematic, unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - The pair regenerates at the fold, so the capacitor swings 4IR - V_L and the period per unit capacitance spreads far more than R between the corners. The first array left the fast corner 25 to 32% high at code 31.
     - high
     - V_L is in the core's equations, the pair is wide, and the array is sized from transistor periods at the corners.
     - trim bench at every corner, printing the frequency at codes 0 and 31
     - Met on the extracted core. The corners use codes 3 (slow), 12 (tt) and 28 (fast). The project row array_coverage of signoff/pearc_osc.toml holds at least 1% to spare at codes 0 and 31 over both ends of temperature and supply at every corner, 1.57% at code 0 at the slow corner at 125 C and 1.98 V at worst, and the passives against typical transistors leave 7.4% at code 0 with the passives high and 3.6% at code 31 with them low (one run outside CI).
   * - DR-2
     - T = 8RC + 2t_d with block parameters gives 263 MHz where the transistors give 400 MHz.
     - high
     - The model takes its parameters from block simulations at the corner and is checked at codes outside its fit (DR-24).
     - model bench at every corner
     - Met. See DR-24.
   * - DR-3
     - V_L makes f rise with temperature, and short tails move I by 12 to 25%/V.
     - medium
     - Budgets redone from the capacitor swing. Tails and diode at L 1 um.
     - tempco and psens benches at every corner
     - Met. See DR-17 for the figures at codes 0 and 31.
   * - DR-4
     - A sink on the ibias pin pulls the diode off, and clk_out stays stuck.
     - high
     - The chip sources ibias. Benches source it from vdd through a current source with 5 MOhm and 50 fF.
     - every bench. The clock bench prints the ibias pin voltage.
     - Fixed. The pin sits at 0.786 V at the typical corner.
   * - DR-5
     - Tails off and s_p pulled to vss with en low draws 1.6 to 2.1 mA through R1 and M1.
     - medium
     - Tails switched at their sources, s_p pulled to vdd, a matching off PMOS on s_n.
     - idd bench prints idd_off_ua beside idd_ma
     - Fixed. With en low the macro draws 20.2 uA, the bias current itself, at the typical corner.
   * - DR-6
     - Tails switched at their gates recharge the mirror's gate line from ibias alone, 22 to 28 ns at L 1 um.
     - high
     - The mirror stays biased and series switches break the tail currents.
     - startup bench at every corner
     - Fixed. The first full cycle comes 7.82 ns after en at the slow corner, the worst of the three.
   * - DR-7
     - A combinational enable gate cuts a high phase short and opens onto an unsettled converter.
     - medium
     - A latch-based clock gate passes whole cycles, and the core stays enabled until the gate has closed.
     - startup bench prints the narrowest phase around both en edges
     - Fixed. The project row enable_pulse holds it, 48.5% at the fast corner at worst.
   * - DR-8
     - At tck of 50 MHz a tck phase is shorter than a clk_div period, so windows merge.
     - medium
     - tck is 10 MHz at most.
     - testmode_bench case at 10 MHz with the slowest clock
     - Met. The logic bench runs 40 windows at tck 10 MHz with code 31 at the slow corner's parameters, and every count is within one of f·T_tck/4.
   * - DR-9
     - A production window hides a model error of 30 counts, and a divide-by-8 fault still reads within a count at 50 MHz tck.
     - medium
     - The count bench runs code 16 at about 6 MHz tck against round(f_model T_tck/4).
     - count bench at every corner
     - Met. The count bench runs tck at 10 MHz (DR-22), with count_error of 1, 0 and 0 at tt, slow and fast. The planted prescaler that divides by 8 halves every count, and the logic bench reads 500 where 1000 is exact.
   * - DR-10
     - The fastest clk_test is 0.9 to 1.2 GHz, and the toggle path needs about 1 ns at the slow Liberty corner.
     - medium
     - The flow times clk_test at 1.4 ns, count is specified to 700 MHz, and the tester procedure stays near 600 MHz.
     - testmode_flow slack rows, testmode_bench
     - Met. The routed test mode has 0.196 ns of setup slack at the slow corner and 0.213 ns of hold slack at the fast corner with a 5% derate, and no violation (testmode_flow). The tester procedure reads at most 504.8 MHz over the twelve parts of the logic bench.
   * - DR-11
     - A counter that restarts at 0 on the latching cycle reads one low.
     - medium
     - count includes the latching cycle.
     - testmode_bench known-answer case
     - Met. The logic bench's exact clock reads exactly 1000 at tck 100 kHz and 10 at tck 10 MHz in every window.
   * - DR-12
     - The best-code error at three corners can pass while a part between two codes is 2.2% off, because the array's widest step is hidden between the corners.
     - medium
     - The project row trim_step holds half the widest step between adjacent codes visited to 2%.
     - trim bench prints half_step_pct at every corner
     - Superseded by DR-14. The row trim_step now covers all 31 pairs of adjacent codes.
   * - DR-13
     - en falling inside the latch's setup window makes a runt on clk_out, and no bench drives a falling en.
     - medium
     - en passes two flip-flops on the converter output before the clock gate, and en_core stays high until one stage after the gate has closed.
     - startup bench sweeps falling en across 3.2 ns in eight steps
     - Fixed. The project row enable_pulse holds the narrowest phase over the sweep, which DR-16 widened to a period of code 31.
   * - DR-14
     - The trim bench judged the steps between the codes that its search visits. Over every code, half the step from 15 to 16 was 2.04% at tt, 1.79% at slow and 2.34% at fast on the schematic, because the unit of bit 4 exceeded the effective sum of the bits below it by about three units.
     - high
     - The trim bench sweeps all 32 codes on the core with its converter load and fails unless the frequency falls at every code. The units were resized on the extracted core, and the off keepers were shortened, since their channels loaded the source nodes.
     - trim bench at every corner (half_step_pct, half_step_code)
     - Met on the extracted core. Half the widest step is 1.62% (codes 15 to 16) at tt, 1.48% (codes 0 to 1) at slow and 1.68% (codes 15 to 16) at fast. The array stays binary.
   * - DR-15
     - A 50 ns ramp of the supply and the bias with en low gave two clk_out pulses at tt, and clk_out followed vdd for about 20 ns at fast, because the synchroniser's flip-flops came up set.
     - high
     - The stages are cleared by en_late, the OR of en and a slow-falling copy of en, held low until the supply is ready.
     - powerup bench at every corner, with the project row powerup_quiet
     - Fixed. No pulse at any corner.
   * - DR-16
     - The startup bench ended 8 ns after en fell, before the clock could be seen stopped at the slow corner.
     - medium
     - The measure requires clk_out low for two periods after its last pulse with en_core low, and fails otherwise. Each run lasts 20 ns past the fall, and the fall is swept over 3.85 ns in eight steps, a period of code 31 at the slow corner.
     - startup bench, and the unit test of a clock that never stops
     - Fixed. The clock is seen stopped in every run at the three corners. At the slow corner the last clk_out pulse ends at most 7.96 ns after en falls and en_core falls by 10.4 ns.
   * - DR-17
     - tempco and psens ran at code 13 only, while the corners trim to codes 3 to 28.
     - medium
     - Both benches run codes 0 and 31 and print the worse.
     - tempco and psens benches at every corner
     - Met. The worst drift is 4.02% at the slow corner and the worst supply sensitivity 2.29%/V at tt, both at code 0, each taken from the end of its run (DR-34).
   * - DR-18
     - Ten samples at the slow corner reached 46.5%, 1.5 points from the limit.
     - medium
     - The converter's first stage was lengthened and doubled, the kit's clock buffer was replaced by standard-threshold inverters, and the sink was set to centre the corners.
     - duty bench, ten samples at each corner
     - Fixed. With the converter and gate of DR-25 and both analog blocks drawn, the samples give 49.9 to 51.2% at tt, 50.3 to 51.7% at slow and 49.1 to 50.4% at fast, at least 3.3 points from either limit. The project row duty_margin holds them to 47 to 53%.
   * - DR-19
     - A low-pass ahead of an inverter has the wrong polarity at power-up, and one in series with en delays the start past 20 ns.
     - medium
     - en_late is the OR of en and a capacitor charged from en and discharged through a res_high_po, so it starts low and rises with en.
     - powerup and startup benches
     - Fixed. en_late falls 21.0 ns after en at the fast corner, against three slow periods of 12.6 ns, and the start takes at most 7.82 ns.
   * - DR-20
     - An off bit's plates peaked at 1.94 V at tt and 2.09 V at fast, across the oxide of the off switch.
     - medium
     - Each off keeper returns its plate to the bit's own source node.
     - trim bench prints plate_max_v over every code at every corner
     - Fixed. The highest plate voltage is 1.835 V at tt, 1.651 V at slow and 2.014 V at fast, within 35 mV of vdd. DR-23 holds both rails over every code with the row plate_excess.
   * - DR-21
     - The plan's example circuit faults fail no row.
     - medium
     - Faults are committed only after a run shows their row failing.
     - the [[fault]] entries of signoff/pearc_osc.toml, signoff/pearc_dtse.toml and signoff/pearc.toml
     - Fixed for the core and the converter. A fixed capacitor drawn 7.42 um instead of 6.42 um in both views fails array_coverage (-15.0% at the slow corner at 125 C and 1.98 V), and a missing via on the switch of bit 2 fails LVS. The pull-up slip of the plan was not tried. Loads drawn 0.69 um wide in both views (the kit's generator has no 1.0 um width) pass LVS, raise R0 of the model from 1406 to 2833 Ohm at tt (a trial run of the model bench's resistor deck), and miss trim_accuracy by 32.2% at tt, 49.0% at slow and 12.7% at fast (the fault's run in the sign-off run), with every code below 400 MHz. The trim bench repeats a run that holds too few cycles at a longer time, so that it measures such a part. Loads drawn 2.85 um wide were tried first and were not caught, because the converter does not follow the core above about 1 GHz and the trim bench could not measure the part. A prescaler that divides by 8 fails the logic bench. Both are entries of signoff/pearc.toml. In the drawn converter, one finger of the side-a PMOS mirror with its drain strapped to the turn node fails LVS (signoff/pearc_dtse.toml).
   * - DR-22
     - At tck 6 MHz a model 3% off can leave the count 2 away.
     - medium
     - The count bench runs tck at 10 MHz.
     - count bench at every corner
     - Met. count_error is 1, 0 and 0 at tt, slow and fast (10, 7 and 12 counts latched). The model is within 0.6% of the transistors at every checked code (DR-24), well under the half count that 3% would cost at about 12 counts.
   * - DR-23
     - When en_core rises, the source nodes fall by about 1 V and pull the plates of an on bit below vss through its units. With code 31 on the extracted core the plates of bit 4 reached -0.61 V at fast, -0.59 V at tt and -0.52 V at slow, where the junctions clamp them, so the on switch's oxide saw vdd plus 0.6 V.
     - medium
     - The on keepers return to a node rest instead of vss. While en_core is low, rest is tied to s_n by the PMOS that used to balance the pull-up on s_p, so the on plates wait just below s_n and land above vss when the sources fall. While en_core is high, an NMOS holds rest at vss. Taking rest from vdd instead lifted the floating s_n above vdd after disable (see Design failures).
     - trim bench, plate_excess_v over all 32 codes from before en_core rises to after it falls, with the project row plate_excess at most 0.1 V
     - Fixed. plate_excess_v is 0.066 V at tt (code 20), 0.083 V at slow (code 26) and 0.046 V at fast (code 26). What is left is the running ripple of the on plates, the sources' common mode at twice the clock coupled through the units of bits 3 and 4. Stronger keepers for those bits were tried and cut the ripple, but raised code 31 by 1.45 to 3.6% against its 2.1% of spare coverage, so they were not taken. Through a 50 ns supply ramp with en high the lowest plate was -58, -67 and -33 mV at tt, slow and fast (trial runs of the powerup bench at code 13, outside CI). The start-up and enable_pulse rows still hold.
   * - DR-24
     - The model's period was a straight line in C through codes 0 and 31 and ran 5.6% fast at code 16 at the fast corner, because the core's period is concave in C.
     - high
     - The swing is a share of 4IR that falls with the capacitance, and each bit's capacitance comes from the period that it adds alone in a core transient. The plan's form with a fixed V_L did not fit the core, so V_L scales with the current (see DR-26 and Design failures).
     - model bench at codes 3, 7, 12, 15, 23, 24 and 27, none of them in the fit, and at code 16 with ibias 10% either side
     - Met. freq_error_pct is 0.52% at tt, 0.37% at slow and 0.60% at fast, each at code 15, the carry into bit 4, where bits 0 to 3 together do not add exactly the periods of their single-bit codes. t_d, κ and V_L are physical at every corner (datasheet, Real-number model).
   * - DR-25
     - The converter's switching point moves with temperature, and the locked corners pair slow with cold and fast with hot. At the code that trims each crossing, ten samples gave 53.2 to 55.7% fast and cold, one above 55%, and 45.6 to 47.8% slow and hot.
     - high
     - The converter and chain are centred so that both crossings keep 2 points to either limit, with a project row on the crossings.
     - duty cycle at the crossings, ten samples, at the trimming code
     - Fixed. The converter now has a PMOS diode on each drain of its pair, and its output is pulled up by a mirror of one side and down by a mirror of the other, so it switches at the crossing of the drains at every process and temperature, and the clock gate's AND is of standard-threshold devices (Design failures, Duty cycle moving with process and temperature). With both analog blocks drawn, ten samples give 48.9 to 50.2% slow and hot at code 1 and 50.1 to 51.4% fast and cold at code 29, the codes that trim those crossings (395.6 and 398.9 MHz without mismatch). The project rows duty_slow_hot and duty_fast_cold hold them to 47 to 53%, and duty_slow_hot_code and duty_fast_cold_code hold those codes within 2% of 400 MHz. The converter's own row converter_duty (signoff/pearc_dtse.toml) gives 49.4 to 52.8% over ten samples at both ends of temperature at every corner, and its bench at the crossings and with the passives at each extreme against typical transistors gave 50.4 to 52.2% (one run without mismatch outside CI, from a configuration that is not kept).
   * - DR-26
     - At one tail current the periods give only C·ΔV_C, and V_L trades against t_d, so the model's response to ibias would be arbitrary.
     - high
     - The fit runs codes 0, 8 and 31 at ibias 10% above nominal, and the model bench checks code 16 at ibias 10% below and above nominal and prints its fitted sensitivity beside the measured one.
     - model bench and bias bench at every corner
     - Met for the response to ibias. The core's period has almost no part that follows 1/I, so the second current fixes only the exponent of the swing in I (1.065, 1.055 and 1.046 at tt, slow and fast), and the scale of C and the split of the loss against t_d come from code 0's own waveform (its swing and its slope at mid-swing). At code 16 with ibias 10% either side the model is within 0.15% of the whole circuit at every corner.
   * - DR-27
     - The plan said that the frequency follows the tail current, while its own equation gives about -0.9% for +1% of I.
     - medium
     - The bias bench prints the signed sensitivity, and the datasheet states it.
     - bias bench at every corner, with the stretch row bias_sensitivity
     - Closed by measurement, against the plan's figure. bias_sens is -0.063, -0.051 and -0.045 %/% at tt, slow and fast, not -0.9 %/%, because the swing grows with I and the period hardly moves (see Design failures). The model gives -0.058, -0.051 and -0.039 %/%. The ratio DAC in the tails, which could not sweep this core by ±4%, was never built, and the spread-spectrum mode acts on the drain loads instead (Design failures, Ratio DAC in the tails).
   * - DR-28
     - pearc_ssc stops with en, so a restart could run at the last code, and power-up or a rise of ssc_en during a return could jump.
     - medium
     - An asynchronous clear to 16 while en_core is low and at power-up, and a rise of ssc_en during a return continues from the present code.
     - ssc_bench cases for each sequence
     - Fixed in pearc_ssc. The self-checking bench (ssc_bench, Icarus) runs power-up, the whole triangle, the hold at 16, both mode changes, ssc_en falling while the clear is asserted, ssc_en rising during a return and a clear in the middle of a triangle, each with a free clock and with a tap gated as the buffer will gate it, at 8 and at 1 divided cycles a step, with no failure. Whether the macro drives the clear from en_core and power-up is not built yet, since the sequencer is not joined to the clock.
   * - DR-29
     - An ssc bench that fails unless the frequency rises at every code would crash on the planted DAC fault, which signoff does not count as a catch.
     - medium
     - Every figure is printed, and a step backwards is a negative step_min_ratio that a row fails.
     - the [[fault]] entry of the DAC
     - Fixed. The ssc bench prints every figure from whatever frequencies it measured, and a run that does not oscillate leaves out only the figures that need it. The planted fault that draws leg 4 at twice the unit length gives step_15_16_ratio -8.4 at tt and fails ssc_step_min (CI).
   * - DR-30
     - The added sweeps, the DAC fault, the larger model bench, a second flow and the drawn converter put a CI run at about 38 minutes.
     - medium
     - The ssc row runs ten DAC codes, the full sweep is a make target, and each bench's minutes are recorded.
     - CI time of each change
     - Open. The ssc row runs ten DAC codes at trim code 16 and the ends at trim codes 0 and 31, and `make ssc-sweep` runs every code, but a whole CI run now takes about 50 minutes on eight cores (the CI run of commit 65b760b), over the 30-minute aim. The model bench, which fits temperature and the DAC and checks the whole circuit at the other temperatures, ran 13.7 minutes at its longest corner, psens and tempco with their 80 ns runs 11.3 and 8.7, and the count bench, which repeats the model's fit, 8.1, beside the rest of the sign-off.
   * - DR-31
     - The model follows temperature through R alone, and with the fast corner's set at -40 C it runs 6.4% fast at code 0 and 4.3% at code 31 against the tempco bench's whole circuit.
     - high
     - λ, t_d and whatever else moves are fitted at both ends of the temperature range as linear coefficients, and the model is compared at 27 C at codes 0 and 31.
     - model bench at every corner, inside model_agreement
     - Fixed. The laws are fitted at -40, 27 and 125 C from core runs of codes 0, 16 and 31 at the two temperatures other than the corner's own, as quadratics about 27 C on λ, t_d, the mirror ratio and the period's three terms in the bits (DR-35). A straight line between the ends, as first planned, left the fast set 10.0% slow at code 0 at 27 C (model bench). The model bench compares the whole circuit at codes 0 and 31 at 27 C, within 0.07% at every corner, and at codes 3, 12, 20 and 28 at the other fit temperatures and codes 3 and 20 at 75 C, within 0.31%.
   * - DR-32
     - A load split at a tap gains a second contact end, which moves ±43% between the res corners while the body moves ±8%, so code 16 of a load shunt DAC would not equal today's load.
     - high
     - R_a and R_b keep today's ratio of end to body, and code 16 keeps codes 0 and 31 within 0.2% below and 1.1% above today's.
     - array_coverage of signoff/pearc_osc.toml at DAC code 16
     - Met on the extracted core. Each part of the split load is two strips of the old load's width in parallel, and code 16 gives codes 0 and 31 within +0.9% and -0.2% of the old core at every corner (trial decks of the extracted core). array_coverage keeps 1.57% to spare at worst, at code 0 at the slow corner at 125 C and 1.98 V, and 2.02% at code 31 at the fast corner at -40 C and 1.62 V, with the narrower pair of DR-34.
   * - DR-33
     - A model that moves only the 8RC term with the DAC gives about +7% where the core gives +7.5 to +8.3% for 8% more load conductance.
     - medium
     - The delay's share that scales with R is a fitted parameter, and a project row holds the model's sweep within 0.5 point of the core's.
     - model bench, row on sweep_error_pt
     - Fixed. The model takes R_a, R_b and each leg with its switch from DC runs of the extracted network at the corner, and the exponents by which the loss and the delay follow R from core runs at DAC codes 1 and 31 at trim codes 0 and 31. The share of the delay that scales with R, as planned, failed the fit at the slow corner (1.29), so the delay follows R by a fitted exponent instead. The project row model_sweep holds the model's sweep within 0.5 point of the core's, 0.12, 0.10 and 0.01 point at tt, slow and fast, and the model is within 0.16% of the whole circuit at DAC codes 1 and 31 at trim code 16.
   * - DR-34
     - Fast, 125 C, 1.62 V, 18 uA: codes 0 and 1 died away, clk_out stopping 36 ns after en, unseen by early-cycle benches.
     - high
     - Pair narrowed to 60 um.
     - settle rows; tempco, psens at run ends
     - Fixed, 104% clk_out swing.
   * - DR-35
     - The fast model set ran up to 12.6% slow at middle codes at -40 and 27 C, its temperature law fitted from codes 0 and 31.
     - high
     - Laws on the period's terms, code 16 fitted.
     - model_temperature row
     - Fixed, 0.31% worst.
   * - DR-36
     - Documents understated the clk_test load, called the jitter estimate complete, and gave unsettled frequencies as settled.
     - low
     - Five flip-flops stated, jitter a lower bound, early-cycle window stated.
     - reading of the datasheet and README
     - Fixed.
