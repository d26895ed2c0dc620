pearc datasheet
===============

pearc is a 400 MHz clock macro for the switched-capacitor converter of a SKY130 power-management chip, with no inductor. A cross-coupled RC relaxation oscillator sets the period from two res_high_po drain loads and a cap_mim_m3_1 timing capacitor, and a 5-bit binary array of MIM capacitors trims it. A differential-to-single-ended converter, which switches at the crossing of the drains, and an inverter chain turn the drain swing into a rail-to-rail clock, which starts and stops on whole cycles. A test mode divides the clock by 4 and counts it over one period of the tester clock, so that a production tester can find the trim code from latched counts. The macro runs from one supply of 1.62 to 1.98 V over -40 to 125 C, and the chip supplies its bias current.

Every figure below names the run that made it and the view that it comes from. Figures marked extracted come from the sign-off run of signoff/pearc.toml, in which the oscillator core and the converter are simulated from their drawn and extracted layouts (capacitance only) and the buffer from its schematic with junction areas and wire loads. Figures marked model come from the real-number model.

Block diagram
-------------

.. code-block:: text

   ibias ─────►┌──────── pearc_osc (drawn) ────────┐ drn_p  ┌────────────┐ cmp  ┌──────────────┐ clk_out
   trim[4:0] ─►│ mirror 1:10, switched tails       │ ─────► │ pearc_dtse │ ───► │ pearc_buffer │ ───────► 100 fF
               │ pair, res_high_po loads           │ drn_n  │ converter, │      │ synchroniser │ clk_test
               │ timing C, 5-bit trim array        │ ─────► │ drawn      │      │ clock gate   │ ────┐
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
     - 439.9
     - 548.6
     - 707.1
     - MHz
     - trim bench, extracted
   * - frequency at code 31
     - core with its converter load
     - 238.0
     - 295.6
     - 383.8
     - MHz
     - trim bench, extracted
   * - best trim code
     -
     - 3
     - 12
     - 27
     -
     - trim bench, extracted
   * - error from 400 MHz at the best code
     - limit 2%
     - 0.08
     - 0.50
     - 0.50
     - %
     - trim bench, extracted
   * - half the widest step between adjacent codes
     - all 31 pairs, limit 2%
     - 1.68
     - 1.68
     - 1.76
     - %
     - trim bench, extracted
   * - drift from the 27 C value over -40 to 125 C
     - codes 0 and 31, the worse, limit 12%
     - 3.06
     - 4.05
     - 4.46
     - %
     - tempco bench, extracted
   * - supply sensitivity over 1.62 to 1.98 V
     - codes 0 and 31, the worse, limit 15%/V
     - 1.74
     - 3.21
     - 3.21
     - %/V
     - psens bench, extracted
   * - frequency change per change of ibias
     - code 16, ibias 10% either side, signed
     - -0.027
     - -0.026
     - +0.006
     - %/%
     - bias bench, extracted
   * - furthest any trim plate goes beyond a rail
     - all codes, enable to disable, project limit 0.1 V
     - 0.036
     - 0.052
     - 0.068
     - V
     - trim bench, extracted
   * - duty cycle
     - code 12, 10 mismatch samples, limit 45 to 55%
     - 48.5
     -
     - 51.7
     - %
     - duty bench, extracted
   * - duty cycle at the crossings
     - slow at 125 C with code 1, fast at -40 C with code 29, 10 mismatch samples
     - 48.5
     -
     - 51.4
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
     - 4.63
     - 6.00
     - 7.80
     - ns
     - startup bench, extracted
   * - narrowest clk_out phase around the en edges
     - share of the period, at least 45%
     - 48.6
     - 48.9
     - 48.9
     - %
     - startup bench, extracted
   * - supply current, test mode off
     - code 12, limit 3 mA
     -
     - 1.16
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
     - 0.729
     - 0.786
     - 0.836
     - V
     - clock bench, extracted
   * - period jitter, rms
     - estimate from .noise, stretch limit 2 ps
     - 0.30
     - 0.39
     - 0.68
     - ps
     - jitter bench, extracted
   * - model frequency against the transistors
     - codes 3, 7, 12, 15, 23, 24 and 27, and code 16 at ibias ±10%, limit 3%
     - 0.75
     - 0.86
     - 0.86
     - %
     - model bench, model against extracted
   * - latched count against the model's prediction
     - code 16, tck 10 MHz, limit 1 count
     - 0
     - 1
     - 1
     - counts
     - count bench, extracted with the logic in Icarus

The frequency hardly depends on ibias, because the core's swing grows with the tail current as fast as the current that charges its capacitor (see Real-number model below). An integrator that sets ibias can take the frequency as independent of it within ±0.03 %/%. The converter switches where the currents of its pair are equal, at the crossing of the drains, at every process and temperature, so the duty cycle holds at the crossings of process and temperature as well as at the corners. Every sample at the corners and at the crossings slow and hot and fast and cold lies between 48.5 and 51.7%. The jitter is an estimate from the differential drain noise at the operating point, because ngspice has no periodic noise analysis.

