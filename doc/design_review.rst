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
     - Met at the three corners, which use codes 3 to 28. The core alone also covers the crossings, with 1.0 to 1.6% to spare at the ends of the array.
   * - DR-2
     - T = 8RC + 2t_d with block parameters gives 263 MHz where the transistors give 400 MHz.
     - high
     - The model uses T = 2C(4IR - V_L)/I + 2t_d with V_L and t_d from core transients, and checks codes 8, 16 and 24 outside the fit.
     - model bench at every corner
     - Open. The model is not built yet.
   * - DR-3
     - V_L makes f rise with temperature, and short tails move I by 12 to 25%/V.
     - medium
     - Budgets redone from the capacitor swing. Tails and diode at L 1 um.
     - tempco and psens benches at every corner
     - Met.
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
     - Fixed. The first full cycle comes 7.80 ns after en at the slow corner, the worst of the three.
   * - DR-7
     - A combinational enable gate cuts a high phase short and opens onto an unsettled converter.
     - medium
     - A latch-based clock gate passes whole cycles, and the core stays enabled until the gate has closed.
     - startup bench prints the narrowest phase around both en edges
     - Fixed. The project row enable_pulse holds it.
   * - DR-8
     - At tck of 50 MHz a tck phase is shorter than a clk_div period, so windows merge.
     - medium
     - tck is 10 MHz at most.
     - testmode_bench case at 10 MHz with the slowest clock
     - Open. The test mode is not built yet.
   * - DR-9
     - A production window hides a model error of 30 counts, and a divide-by-8 fault still reads within a count at 50 MHz tck.
     - medium
     - The count bench runs code 16 at about 6 MHz tck against round(f_model T_tck/4).
     - count bench at every corner
     - Open. The test mode is not built yet.
   * - DR-10
     - The fastest clk_test is 0.9 to 1.2 GHz, and the toggle path needs about 1 ns at the slow Liberty corner.
     - medium
     - The flow times clk_test at 1.4 ns, count is specified to 700 MHz, and the tester procedure stays near 600 MHz.
     - testmode_flow slack rows, testmode_bench
     - Open. The test mode is not built yet.
   * - DR-11
     - A counter that restarts at 0 on the latching cycle reads one low.
     - medium
     - count includes the latching cycle.
     - testmode_bench known-answer case
     - Open. The test mode is not built yet.
   * - DR-12
     - The best-code error at three corners can pass while a part between two codes is 2.2% off, because the array's widest step is hidden between the corners.
     - medium
     - The project row trim_step holds half the widest step between adjacent codes visited to 2%.
     - trim bench prints half_step_pct at every corner
     - Met at the three corners, at most 1.31% at the slow corner, once the small units were sized against the load of their keepers.
   * - DR-13
     - en falling inside the latch's setup window makes a runt on clk_out, and no bench drives a falling en.
     - medium
     - en passes two flip-flops on the converter output before the clock gate, and en_core stays high until one stage after the gate has closed.
     - startup bench sweeps falling en across 3.2 ns in eight steps
     - Fixed. The project row enable_pulse holds the narrowest phase over the sweep.
