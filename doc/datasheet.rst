pearc datasheet
===============

pearc is a 400 MHz clock macro for the switched-capacitor converter of a SKY130 power-management chip, with no inductor. A cross-coupled RC relaxation oscillator sets the period from two res_high_po drain loads and a cap_mim_m3_1 timing capacitor, and a 5-bit binary array of MIM capacitors trims it. A differential-to-single-ended converter, which switches at the crossing of the drains, and an inverter chain turn the drain swing into a rail-to-rail clock, which starts and stops on whole cycles. A test mode divides the clock by 4 and counts it over one period of the tester clock, so that a production tester can find the trim code from latched counts. The macro runs from one supply of 1.62 to 1.98 V over -40 to 125 C, and the chip supplies its bias current.

Every figure below names the run that made it and the view that it comes from. Figures marked extracted come from the sign-off run of signoff/pearc.toml in the CI run of commit 65b760b, in which the oscillator core and the converter are simulated from their drawn and extracted layouts (capacitance only) and the buffer from its schematic with junction areas and wire loads. Figures marked model come from the real-number model.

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
   * - ssc[4:0]
     - input
     - load shunt DAC code; a higher code raises the frequency, and 16 is the macro without the spread-spectrum mode. Hold it at 16 until the mode is joined to the clock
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

In the macro's netlist (spice/pearc.spice) the trim bits are the pins trim4 to trim0, the DAC bits ssc4 to ssc0, and clk_test is the clock that the test mode receives. pearc_testmode is synthesised with the chip's logic from rtl/pearc_testmode.sv.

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

The clock and trim benches take the frequency of clk_out over the fourth to eighth cycles after en, before it has settled, because the trim plates are still settling, and the settled frequency is somewhat higher. At tt and code 12 the clock bench's deck run to 80 ns gave 401.3 MHz over that window and 402.7 MHz from 40 ns after en on (a trial run outside CI), so the settled error at the best code of the tt corner is 0.68% rather than the 0.33% of the table. The tempco and psens benches take theirs over the full-swing cycles of the last 20 ns of 80 ns runs.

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
     - 433.3
     - 533.6
     - 676.1
     - MHz
     - trim bench, extracted
   * - frequency at code 31
     - core with its converter load
     - 235.7
     - 296.2
     - 389.3
     - MHz
     - trim bench, extracted
   * - best trim code
     -
     - 3
     - 12
     - 28
     -
     - trim bench, extracted
   * - error from 400 MHz at the best code
     - limit 2%
     - 0.004
     - 0.33
     - 0.53
     - %
     - trim bench, extracted
   * - half the widest step between adjacent codes
     - all 31 pairs, limit 2%
     - 1.48
     - 1.62
     - 1.68
     - %
     - trim bench, extracted
   * - drift from the 27 C value over -40 to 125 C
     - codes 0 and 31, the worse, from the end of 80 ns runs, limit 12%
     - 2.80
     - 3.52
     - 4.02
     - %
     - tempco bench, extracted
   * - supply sensitivity over 1.62 to 1.98 V
     - codes 0 and 31, the worse, from the end of 80 ns runs, limit 15%/V
     - 1.81
     - 2.29
     - 2.29
     - %/V
     - psens bench, extracted
   * - clk_out swing at the end of 200 ns runs
     - codes 0 and 1, fast corner at 125 C and 1.62 V, last 20 ns, project limit 90%
     -
     -
     - 104.0
     - %
     - settle bench, extracted
   * - frequency change per change of ibias
     - code 16, ibias 10% either side, signed
     - -0.063
     - -0.063
     - -0.045
     - %/%
     - bias bench, extracted
   * - furthest any trim plate goes beyond a rail
     - all codes, enable to disable, project limit 0.1 V
     - 0.046
     - 0.066
     - 0.083
     - V
     - trim bench, extracted
   * - duty cycle
     - code 12, 10 mismatch samples, limit 45 to 55%
     - 49.1
     -
     - 51.7
     - %
     - duty bench, extracted
   * - duty cycle at the crossings
     - slow at 125 C with code 1, fast at -40 C with code 29, 10 mismatch samples
     - 48.9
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
     - 4.75
     - 6.11
     - 7.82
     - ns
     - startup bench, extracted
   * - narrowest clk_out phase around the en edges
     - share of the period, at least 45%
     - 48.5
     - 48.8
     - 48.8
     - %
     - startup bench, extracted
   * - supply current, test mode off
     - code 12, limit 3 mA
     -
     - 1.15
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
     - lower bound from the drain noise at the operating point (.noise), stretch limit 2 ps, not shown met
     - 0.19
     - 0.24
     - 0.37
     - ps
     - jitter bench, extracted
   * - model frequency against the transistors
     - codes 3, 7, 12, 15, 23, 24 and 27, code 16 at ibias ±10%, codes 0 and 31 at 27 C, DAC codes 1 and 31, limit 3%
     - 0.37
     - 0.52
     - 0.60
     - %
     - model bench, model against extracted
   * - model frequency against the transistors away from the set's temperature
     - codes 3, 12, 20 and 28 at the two of -40, 27 and 125 C that are not the set's own, codes 3 and 20 at 75 C, project limit 3%
     - 0.18
     - 0.25
     - 0.31
     - %
     - model bench, model against extracted
   * - latched count against the model's prediction
     - code 16, tck 10 MHz, limit 1 count
     - 0
     - 1
     - 1
     - counts
     - count bench, extracted with the logic in Icarus

