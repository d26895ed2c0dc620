pearc datasheet
===============

pearc is a 400 MHz clock macro for the switched-capacitor converter of a SKY130 power-management chip, with no inductor. A cross-coupled RC relaxation oscillator sets the period from two res_high_po drain loads and a cap_mim_m3_1 timing capacitor, and a 5-bit binary array of MIM capacitors trims it. A differential-to-single-ended converter and an inverter chain turn the drain swing into a rail-to-rail clock, which starts and stops on whole cycles. A test mode divides the clock by 4 and counts it over one period of the tester clock, so that a production tester can find the trim code from latched counts. The macro runs from one supply of 1.62 to 1.98 V over -40 to 125 C, and the chip supplies its bias current.

Every figure below names the run that made it and the view that it comes from. Figures marked extracted come from the sign-off run of signoff/pearc.toml, in which the oscillator core is simulated from its drawn and extracted layout (capacitance only) and the converter and buffer from their schematics with junction areas and wire loads. Figures marked model come from the real-number model.

Block diagram
-------------

.. code-block:: text

   ibias ─────►┌──────── pearc_osc (drawn) ────────┐ drn_p  ┌────────────┐ cmp  ┌──────────────┐ clk_out
   trim[4:0] ─►│ mirror 1:10, switched tails       │ ─────► │ pearc_dtse │ ───► │ pearc_buffer │ ───────► 100 fF
               │ pair, res_high_po loads           │ drn_n  │ converter  │      │ synchroniser │ clk_test
               │ timing C, 5-bit trim array        │ ─────► │            │      │ clock gate   │ ────┐
               └───────────────▲───────────────────┘        └─────▲──────┘      └──┬─────▲─────┘     │
                               └──────────── en_core ─────────────┴────────────────┘     │ en, test_en
                                                                                         │
   test_en, tck, rst_n ──────────────────────────────────────────► pearc_testmode ◄──────┘
                                                                   ÷4, counter, latch ──► count[15:0], count_valid

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - one supply for the analog blocks and the logic, 1.62 to 1.98 V
   * - ibias
     - input
     - bias current of 20 uA ±10%, sourced by the chip into an NMOS diode
   * - en
     - input
     - clock enable, active high
   * - trim[4:0]
     - input
     - static binary trim code; a higher code lowers the frequency
   * - clk_out
     - output
     - rail-to-rail clock for the converter, 100 fF
   * - test_en
     - input
     - static; passes the clock to the test mode, and clears the test mode while low
   * - tck
     - input
     - tester clock, one period is one counting window, 10 MHz at most
   * - rst_n
     - input
     - asynchronous reset of the test mode, active low
   * - count[15:0]
     - output
     - clk_out cycles divided by 4 in the last whole tck period, saturating at 65535
   * - count_valid
     - output
     - high once a whole window has been latched since reset or since test_en rose

In the macro's netlist (spice/pearc.spice) the trim bits are the pins trim4 to trim0, and clk_test is the clock that the test mode receives. pearc_testmode is synthesised with the chip's logic from rtl/pearc_testmode.sv.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - temperature
     - -40
     - 27
     - 125
     - C
   * - bias current into ibias
     - 18
     - 20
     - 22
     - uA
   * - load on clk_out
     -
     - 100
     -
     - fF
   * - tck
     -
     - 0.1
     - 10
     - MHz