.. figure:: frequency_code.png

   Frequency against trim code at the three corners (trim bench, extracted). The line marks 400 MHz.

.. figure:: frequency_temperature.png

   Frequency against temperature at codes 0 and 31 (tempco bench, extracted). Each corner keeps its own process, supply and bias.

.. figure:: frequency_supply.png

   Frequency against supply at codes 0 and 31 (psens bench, extracted). Each corner keeps its own process, temperature and bias.

Enable and power-up
-------------------

en switches the core's tails on at once, and clk_out starts after two converter cycles, so the first full-swing cycle comes 4.6 to 7.8 ns after en rises. When en falls, clk_out finishes its cycle, stops low after two converter cycles, and the core stops one cycle later. No clk_out phase around either edge of en is shorter than 48.6% of the period. With en low the macro draws only the bias current and leakage. While the core is off, the on bits' inner plates wait near s_n, so that they land above vss when the tails switch on, and no trim plate goes more than 0.07 V beyond a rail through enable, running and disable at any code (trim bench, extracted).

The synchroniser's stages come up cleared and stay cleared while en is low, so a supply ramp of 50 ns with en low leaves clk_out quiet at every corner (powerup bench, extracted). With en high through a ramp of 50 ns, a supply-ready node holds the core off until the supply has reached 85% of its final value or more, and the first full-swing cycle comes 3.4 to 12.1 ns after the supply reaches 90% (powerup bench, extracted). For a supply ramp slower than 50 ns, en must be raised after the supply and ibias have settled, because the ready node then releases the core early and it can start from its balanced point.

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

vdd feeds the analog blocks and the logic alike. The supply current is about 1.2 mA at the tt corner, mostly the core's two 200 uA tails and the converter. test_en is held low in normal use. It gates clk_test without a synchroniser, so an edge of test_en can cut a clk_test pulse short. The test mode is cleared while test_en is low and leaves its clear through a two-stage synchroniser on clk_test, so such a pulse costs no more than the first window.

The logic is timed with clk_test at 1.4 ns at the slow and fast standard-cell corners with a 5% derate, and the divided clock is generated at the kit clock buffer divider_tap after the ring, which rtl/pearc_testmode.sv instantiates when SYNTHESIS is defined. benches/flow/constraint.sdc holds these constraints. Routed alone by the stock OpenROAD flow, the block has 0.196 ns of setup slack at the slow corner, 0.213 ns of hold slack at the fast corner and no violation (testmode_flow).

Layout
------

The oscillator core is drawn in Magic from the kit's device generators and measures 60.19 by 89.85 um. The trim array is mirrored about the pair's axis, the pair is a common-centroid row with dummies, and the tails and the diode share one interdigitated row. It passes the kit's DRC in Magic and KLayout and matches its schematic in LVS (signoff/pearc_osc.toml).

The converter is drawn the same way and measures 31.81 by 27.75 um. Its pair is a common-centroid row with dummies, its PMOS diodes and mirrors are two common-centroid rows in which sides a and b are exchanged from one row to the other, its NMOS mirror is one island with a dummy at each end, and its 20 tail units share one row with dummies. in_p and in_n enter on metal3 at the bottom edge, 1.89 um apart like drn_p and drn_n of the core. It passes the same DRC and LVS (signoff/pearc_dtse.toml). The buffer and the test mode are not drawn.

`make lef` writes an abstract of each drawn block into build/, with every shape of a port's net as its pin and all other metal as obstruction. The core's is 60.20 by 89.91 um with 11 pins and the converter's 31.82 by 27.76 um with 7 pins, and both pass the lef check of their configurations.

.. figure:: pearc_osc_layout.png

   The drawn oscillator core.

.. figure:: pearc_dtse_layout.png

   The drawn converter.

Real-number model
-----------------

model/pearc_model.sv has the pins of the macro with the test mode, with vdd, vss and ibias as real inputs, and instantiates rtl/pearc_testmode.sv. It computes each half period from the code and the bias as

   T = 2·C(code)·ΔV_C/I + 2·t_d, with ΔV_C = 4·I·R(T)·(1 - λ - κ·(C(code) - C(0)))·(I/I_fit)^(ν - 1)

with R(T) = R0·(1 + α(T - 27) + β(T - 27)²), C(code) the capacitance at code 0 plus that of each bit that is on, and I the bias current times the mirror ratio. The core runs as a quasi-linear oscillator whose swing is limited by its tail current, so the loss at the fold, V_L = λ·4IR, scales with I, and the period hardly depends on the current. κ lets the swing fall as the capacitance grows, which makes the period concave in C, and ν takes the small remaining dependence on I. en and test_en act as the transistors do: the clock starts after the synchroniser's two cycles and stops on whole cycles. The model runs while vdd - vss is at least 1.5 V and ibias at least 10 uA.