The frequency hardly depends on ibias, because the core's swing grows with the tail current as fast as the current that charges its capacitor (see Real-number model below). An integrator that sets ibias can take the frequency as independent of it within ±0.07 %/%. The converter switches where the currents of its pair are equal, at the crossing of the drains, at every process and temperature, so the duty cycle holds at the crossings of process and temperature as well as at the corners. Every sample at the corners and at the crossings slow and hot and fast and cold lies between 48.9 and 51.7%. The jitter is an estimate from the differential drain noise at the operating point, because ngspice has no periodic noise analysis. It counts only that drain noise and leaves out the noise of the tails, with the mirror's 1:10 share of the diode's, and of the loads, which the timing capacitor integrates between switching points, so it is a lower bound and does not show the stretch row met.

.. figure:: frequency_code.png

   Frequency against trim code at the three corners (trim bench, extracted). The line marks 400 MHz.

.. figure:: frequency_temperature.png

   Frequency against temperature at codes 0 and 31 (tempco bench, extracted). Each corner keeps its own process, supply and bias.

.. figure:: frequency_supply.png

   Frequency against supply at codes 0 and 31 (psens bench, extracted). Each corner keeps its own process, temperature and bias.

Enable and power-up
-------------------

en switches the core's tails on at once, and clk_out starts after two converter cycles, so the first full-swing cycle comes 4.8 to 7.8 ns after en rises. When en falls, clk_out finishes its cycle, stops low after two converter cycles, and the core stops one cycle later. No clk_out phase around either edge of en is shorter than 48.5% of the period. With en low the macro draws only the bias current and leakage. While the core is off, the on bits' inner plates wait near s_n, so that they land above vss when the tails switch on, and no trim plate goes more than 0.09 V beyond a rail through enable, running and disable at any code (trim bench, extracted).

The synchroniser's stages come up cleared and stay cleared while en is low, so a supply ramp of 50 ns with en low leaves clk_out quiet at every corner (powerup bench, extracted). With en high through a ramp of 50 ns, a supply-ready node holds the core off until the supply has reached 85% of its final value or more, and the first full-swing cycle comes 3.3 to 12.2 ns after the supply reaches 90% (powerup bench, extracted). For a supply ramp slower than 50 ns, en must be raised after the supply and ibias have settled, because the ready node then releases the core early and it can start from its balanced point.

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

Load shunt DAC and sequencer
----------------------------

Each drain load of the core is split at a tap, and five binary legs of res_high_po, each with a PMOS switch in its middle, shunt the upper part of both loads alike. A higher DAC code lowers the load and raises the frequency, and code 16 is the macro without the spread-spectrum mode. The frequency moves with the code as the table gives (ssc bench, core with its converter load, extracted, sign-off run). Every step lies between 0.79 and 1.26 times the mean step, and the frequency rises at every one of the 31 steps at trim code 16 at the typical corner (`make ssc-sweep`, one run outside CI).