The sign-off corners combine these as tt (typical transistors and passives, 1.8 V, 27 C, 20 uA), slow (ss, passives high, 1.62 V, -40 C, 22 uA) and fast (ff, passives low, 1.98 V, 125 C, 18 uA). Minimum and maximum below are the least and greatest of the three corners, and typical is the tt corner.

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Minimum
     - Typical
     - Maximum
     - Unit
     - Run and view
   * - frequency at code 0
     - core with its converter load
     - 439.2
     - 541.8
     - 738.8
     - MHz
     - trim bench, extracted
   * - frequency at code 31
     - core with its converter load
     - 240.0
     - 296.6
     - 377.9
     - MHz
     - trim bench, extracted
   * - best trim code
     -
     - 3
     - 12
     - 26
     -
     - trim bench, extracted
   * - error from 400 MHz at the best code
     - limit 2%
     - 0.19
     - 0.36
     - 0.36
     - %
     - trim bench, extracted
   * - half the widest step between adjacent codes
     - all 31 pairs, limit 2%
     - 1.62
     - 1.77
     - 1.89
     - %
     - trim bench, extracted
   * - drift from the 27 C value over -40 to 125 C
     - codes 0 and 31, the worse, limit 12%
     - 1.99
     - 3.45
     - 4.59
     - %
     - tempco bench, extracted
   * - supply sensitivity over 1.62 to 1.98 V
     - codes 0 and 31, the worse, limit 15%/V
     - 2.80
     - 4.38
     - 4.38
     - %/V
     - psens bench, extracted
   * - duty cycle
     - 10 mismatch samples, limit 45 to 55%
     - 47.8
     -
     - 52.2
     - %
     - duty bench, extracted
   * - clk_out swing
     - share of vdd, limit at least 90%
     - 103.3
     - 104.4
     - 106.4
     - %
     - clock bench, extracted
   * - start-up, en rising to the first full-swing cycle
     - limit 20 ns
     - 4.58
     - 6.14
     - 7.88
     - ns
     - startup bench, extracted
   * - narrowest clk_out phase around the en edges
     - share of the period, at least 45%
     - 47.4
     - 48.1
     - 49.4
     - %
     - startup bench, extracted
   * - supply current, test mode off
     - code 12, limit 3 mA
     -
     - 0.97
     -
     - mA
     - idd bench, extracted, tt only
   * - supply current with en low
     -
     -
     - 20.2
     -
     - uA
     - idd bench, extracted, tt only
   * - ibias pin voltage
     -
     - 0.731
     - 0.787
     - 0.836
     - V
     - clock bench, extracted
   * - period jitter, rms
     - estimate from .noise, stretch limit 2 ps
     - 0.31
     - 0.41
     - 0.71
     - ps
     - jitter bench, extracted
   * - model frequency against the transistors
     - codes 0, 8, 16, 24 and 31, limit 3%
     - 2.52
     - 3.61
     - 5.61
     - %
     - model bench, model against extracted
   * - latched count against the model's prediction
     - code 16, tck 10 MHz, limit 1 count
     - 0
     - 1
     - 1
     - counts
     - count bench, extracted with the logic in Icarus

The model's agreement misses its 3% limit at the tt and fast corners, and the row is open (see Real-number model below). The jitter is an estimate from the differential drain noise at the operating point, because ngspice has no periodic noise analysis.

.. figure:: frequency_code.png

   Frequency against trim code at the three corners (trim bench, extracted). The line marks 400 MHz.

.. figure:: frequency_temperature.png

   Frequency against temperature at codes 0 and 31 (tempco bench, extracted). Each corner keeps its own process, supply and bias.

.. figure:: frequency_supply.png

   Frequency against supply at codes 0 and 31 (psens bench, extracted). Each corner keeps its own process, temperature and bias.

Enable and power-up
-------------------

en switches the core's tails on at once, and clk_out starts after two converter cycles, so the first full-swing cycle comes 4.6 to 7.9 ns after en rises. When en falls, clk_out finishes its cycle, stops low after two converter cycles, and the core stops one cycle later. No clk_out phase around either edge of en is shorter than 47% of the period. With en low the macro draws only the bias current and leakage.

The synchroniser's stages come up cleared and stay cleared while en is low, so a supply ramp of 50 ns with en low leaves clk_out quiet at every corner (powerup bench, extracted). With en high through a ramp of 50 ns, a supply-ready node holds the core off until the supply has reached 85% of its final value or more, and the first full-swing cycle comes 8.0 to 12.8 ns after the supply reaches 90% (powerup bench, extracted). For a supply ramp slower than 50 ns, en must be raised after the supply and ibias have settled, because the ready node then releases the core early and it can start from its balanced point.

.. figure:: startup.png

   en, en_core and clk_out around a start and a stop at the tt corner (startup bench, extracted).

Trim and test mode
------------------

The trim code adds capacitance to the timing node in binary units, so the frequency falls with every step of the code (figure above). The array covers 400 MHz at every corner with at least 1% to spare at both ends of temperature and supply (row array_coverage of signoff/pearc_osc.toml). A part is trimmed once, by the procedure in the document Tester procedure, which reads count with tck at 100 kHz and takes the code whose count is nearest to 1000.

With test_en high, clk_test receives the gated clock, and pearc_testmode divides it by 4 with a twisted ring of two flip-flops. tck is synchronised into the divided domain by two flip-flops, and each rising edge found there latches the number of divided cycles since the previous edge, the latching cycle included, so count is within one of f·T_tck/4. count changes a few divided cycles after a rising edge of tck and then holds for the rest of that period. The test mode must follow clk_test up to 700 MHz, and the tester procedure never visits a faster code.

.. list-table::
   :header-rows: 1

   * - Output
     - Reset value
     - Meaning
   * - count[15:0]
     - 0
     - divided cycles in the last whole tck period, 65535 when saturated
   * - count_valid
     - 0
     - a whole window has been latched since rst_n or test_en rose

