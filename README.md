# pearc

pearc is an inductorless 400 MHz clock macro on SKY130 for the switched-capacitor converter of a power-management chip. A cross-coupled RC relaxation oscillator sets the period from res_high_po drain loads and a cap_mim_m3_1 timing capacitor, and a 5-bit binary array of MIM capacitors trims it. A converter turns the differential drain swing into a single-ended clock, and a buffer starts and stops that clock on whole cycles and drives the converter's 100 fF. A test mode, which is not built yet, will count the clock against the tester clock so that the production tester can find the trim code.

```
ibias ────►┌────────── pearc_osc ─────────────┐ drn_p  ┌────────────┐ cmp  ┌──────────────┐ clk_out
trim[4:0] ►│ mirror 1:10, switched tails      │ ─────► │ pearc_dtse │ ───► │ pearc_buffer │ ───────► 100 fF
           │ pair, res_high_po loads          │ drn_n  │ pair with  │      │ synchroniser │ clk_test
           │ timing C, 5-bit trim array       │ ─────► │ mirror,    │      │ clock gate   │ ───────► test mode
           │ start-state pull-up              │        │ 2nd stage  │      │ chain        │
           └──────────────▲───────────────────┘        └─────▲──────┘      └──┬─────▲─────┘
                          │ en_core                          │ en_core        │     │ en, test_en
                          └──────────────────────────────────┴────────────────┘
```

## Blocks

| Cell | File | Contents |
|---|---|---|
| pearc_osc | spice/pearc_osc.spice | pair, loads, timing capacitor, trim array with its keepers, bias diode, 1:10 tails with series switches, start-state pull-up |
| pearc_dtse | spice/pearc_dtse.spice | NMOS pair with PMOS mirror load, PMOS common-source second stage with an NMOS sink, off while en_core is low |
| pearc_buffer | spice/pearc_buffer.spice | two-flop synchroniser for en on the converter output, the kit's latch-based clock gate, en_core, tapered chain, test tap gated by test_en |
| pearc | spice/pearc.spice | top level joining the three leaves, with the wire loads between them |

The circuits are SPICE subcircuits on the kit's devices and standard cells, with junction areas on every MOSFET and estimated wire loads. Nothing is drawn yet.

The synchroniser for en has no reset. After power-up with en low it may hold a one, which keeps the core running until the next three converter edges clear it, so the benches raise en only 20 ns after the start. Whether clk_out pulses during that time has not been simulated.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 20 uA sourced by the chip into an NMOS diode, which sits near 0.79 V |
| en | input | clock enable, active high; clk_out starts and stops on whole cycles |
| trim4 to trim0 | input | static binary trim code; a higher code lowers the frequency |
| test_en | input | passes the clock to clk_test; held low in normal use |
| clk_out | output | rail-to-rail clock into 100 fF |
| clk_test | output | clock for the test mode while test_en is high |

## Results

Every figure below comes from the schematic on transistors in one `signoff run signoff/pearc.toml`, at the corners of the locked limits file: tt (1.8 V, 27 C, 20 uA), slow (ss, res and cap high, 1.62 V, -40 C, 22 uA) and fast (ff, res and cap low, 1.98 V, 125 C, 18 uA). No layout has been extracted, so no figure is from an extracted netlist, and the model does not exist yet.