.. list-table::
   :header-rows: 1

   * - Figure
     - Project limit
     - tt
     - slow
     - fast
   * - frequency at DAC codes 1, 16 and 31, trim code 16 (MHz)
     -
     - 353.3, 369.6, 384.1
     - 283.7, 296.6, 308.1
     - 458.0, 478.4, 496.4
   * - sweep from DAC code 1 to 31 at trim codes 0, 16 and 31
     - 7 to 9%
     - 8.39, 8.70, 8.74%
     - 8.61, 8.58, 8.43%
     - 7.74, 8.40, 8.77%
   * - mean over the triangle against DAC code 16
     - at most 0.5%
     - 0.079%
     - 0.077%
     - 0.078%
   * - smallest and largest step of DAC codes 1 to 4, 7 to 8 and 15 to 16, over the mean step
     - at least 0.1, at most 2
     - 0.82, 1.23
     - 0.83, 1.23
     - 0.87, 1.22

At the fast corner and trim code 0, near 680 MHz, less of the period follows the loads, and the sweep there is the smallest, 7.74%. The sweep has not been run at the trim codes that trim the three corners (3, 12 and 28).

pearc_ssc (rtl/pearc_ssc.sv) steps the DAC code in a triangle from 1 to 31 and back, one step every 8 cycles of its clock divided by 4, about 4.8 us a triangle at 400 MHz. When ssc_en falls it steps back to 16 at the same rate and holds there, and if ssc_en rises during that return it continues from the present code, so no mode change moves the code by more than one step. While clear_n is low it is held at 16, counting up. Its outputs are registers that change on one edge. Routed alone by the stock OpenROAD flow with clk_ssc at 1.4 ns and a 5% derate, it has 0.230 ns of setup slack at the slow corner, 0.206 ns of hold slack at the fast corner and no violation.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk_ssc
     - input
     - clock, a tap of the macro's clock gated by ssc_en
   * - clear_n
     - input
     - asynchronous clear to code 16, counting up, active low
   * - ssc_en
     - input
     - spread-spectrum mode on
   * - ssc[4:0]
     - output
     - DAC code, 16 while the mode is off

The mode is not joined to the clock in this release: no clock tap drives pearc_ssc, and the macro takes the DAC code on ssc[4:0], which must be held at 16. The mode's spectrum and its fine trim are not built.

Integration
-----------

The bias source must deliver 18 to 22 uA into the ibias pin, which sits at 0.73 to 0.84 V. The benches model the source as a current source from vdd with 5 MOhm and 50 fF beside it. A sink on ibias turns every tail off and leaves clk_out stuck.

clk_out is sized for 100 fF of load, with the wiring to the converter included. A larger load slows the edges and moves the duty cycle, and it has not been run. clk_test clocks five flip-flops of pearc_testmode, the two stages of its reset synchroniser, prescale_run and the two stages of the twisted ring, and must be routed as a clock. Every input is driven through 1 kOhm with 50 ps edges in the benches.

vdd feeds the analog blocks and the logic alike. The supply current is about 1.2 mA at the tt corner, mostly the core's two 200 uA tails and the converter. test_en is held low in normal use. It gates clk_test without a synchroniser, so an edge of test_en can cut a clk_test pulse short. The test mode is cleared while test_en is low and leaves its clear through a two-stage synchroniser on clk_test, so such a pulse costs no more than the first window.

The logic is timed with clk_test at 1.4 ns at the slow and fast standard-cell corners with a 5% derate, and the divided clock is generated at the kit clock buffer divider_tap after the ring, which rtl/pearc_testmode.sv instantiates when SYNTHESIS is defined. benches/flow/pearc_testmode.sdc holds these constraints. Routed alone by the stock OpenROAD flow, the block has 0.196 ns of setup slack at the slow corner, 0.213 ns of hold slack at the fast corner and no violation (testmode_flow).

Layout
------

The oscillator core is drawn in Magic from the kit's device generators and measures 60.20 by 127.67 um. The trim array is mirrored about the pair's axis, the pair is a common-centroid row with dummies, and the tails and the diode share one interdigitated row. The split loads sit above the pair in common-centroid rows, and the DAC's legs above them in two rows of unit strips with the switches between, each bit's p and n strips side by side. About 21 um beside the legs is left for a fine-trim DAC. It passes the kit's DRC in Magic and KLayout and matches its schematic in LVS (signoff/pearc_osc.toml).