The model bench fits the parameters at each corner from block simulations: R0, α and β from the extracted load over -40 to 125 C, I from an operating point of the tail, and the rest from transients of the core with its converter load. Code 0 gives C(0) as the tail current over the capacitor's slope at the middle of its swing, λ from the swing, and t_d as what the ramp leaves of the half period. The single-bit codes give the bits, code 31 gives κ, and codes 0, 8 and 31 at ibias 10% above nominal give ν. The capacitances are effective values in oscillation, which differ from the drawn and small-signal ones. Its defaults are the parameters of the tt corner. Each parameter can be replaced at run time, so one compiled model serves every corner, and model/tt.args, model/slow.args and model/fast.args hold the sets that the model bench took at the three corners (for vvp, one plusarg a line).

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
     - temperature coefficients of the load (1/K, 1/K²)
     - 0.000428, 1.03e-06
     - 0.000428, 1.03e-06
     - 0.000426, 1.03e-06
   * - +pearc_c_fixed
     - C(0), capacitance in oscillation at code 0 (fF)
     - 225.7
     - 254.4
     - 315.8
   * - +pearc_c_bit0 to +pearc_c_bit4
     - bit capacitances in oscillation (fF)
     - 10.9, 20.9, 41.6, 81.6, 166.5
     - 11.5, 21.8, 42.9, 83.5, 169.8
     - 14.7, 29.5, 60.3, 120.0, 246.8
   * - +pearc_mirror
     - tail current per bias current
     - 10.14
     - 9.84
     - 10.40
   * - +pearc_fit_current
     - tail current of the fit, I_fit (uA)
     - 202.7
     - 216.5
     - 187.2
   * - +pearc_loss
     - λ, share of 4IR lost at the fold
     - 0.429
     - 0.390
     - 0.667
   * - +pearc_curvature
     - κ, fall of the swing's share per fF, times 1e-4
     - 2.56
     - 2.36
     - 1.09
   * - +pearc_t_d
     - t_d, part of each half period outside the ramp (ps)
     - 186.1
     - 175.4
     - 169.5
   * - +pearc_exponent
     - ν, exponent of the swing in I
     - 1.0265
     - 1.0360
     - 0.9741
   * - +pearc_temperature
     - temperature of the fit (C)
     - 27
     - -40
     - 125

The model bench compares the model in Icarus with the whole circuit at codes outside the fit (model bench, model against extracted).

.. list-table::
   :header-rows: 1

   * - Check
     - tt
     - slow
     - fast
   * - code 3, transistors and model (MHz), error
     - 499.7, 499.2, -0.09%
     - 401.0, 400.5, -0.13%
     - 647.0, 646.7, -0.05%
   * - code 7, transistors and model (MHz), error
     - 450.3, 448.3, -0.45%
     - 361.9, 360.3, -0.44%
     - 583.4, 581.3, -0.36%
   * - code 12, transistors and model (MHz), error
     - 403.1, 401.6, -0.38%
     - 325.0, 323.9, -0.33%
     - 520.9, 518.8, -0.39%
   * - code 15, transistors and model (MHz), error
     - 380.9, 377.6, -0.86%
     - 306.6, 304.3, -0.75%
     - 493.5, 489.6, -0.79%
   * - code 23, transistors and model (MHz), error
     - 330.1, 328.7, -0.43%
     - 266.1, 265.1, -0.38%
     - 427.4, 425.9, -0.37%
   * - code 24, transistors and model (MHz), error
     - 324.6, 324.8, +0.06%
     - 262.3, 262.4, +0.03%
     - 419.7, 419.6, -0.01%
   * - code 27, transistors and model (MHz), error
     - 311.6, 311.1, -0.13%
     - 251.2, 250.9, -0.15%
     - 403.7, 403.2, -0.11%
   * - code 16, ibias 10% below, transistors and model (MHz), error
     - 370.9, 370.6, -0.09%
     - 299.9, 299.9, +0.01%
     - 476.2, 475.4, -0.17%
   * - code 16, ibias 10% above, transistors and model (MHz), error
     - 368.7, 368.9, +0.05%
     - 298.2, 298.0, -0.08%
     - 476.3, 477.4, +0.23%

The worst error is at code 15 at every corner, the carry into bit 4, where bits 0 to 3 together do not add exactly the periods of their single-bit codes, and it stays within the 3% of model_agreement. With ibias 10% either side of nominal at code 16 the model moves by -0.023, -0.032 and +0.022 %/% at tt, slow and fast, and the whole circuit by -0.030, -0.028 and +0.002 %/% in the same runs (model bench). The model follows temperature through R(T) alone, since λ, κ, t_d and ν are fitted at the corner's own temperature, and its drift away from that temperature has not been compared with the transistors. It does not follow the supply, the duty cycle or the jitter. In the model's logic bench the tester procedure trims every part that a code can trim, including those placed midway between codes 15 and 16, to within 1.72% of 400 MHz (testmode_bench).
