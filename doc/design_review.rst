Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the locked limits and the plan, and who worked concrete cases through it by hand. Findings DR-1 to DR-11 came from that review. DR-12 and DR-13 came from a second reading of the plan and the specification. DR-14 to DR-22 came from runs of the schematic and a review of the revised plan, and DR-23 from the runs that closed DR-20. Status is that of the last `signoff run` of signoff/pearc.toml and signoff/pearc_osc.toml at the corners of the locked limits files, with pearc_osc extracted from its layout and the other blocks as schematics, unless the entry says otherwise.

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
     - Met on the extracted core. The corners use codes 3 (slow), 12 (tt) and 26 (fast). The project row array_coverage of signoff/pearc_osc.toml holds at least 1% to spare at codes 0 and 31 over both ends of temperature and supply at every corner, 1.27% at code 0 at the slow corner at 125 C and 1.98 V at worst, and the passives against typical transistors leave 9.0% at code 0 with the passives high and 5.1% at code 31 with them low (one run outside CI).
   * - DR-2
     - T = 8RC + 2t_d with block parameters gives 263 MHz where the transistors give 400 MHz.
     - high
     - The model uses T = 2C(4IR - V_L)/I + 2t_d with V_L and t_d from core transients, and checks codes 8, 16 and 24 outside the fit.
     - model bench at every corner
     - Open. model/pearc_model.sv computes this period and the model bench takes its parameters from the load resistor, an .ac run of the array, the tail and the transients at codes 0 and 31. It misses at code 16 by 3.61% at tt and 5.61% at fast, and meets at slow with 2.52%, because the core's period is concave in C. The row model_agreement is pending after the three extractions recorded in Design failures.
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
     - Fixed. The pin sits at 0.787 V at the typical corner.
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
     - Fixed. The first full cycle comes 7.88 ns after en at the slow corner, the worst of the three.
   * - DR-7
     - A combinational enable gate cuts a high phase short and opens onto an unsettled converter.
     - medium
     - A latch-based clock gate passes whole cycles, and the core stays enabled until the gate has closed.
     - startup bench prints the narrowest phase around both en edges
     - Fixed. The project row enable_pulse holds it, 47.4% at the fast corner at worst.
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
     - Met. The count bench runs tck at 10 MHz (DR-22), with count_error of 1, 1 and 0 at tt, slow and fast. The planted prescaler that divides by 8 halves every count, and the logic bench reads 500 where 1000 is exact.
   * - DR-10
     - The fastest clk_test is 0.9 to 1.2 GHz, and the toggle path needs about 1 ns at the slow Liberty corner.
     - medium
     - The flow times clk_test at 1.4 ns, count is specified to 700 MHz, and the tester procedure stays near 600 MHz.
     - testmode_flow slack rows, testmode_bench
     - Met. The routed test mode has 0.196 ns of setup slack at the slow corner and 0.213 ns of hold slack at the fast corner with a 5% derate, and no violation (testmode_flow). The tester procedure reads at most 540.7 MHz over the twelve parts of the logic bench.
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
     - Met on the extracted core. Half the widest step is 1.77% (codes 0 to 1) at tt, 1.62% (codes 0 to 1) at slow and 1.89% (codes 15 to 16) at fast. The array stays binary.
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
     - Fixed. The clock is seen stopped in every run at the three corners. At the slow corner the last clk_out pulse ends at most 7.95 ns after en falls and en_core falls by 10.4 ns.
   * - DR-17
     - tempco and psens ran at code 13 only, while the corners trim to codes 3 to 28.
     - medium
     - Both benches run codes 0 and 31 and print the worse.
     - tempco and psens benches at every corner
     - Met. The worst drift is 4.59% at the slow corner and the worst supply sensitivity 4.38%/V at tt, both at code 0.
   * - DR-18
     - Ten samples at the slow corner reached 46.5%, 1.5 points from the limit.
     - medium
     - The converter's first stage was lengthened and doubled, the kit's clock buffer was replaced by standard-threshold inverters, and the sink was set to centre the corners.
     - duty bench, ten samples at each corner
     - Fixed. The samples give 47.8 to 49.8% at tt, 48.9 to 51.6% at slow and 50.5 to 52.2% at fast, at least 2.5 points from either limit.
   * - DR-19
     - A low-pass ahead of an inverter has the wrong polarity at power-up, and one in series with en delays the start past 20 ns.
     - medium
     - en_late is the OR of en and a capacitor charged from en and discharged through a res_high_po, so it starts low and rises with en.
     - powerup and startup benches
     - Fixed. en_late falls 21.0 ns after en at the fast corner, against three slow periods of 12.6 ns, and the start takes at most 7.88 ns.
   * - DR-20
     - An off bit's plates peaked at 1.94 V at tt and 2.09 V at fast, across the oxide of the off switch.
     - medium
     - Each off keeper returns its plate to the bit's own source node.
     - trim bench prints plate_max_v over every code at every corner
     - Fixed. The highest plate voltage is 1.825 V at tt, 1.644 V at slow and 2.004 V at fast, within 30 mV of vdd and only at the en_core edge.
   * - DR-21
     - The plan's example circuit faults fail no row.
     - medium
     - Faults are committed only after a run shows their row failing.
     - the [[fault]] entries of signoff/pearc_osc.toml
     - Fixed for the core. A fixed capacitor drawn 6.92 um instead of 5.92 um in both views fails array_coverage (-15.6% at the slow corner at 125 C and 1.98 V), and a missing via on the switch of bit 2 fails LVS. The pull-up slip of the plan was not tried. Loads drawn 0.69 um wide in both views (the kit's generator has no 1.0 um width) pass LVS, raise R0 of the model from 1406 to 2833 Ohm at tt (a trial run of the model bench's resistor deck), and miss trim_accuracy by 49.1% at slow and 5.56% at fast (trim bench on a patched copy), with every code below 400 MHz. The trim bench repeats a run that holds too few cycles at a longer time, so that it measures such a part. Loads drawn 2.85 um wide were tried first and were not caught, because the converter does not follow the core above about 1 GHz and the trim bench could not measure the part. A prescaler that divides by 8 fails the logic bench. Both are entries of signoff/pearc.toml.
   * - DR-22
     - At tck 6 MHz a model 3% off can leave the count 2 away.
     - medium
     - The count bench runs tck at 10 MHz.
     - count bench at every corner
     - Met. count_error is 1, 1 and 0 at tt, slow and fast. The model runs fast at code 16 by up to 5.4% at the fast corner, so the margin rests on the rounding there (11.70 counts on the transistors against a prediction of 12.34).
   * - DR-23
     - When en_core rises, the source nodes fall by about 0.8 V and pull the plates of an on bit to about -0.5 V, where the junctions clamp them. For a moment the on switch and keepers then see 2.3 to 2.5 V from gate to channel.
     - medium
     - None yet. The stress lasts a few hundred picoseconds at each enable.
     - trial decks of the core on the schematic, not kept
     - Open. No bench prints it, and signoff does not check voltages across devices.