Integration
-----------

The bias source must deliver 18 to 22 uA into the ibias pin, which sits at 0.73 to 0.84 V. The benches model the source as a current source from vdd with 5 MOhm and 50 fF beside it. A sink on ibias turns every tail off and leaves clk_out stuck.

clk_out is sized for 100 fF of load, with the wiring to the converter included. A larger load slows the edges and moves the duty cycle, and it has not been run. clk_test drives the prescaler's first flip-flop only and must be routed as a clock. Every input is driven through 1 kOhm with 50 ps edges in the benches.

vdd feeds the analog blocks and the logic alike. The supply current is about 1 mA at the tt corner, mostly the core's two 200 uA tails and the converter. test_en is held low in normal use. It gates clk_test without a synchroniser, so an edge of test_en can cut a clk_test pulse short. The test mode is cleared while test_en is low and leaves its clear through a two-stage synchroniser on clk_test, so such a pulse costs no more than the first window.

The logic is timed with clk_test at 1.4 ns at the slow and fast standard-cell corners with a 5% derate, and the divided clock is generated at the kit clock buffer divider_tap after the ring, which rtl/pearc_testmode.sv instantiates when SYNTHESIS is defined. benches/flow/constraint.sdc holds these constraints. Routed alone by the stock OpenROAD flow, the block has 0.196 ns of setup slack at the slow corner, 0.213 ns of hold slack at the fast corner and no violation (testmode_flow).

Layout
------

The oscillator core is drawn in Magic from the kit's device generators and measures 60.19 by 89.85 um. The trim array is mirrored about the pair's axis, the pair is a common-centroid row with dummies, and the tails and the diode share one interdigitated row. It passes the kit's DRC in Magic and KLayout and matches its schematic in LVS (signoff/pearc_osc.toml). The converter, the buffer and the test mode are not drawn.

.. figure:: pearc_osc_layout.png

   The drawn oscillator core.

Real-number model
-----------------

model/pearc_model.sv has the pins of the macro with the test mode, with vdd, vss and ibias as real inputs, and instantiates rtl/pearc_testmode.sv. It computes each half period from the code and the bias as

   T = 2·C(code)·(4·I·R(T) - V_L(T))/I + 2·t_d

with R(T) = R0·(1 + α(T - 27) + β(T - 27)²), V_L proportional to absolute temperature, C(code) the fixed capacitance plus the capacitance of each bit that is on, and I the bias current times the mirror ratio. en and test_en act as the transistors do: the clock starts after the synchroniser's two cycles and stops on whole cycles. The model runs while vdd - vss is at least 1.5 V and ibias at least 10 uA.

Its defaults are the parameters of the tt corner. Each parameter can be replaced at run time, so one compiled model serves every corner, and model/tt.args, model/slow.args and model/fast.args hold the sets that the model bench took at the three corners (for vvp, one plusarg a line).

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Parameter
     - tt
     - slow
     - fast
   * - +pearc_r0
     - load resistance at 27 C (Ohm)
     - 1406.4
     - 1586.0
     - 1213.0
   * - +pearc_alpha, +pearc_beta
     - temperature coefficients (1/K, 1/K²)
     - 4.28e-4, 1.03e-6
     - 4.28e-4, 1.03e-6
     - 4.26e-4, 1.03e-6
   * - +pearc_c_fixed
     - fixed capacitance (fF)
     - 311.6
     - 338.5
     - 290.2
   * - +pearc_c_bit0 to +pearc_c_bit4
     - bit capacitances (fF)
     - 11.1, 18.3, 34.1, 66.8, 135.4
     - 13.6, 21.8, 39.6, 76.3, 152.8
     - 8.6, 15.0, 28.7, 57.4, 118.0
   * - +pearc_mirror
     - tail current per bias current
     - 10.14
     - 9.84
     - 10.40
   * - +pearc_v_l
     - limit voltage at 27 C (V)
     - 0.559
     - 0.864
     - 0.318
   * - +pearc_t_d
     - switching delay (ps)
     - 28.3
     - 92.2
     - -150.4
   * - +pearc_temperature
     - temperature (C)
     - 27
     - -40
     - 125

The model is exact at codes 0 and 31, where V_L and t_d are fitted, and runs fast in between, by up to 3.61% at the tt corner and 5.61% at the fast corner, because the core's period is concave in the capacitance while the model's is a straight line (model bench). The negative t_d at the fast corner is a fitted value, not a delay. The model does not follow the supply, the duty cycle or the jitter.
