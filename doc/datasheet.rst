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
     - 438.8
     - 541.3
     - 737.9
     - MHz
     - trim bench, extracted
   * - frequency at code 31
     - core with its converter load
     - 239.6
     - 296.5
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
     - 0.25
     - 0.41
     - 0.41
     - %
     - trim bench, extracted
   * - half the widest step between adjacent codes
     - all 31 pairs, limit 2%
     - 1.62
     - 1.77
     - 1.90
     - %
     - trim bench, extracted
   * - drift from the 27 C value over -40 to 125 C
     - codes 0 and 31, the worse, limit 12%
     - 1.97
     - 3.44
     - 4.59
     - %
     - tempco bench, extracted
   * - supply sensitivity over 1.62 to 1.98 V
     - codes 0 and 31, the worse, limit 15%/V
     - 2.77
     - 4.38
     - 4.38
     - %/V
     - psens bench, extracted
   * - frequency change per change of ibias
     - code 16, ibias 10% either side, signed
     - -0.020
     - +0.013
     - +0.026
     - %/%
     - bias bench, extracted
   * - furthest any trim plate goes beyond a rail
     - all codes, enable to disable, project limit 0.1 V
     - 0.050
     - 0.071
     - 0.080
     - V
     - trim bench, extracted
   * - duty cycle
     - 10 mismatch samples, limit 45 to 55%
     - 48.2
     -
     - 52.2
     - %
     - duty bench, extracted
   * - clk_out swing
     - share of vdd, limit at least 90%
     - 103.2
     - 104.4
     - 106.4
     - %
     - clock bench, extracted
   * - start-up, en rising to the first full-swing cycle
     - limit 20 ns
     - 4.74
     - 6.11
     - 7.92
     - ns
     - startup bench, extracted
   * - narrowest clk_out phase around the en edges
     - share of the period, at least 45%
     - 47.4
     - 48.2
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
     - 0.70
     - ps
     - jitter bench, extracted
   * - model frequency against the transistors
     - codes 3, 7, 12, 15, 23, 24 and 27, and code 16 at ibias ±10%, limit 3%
     - 0.45
     - 1.58
     - 1.58
     - %
     - model bench, model against extracted
   * - latched count against the model's prediction
     - code 16, tck 10 MHz, limit 1 count
     - 0
     - 0
     - 1
     - counts
     - count bench, extracted with the logic in Icarus

The frequency hardly depends on ibias, because the core's swing grows with the tail current as fast as the current that charges its capacitor (see Real-number model below). An integrator that sets ibias can take the frequency as independent of it within ±0.03 %/%. The jitter is an estimate from the differential drain noise at the operating point, because ngspice has no periodic noise analysis.

.. figure:: frequency_code.png

   Frequency against trim code at the three corners (trim bench, extracted). The line marks 400 MHz.

.. figure:: frequency_temperature.png

   Frequency against temperature at codes 0 and 31 (tempco bench, extracted). Each corner keeps its own process, supply and bias.

.. figure:: frequency_supply.png

   Frequency against supply at codes 0 and 31 (psens bench, extracted). Each corner keeps its own process, temperature and bias.

Enable and power-up
-------------------

en switches the core's tails on at once, and clk_out starts after two converter cycles, so the first full-swing cycle comes 4.7 to 7.9 ns after en rises. When en falls, clk_out finishes its cycle, stops low after two converter cycles, and the core stops one cycle later. No clk_out phase around either edge of en is shorter than 47% of the period. With en low the macro draws only the bias current and leakage. While the core is off, the on bits' inner plates wait near s_n, so that they land above vss when the tails switch on, and no trim plate goes more than 0.08 V beyond a rail through enable, running and disable at any code (trim bench, extracted).

The synchroniser's stages come up cleared and stay cleared while en is low, so a supply ramp of 50 ns with en low leaves clk_out quiet at every corner (powerup bench, extracted). With en high through a ramp of 50 ns, a supply-ready node holds the core off until the supply has reached 85% of its final value or more, and the first full-swing cycle comes 4.4 to 12.5 ns after the supply reaches 90% (powerup bench, extracted). For a supply ramp slower than 50 ns, en must be raised after the supply and ibias have settled, because the ready node then releases the core early and it can start from its balanced point.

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
     - 232.7
     - 254.0
     - 356.8
   * - +pearc_c_bit0 to +pearc_c_bit4
     - bit capacitances in oscillation (fF)
     - 11.4, 21.8, 42.6, 81.5, 162.8
     - 10.5, 19.7, 38.5, 74.8, 152.4
     - 16.3, 33.6, 70.8, 147.6, 308.2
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
     - 0.401
     - 0.370
     - 0.675
   * - +pearc_curvature
     - κ, fall of the swing's share per fF, times 1e-4
     - 3.19
     - 2.07
     - 1.13
   * - +pearc_t_d
     - t_d, part of each half period outside the ramp (ps)
     - 138.3
     - 148.5
     - 85.8
   * - +pearc_exponent
     - ν, exponent of the swing in I
     - 1.0021
     - 1.0097
     - 1.0036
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
     - 491.1, 490.6, -0.10%
     - 401.4, 401.2, -0.06%
     - 667.4, 668.4, +0.14%
   * - code 7, transistors and model (MHz), error
     - 443.2, 439.9, -0.74%
     - 364.1, 362.6, -0.42%
     - 590.5, 592.5, +0.34%
   * - code 12, transistors and model (MHz), error
     - 399.1, 396.1, -0.76%
     - 328.3, 327.2, -0.33%
     - 515.6, 517.2, +0.31%
   * - code 15, transistors and model (MHz), error
     - 378.1, 372.2, -1.58%
     - 309.8, 307.4, -0.76%
     - 485.5, 487.7, +0.45%
   * - code 23, transistors and model (MHz), error
     - 330.2, 327.6, -0.77%
     - 268.9, 267.7, -0.42%
     - 418.1, 418.7, +0.15%
   * - code 24, transistors and model (MHz), error
     - 325.2, 325.0, -0.03%
     - 265.0, 265.1, +0.05%
     - 410.7, 410.0, -0.18%
   * - code 27, transistors and model (MHz), error
     - 312.3, 311.5, -0.25%
     - 253.6, 253.1, -0.18%
     - 395.5, 395.5, +0.00%
   * - code 16, ibias 10% below, transistors and model (MHz), error
     - 367.4, 368.6, +0.31%
     - 303.1, 302.5, -0.21%
     - 468.4, 467.5, -0.19%
   * - code 16, ibias 10% above, transistors and model (MHz), error
     - 368.5, 368.4, -0.01%
     - 301.8, 301.9, +0.04%
     - 467.0, 467.2, +0.03%

The worst error is at code 15 at every corner, the carry into bit 4, where bits 0 to 3 together do not add exactly the periods of their single-bit codes, and it stays within the 3% of model_agreement. With ibias 10% either side of nominal at code 16 the model moves by -0.002, -0.009 and -0.003 %/% at tt, slow and fast, and the whole circuit by +0.014, -0.021 and -0.014 %/% in the same runs (model bench). The model follows temperature through R(T) alone, since λ, κ, t_d and ν are fitted at the corner's own temperature, and its drift away from that temperature has not been compared with the transistors. It does not follow the supply, the duty cycle or the jitter. In the model's logic bench, a part placed midway between codes 15 and 16 at the fast corner is rejected by the tester procedure, because the model's step there is 4.3% where the transistors' is 3.8% (testmode_bench).