The converter is drawn the same way and measures 31.81 by 27.75 um. Its pair is a common-centroid row with dummies, its PMOS diodes and mirrors are two common-centroid rows in which sides a and b are exchanged from one row to the other, its NMOS mirror is one island with a dummy at each end, and its 20 tail units share one row with dummies. in_p and in_n enter on metal3 at the bottom edge, 1.89 um apart like drn_p and drn_n of the core. It passes the same DRC and LVS (signoff/pearc_dtse.toml). The buffer and the test mode are not drawn.

`make lef` writes an abstract of each drawn block into build/, with every shape of a port's net as its pin and all other metal as obstruction. The core's is 60.20 by 127.67 um with 16 pins and the converter's 31.82 by 27.76 um with 7 pins, and both pass the lef check of their configurations.

.. figure:: pearc_osc_layout.png

   The drawn oscillator core.

.. figure:: pearc_dtse_layout.png

   The drawn converter.

Real-number model
-----------------

model/pearc_model.sv has the pins of the macro with the test mode, with vdd, vss and ibias as real inputs, and instantiates rtl/pearc_testmode.sv and rtl/pearc_ssc.sv. It has the input ssc_en and the output ssc[4:0], the sequencer's DAC code. Its sequencer runs from the model's clock through a tap that stays open while ssc_en is high or the code is away from 16, and is cleared while the core is off and until the supply is ready. With ssc_en low or unconnected the DAC holds 16 and the model behaves as the macro without the mode. It computes each half period from the codes, the bias and the temperature as

   T = 2·C(code)·ΔV_C/I + 2·t_d·(R/R_16)^ρ, with ΔV_C = 4·I·R·(1 - (λ + κ·(C(code) - C(0)))·(R/R_16)^(μ - 1))·(I/I_fit)^(ν - 1)

where R_16 = R0·(1 + α(T - 27) + β(T - 27)²) is the load at DAC code 16, R = R_16·(R_a ∥ R_s(ssc) + R_b)/(R_a ∥ R_s(16) + R_b) the load at the DAC code, R_s(ssc) the legs that are on in parallel, C(code) the capacitance at code 0 plus that of each bit that is on, and I the bias current times the mirror ratio. The core runs as a quasi-linear oscillator whose swing is limited by its tail current, so the loss at the fold, λ·4IR, scales with I, and the period hardly depends on the current. κ lets the swing fall as the capacitance grows, which makes the period concave in C, ν takes the small remaining dependence on I, and μ and ρ are the exponents by which the loss and the delay follow the DAC's load. λ, t_d and the mirror ratio each follow temperature as x·(1 + a(T - 27) + b(T - 27)²). At DAC code 16 the period is 8R(C(0)(1 - λ) + s(1 - λ - κC(0))·b - κs²·b²) + 2t_d in the bits b at 27 C, where s is the bits' scale against 27 C, and its three terms follow temperature in the same form, so that C(0), s and κ at any temperature follow from them and from λ. The terms stay smooth where the fast core nears the end of its swing, while C(0), λ and t_d trade the period between them. en and test_en act as the transistors do: the clock starts after the synchroniser's two cycles and stops on whole cycles. The model runs while vdd - vss is at least 1.5 V and ibias at least 10 uA.