| Figure | Limit | tt | slow | fast | Bench, view |
|---|---|---|---|---|---|
| clk_out swing, share of vdd | at least 90% | 103.0% | 103.9% | 102.2% | clock, schematic |
| frequency at the typical code 13 | | 397.6 MHz | 319.1 MHz | 512.7 MHz | clock, schematic |
| frequency at code 0 | | 529.6 MHz | 427.8 MHz | 697.3 MHz | trim, schematic |
| frequency at code 31 | | 299.8 MHz | 238.7 MHz | 389.6 MHz | trim, schematic |
| best trim code and its frequency | | 13, 397.6 MHz | 3, 396.3 MHz | 28, 401.6 MHz | trim, schematic |
| error at the best code | at most 2% | 0.59% | 0.93% | 0.41% | trim, schematic |
| half the widest step between adjacent codes visited | at most 2% | 1.25% | 1.31% | 1.25% | trim, schematic |
| drift over -40 to 125 C at code 13 | at most 12% | 2.88% | 3.82% | 1.54% | tempco, schematic |
| supply sensitivity at code 13 | at most 15%/V | 3.50%/V | 3.43%/V | 4.19%/V | psens, schematic |
| duty cycle over 10 mismatch samples | 45 to 55% | 47.4 to 49.2% | 46.5 to 47.8% | 49.4 to 52.3% | duty, schematic |
| en rising to the first full-swing cycle | at most 20 ns | 6.02 ns | 7.80 ns | 4.53 ns | startup, schematic |
| narrowest clk_out phase around en edges, share of the period | at least 45% | 48.2% | 47.0% | 48.6% | startup, schematic |
| supply current, test mode off | at most 3 mA | 0.73 mA | | | idd, schematic |
| current with en low | | 20.2 uA | | | idd, schematic |
| ibias pin voltage | | 0.786 V | 0.835 V | 0.729 V | clock, schematic |
| period jitter, estimate from .noise | at most 2 ps (stretch) | 0.35 ps | 0.25 ps | 0.57 ps | jitter, schematic |

At a fixed code the fast corner runs 1.63 times faster than the slow corner, and the array spans 1.77 to 1.79 in frequency between codes 0 and 31. The three corners therefore use codes 3 to 28, with code 0 6.9% above 400 MHz at the slow corner and code 31 2.6% below it at the fast corner. The units of the small bits depart from binary weights, because the keepers' channels load each plate by a few femtofarads, and their sizes were set from core periods at the three corners.

The core's own bench (osc_block, with 10 fF on each drain) was also run once on the schematic, outside CI, at the crossings that the specification's ranges allow. The two runs of the passives were made by swapping the kit's resistor and capacitor corner files in that bench's deck, outside signoff.

| Crossing | Code 0 | Code 31 |
|---|---|---|
| slow transistors and passives, 1.62 V, 125 C | 406.5 MHz | 223.3 MHz |
| fast transistors and passives, 1.98 V, -40 C | 725.7 MHz | 394.6 MHz |
| fast transistors and passives, 1.62 V, 125 C | 708.2 MHz | 391.7 MHz |
| typical transistors, passives high, 1.8 V, 27 C | 436.9 MHz | 239.2 MHz |
| typical transistors, passives low, 1.8 V, 27 C | 713.0 MHz | 395.8 MHz |

The jitter figure is an estimate. The differential drain noise at the operating point, integrated by .noise up to 20 GHz, is divided by the slope of the drain difference at its crossing in a transient, and multiplied by the square root of two for a period. The same bench checks that the kit's res_high_po gives the thermal noise of an ideal resistor of its value.

## Use

`signoff` is a tool that this project needs. It is installed on the design machines, and the sign-off is its verdict: only a last line of `SIGNOFF PASS` is signed off. ngspice and Python 3 are needed as well.

| Command | What it does |
|---|---|
| `make main` | runs the whole circuit at the typical corner and prints frequency, swing, duty cycle and supply current |
| `make test` | runs the unit tests of the measurements and the trim search, prints signoff/pending, and runs `signoff run` on every configuration in signoff/ |

`.ci/run` installs what CI needs and calls `make test`, which fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. Items that are not met or not built yet stand in signoff/pending, so the run ends in `SIGNOFF OPEN` until the model, the test mode and the layout are done.

## Documents

The documents Design review and Design failures, under doc/, give the findings of the review with their status and the failures met so far with their causes and fixes. The analysis of the core follows S. Beier, "RC-based oscillator for RF-applications", bachelor thesis, Hamburg University of Applied Sciences, 2017, sections 2.1 and 2.2.1.