The model bench fits the parameters at each corner from block simulations: R0, α and β, R_a, R_b and each leg with its switch from DC runs of the extracted load network over -40 to 125 C, I from an operating point of the tail, and the rest from transients of the core with its converter load. Code 0 gives C(0) as the tail current over the capacitor's slope at the middle of its swing, λ from the swing, and t_d as what the ramp leaves of the half period. The single-bit codes give the bits, code 31 gives κ, and codes 0, 8 and 31 at ibias 10% above nominal give ν. Codes 0, 16 and 31 at the two of -40, 27 and 125 C that are not the corner's own give the temperature coefficients, and DAC codes 1 and 31 at trim codes 0 and 31 give μ and ρ. The bench fails if a law leaves the bounds of its parameter, or lets the period fall toward code 31, anywhere from -40 to 125 C. The capacitances are effective values in oscillation, which differ from the drawn and small-signal ones. Its defaults are the parameters of the tt corner. Each parameter can be replaced at run time, so one compiled model serves every corner, and model/tt.args, model/slow.args and model/fast.args hold the sets that the model bench took at the three corners (for vvp, one plusarg a line).

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Parameter
     - tt
     - slow
     - fast
   * - +pearc_r0
     - load at DAC code 16 at 27 C (Ohm)
     - 1402.7
     - 1580.7
     - 1210.5
   * - +pearc_alpha, +pearc_beta
     - temperature coefficients of the load (1/K, 1/K²)
     - 0.000434, 1.04e-06
     - 0.000434, 1.05e-06
     - 0.000433, 1.04e-06
   * - +pearc_r_upper, +pearc_r_lower
     - R_a and R_b at the corner's temperature (Ohm)
     - 565.0, 901.3
     - 622.2, 991.3
     - 511.8, 818.4
   * - +pearc_r_leg0 to +pearc_r_leg4
     - legs with their switches at the corner's temperature (kOhm)
     - 71.30, 35.62, 17.81, 8.91, 4.45
     - 77.00, 38.45, 19.22, 9.61, 4.81
     - 66.30, 33.14, 16.57, 8.29, 4.14
   * - +pearc_c_fixed
     - C(0), capacitance in oscillation at code 0 at 27 C (fF)
     - 241.0
     - 272.8
     - 211.6
   * - +pearc_c_bit0 to +pearc_c_bit4
     - bit capacitances in oscillation at 27 C (fF)
     - 8.9, 17.7, 35.7, 71.1, 147.1
     - 10.0, 19.9, 39.8, 78.6, 161.9
     - 8.0, 16.0, 32.7, 65.4, 135.6
   * - +pearc_mirror
     - tail current per bias current at 27 C
     - 10.13
     - 9.88
     - 10.37
   * - +pearc_fit_current
     - tail current of the fit, I_fit (uA)
     - 202.6
     - 216.3
     - 187.0
   * - +pearc_loss
     - λ at 27 C, share of 4IR lost at the fold
     - 0.417
     - 0.414
     - 0.431
   * - +pearc_curvature
     - κ at 27 C, fall of the swing's share per fF, times 1e-4
     - 2.04
     - 1.47
     - 2.57
   * - +pearc_t_d
     - t_d at 27 C, part of each half period outside the ramp (ps)
     - 148.3
     - 162.5
     - 135.7
   * - +pearc_exponent
     - ν, exponent of the swing in I
     - 1.065
     - 1.055
     - 1.046
   * - +pearc_loss_exponent, +pearc_delay_exponent
     - μ and ρ, exponents of the loss and the delay in the DAC's load
     - 0.861, 0.841
     - 0.983, 1.440
     - 0.789, 0.367
   * - +pearc_temperature
     - temperature of the fit (C)
     - 27
     - -40
     - 125

The temperature coefficients of λ, t_d, the mirror ratio and the period's three terms (+pearc_loss_tc and _tc2, +pearc_ramp_tc, +pearc_rise_tc, +pearc_bend_tc and so on) are in model/tt.args, model/slow.args and model/fast.args.

The model bench compares the model in Icarus with the whole circuit at codes outside the fit, and the model's sweep from DAC code 1 to 31 with the core's (model bench of the sign-off run of commit 65b760b, model against extracted). The middle codes are also checked at the two of -40, 27 and 125 C that are not the set's own, and at 75 C, where the laws span the widest gap between the fit temperatures.

.. list-table::
   :header-rows: 1

   * - Check, transistors and model (MHz), error
     - tt
     - slow
     - fast
   * - code 3
     - 492.5, 492.1, -0.08%
     - 398.4, 397.9, -0.11%
     - 627.6, 627.4, -0.02%
   * - code 7
     - 448.1, 446.6, -0.32%
     - 360.8, 359.7, -0.30%
     - 574.5, 572.9, -0.28%
   * - code 12
     - 402.4, 401.9, -0.13%
     - 323.2, 322.8, -0.12%
     - 519.2, 517.9, -0.24%
   * - code 15
     - 381.7, 379.8, -0.52%
     - 305.4, 304.3, -0.37%
     - 494.6, 491.6, -0.60%
   * - code 23
     - 331.0, 330.1, -0.27%
     - 264.1, 263.6, -0.16%
     - 432.4, 430.9, -0.34%
   * - code 24
     - 324.9, 325.4, +0.16%
     - 260.0, 260.0, +0.00%
     - 424.4, 424.7, +0.06%
   * - code 27
     - 312.3, 312.1, -0.07%
     - 249.1, 248.9, -0.09%
     - 409.3, 408.8, -0.13%
   * - code 16, ibias 10% below
     - 372.3, 371.8, -0.14%
     - 298.5, 298.2, -0.10%
     - 480.8, 480.2, -0.13%
   * - code 16, ibias 10% above
     - 367.3, 367.5, +0.06%
     - 295.4, 295.2, -0.08%
     - 475.8, 476.5, +0.15%
   * - code 0 at 27 C
     - 533.4, 533.5, +0.02%
     - 425.9, 425.7, -0.04%
     - 695.3, 695.5, +0.03%
   * - code 31 at 27 C
     - 296.3, 296.2, -0.02%
     - 232.0, 231.8, -0.07%
     - 391.0, 391.1, +0.02%
   * - code 16, DAC code 1
     - 353.3, 353.3, +0.00%
     - 283.9, 283.8, -0.06%
     - 457.7, 457.8, +0.02%
   * - code 16, DAC code 31
     - 384.1, 383.7, -0.11%
     - 308.3, 307.8, -0.16%
     - 496.4, 496.2, -0.03%
   * - code 3 at -40 C
     - 498.7, 498.3, -0.08%
     - own temperature
     - 649.9, 648.9, -0.16%
   * - code 12 at -40 C
     - 405.6, 405.1, -0.11%
     - own temperature
     - 528.7, 527.1, -0.31%
   * - code 20 at -40 C
     - 347.9, 347.9, +0.01%
     - own temperature
     - 453.4, 453.4, +0.00%
   * - code 28 at -40 C
     - 309.6, 309.9, +0.12%
     - own temperature
     - 404.4, 405.1, +0.16%
   * - code 3 at 27 C
     - own temperature
     - 392.0, 391.6, -0.10%
     - 643.7, 642.8, -0.15%
   * - code 12 at 27 C
     - own temperature
     - 318.8, 318.3, -0.13%
     - 527.1, 525.5, -0.31%
   * - code 20 at 27 C
     - own temperature
     - 272.5, 272.7, +0.05%
     - 453.2, 453.3, +0.01%
   * - code 28 at 27 C
     - own temperature
     - 241.2, 241.5, +0.13%
     - 404.5, 405.3, +0.21%
   * - code 3 at 75 C
     - 485.6, 485.2, -0.08%
     - 385.4, 385.0, -0.12%
     - 636.4, 636.0, -0.07%
   * - code 20 at 75 C
     - 342.7, 342.5, -0.06%
     - 268.8, 268.7, -0.04%
     - 452.4, 451.8, -0.14%
   * - code 3 at 125 C
     - 476.5, 476.3, -0.04%
     - 376.7, 376.5, -0.04%
     - own temperature
   * - code 12 at 125 C
     - 392.4, 391.8, -0.13%
     - 307.8, 307.5, -0.10%
     - own temperature
   * - code 20 at 125 C
     - 338.1, 338.3, +0.06%
     - 263.6, 263.8, +0.10%
     - own temperature
   * - code 28 at 125 C
     - 301.2, 301.9, +0.25%
     - 233.3, 233.7, +0.18%
     - own temperature
   * - sweep from DAC code 1 to 31 at trim codes 0, 16 and 31, core and model (%)
     - 8.38/8.38, 8.70/8.58, 8.74/8.73
     - 8.61/8.61, 8.58/8.47, 8.43/8.42
     - 7.75/7.76, 8.39/8.38, 8.79/8.78

The worst error is at code 15 at every corner, the carry into bit 4, where bits 0 to 3 together do not add exactly the periods of their single-bit codes, and it stays within the 3% of model_agreement. With ibias 10% either side of nominal at code 16 the model moves by -0.058, -0.051 and -0.039 %/% at tt, slow and fast, and the whole circuit by -0.068, -0.052 and -0.053 %/% in the same runs (model bench). The model's sweep is within 0.12 point of the core's at every corner and trim code, which the project row model_sweep holds to 0.5 point. Away from each set's temperature the model is within 0.31% of the whole circuit at every check, which the project row model_temperature holds to 3%. It does not follow the supply, the duty cycle or the jitter. In the model's logic bench the tester procedure trims every part that a code can trim, including those placed midway between codes 15 and 16, to within 1.49% of 400 MHz (testmode_bench).
