Design failures
===============

Each entry gives what failed, its cause and the fix. Every figure is from the schematic unless the entry names the extracted core or converter. Most come from the named bench, and the rest from trial decks, with the kit's corner models, that are not kept in the project.

Trim array with floating inner plates
-------------------------------------

The first array spanned only 1.14 between codes 0 and 31 at the typical corner (osc_block bench). When en_core rose, the source nodes fell by about 0.8 V and pulled every floating inner plate below vss through its MIM unit. The plates settled near -0.3 V, where the junctions and the switches of the off bits conducted, so code 0 already carried most of the array. Each plate then got a long PMOS keeper to vdd, on when its bit is off, so an off switch sees its source well above its gate. That keeper now returns to the bit's own source node (see Off plates above the supply).

Pair in strong inversion
------------------------

With a 30 um pair, the capacitor swung about 0.3 V of an ideal 4IR of 1.1 V, and the capacitance needed for 400 MHz spread by 2.11 between the slow and the fast corner (trial deck of the core alone with the fixed capacitor only). At 400 uA the pair was far from weak inversion, so the Vgs difference at the fold took most of the swing. The pair was then made 100 um wide, which brought the spread of the core alone to 1.90, and later narrowed to 60 um (see Core dying away at code 0 when fast, hot and at low supply).

Converter duty cycle
--------------------

The first converter gave 36% duty cycle at clk_out at the typical corner (clock bench). Its first stage ran at 40 uA and its 4 um second-stage PMOS only just overcame the 160 uA sink, so the output rose late on the slow drain crossing. The first stage now runs at 100 uA with a 4 um mirror, the PMOS is 10 um and the sink 130 uA, which sets the switching point near the middle of the first stage's swing. The duty cycle is now 47.4 to 49.2% at the typical corner over ten mismatch samples (duty bench).

Frequency drift after enable
----------------------------

At code 16 the core's frequency fell by 0.9% between 20 ns and 130 ns after en_core rose (trial deck of the core alone, typical corner). The plates of the large bits were kicked at release and recovered through keepers of 10 um length, with time constants of tens of nanoseconds. The length of the on keepers now halves with each bit, so every bit settles within about 5 ns, and the drift in the same deck is below 0.1%.

Array placed off the crossings
------------------------------

With a fixed capacitor of 202 fF, code 0 gave 402.4 MHz at the slow corner (trim bench), 0.6% above the target, with five codes unused at the fast end. At 194 fF the three corners were covered, but the core alone gave only 392.4 MHz at code 0 when the slow corner was run at 125 C (osc_block bench), with no code left. The fixed capacitor was then set to 184 fF. The core alone then gives 406.5 MHz at code 0 at slow and hot, and 395.8 MHz at code 31 with the passives low and typical transistors, so the array covers every crossing with 1.0 to 1.6% to spare at its ends.

Uneven trim steps
-----------------

With binary units, bit 0 added only about 70% of half of what bit 1 added, and the widest step between adjacent codes was 3.86% at the slow corner, between codes 3 and 4 (trim bench). That left half of it at 1.93% against the project's 2% row. By estimate, the channels of the long keepers load each inner plate by a few femtofarads at 400 MHz whichever state the bit is in, which takes a larger share of a small unit. The units were then set to 22.5, 36.0, 66.1, 131.4 and 273.6 fF from core periods at the three corners in trial decks, which gave 1.31% at the slow corner over the codes visited. They were resized again for the extracted core (see Frequency lost to extraction).

Clock pulses at power-up with en low
------------------------------------

A 50 ns ramp of the supply and the bias with en low gave two clk_out pulses at the typical corner, and at the fast corner clk_out followed vdd for about 20 ns and then pulsed twice (powerup bench, schematic, with the buffer of that time). The synchroniser's flip-flops had no reset and came up set, which raised en_core and opened the gate. The stages are now cleared by en_late, which falls only some 20 ns after en and starts low at power-up, and the bench counts no pulse at any corner.

Late clear charged from the supply
----------------------------------

The first late clear charged its capacitor from vdd through a PMOS gated by the inverse of en. During a supply ramp the inverter's output lags the supply, because the kit's logic PMOS have a high threshold, so that switch was on exactly when it had to be off, and en_late rose with the supply (powerup bench, schematic). The capacitor is now charged from en itself, so it can never rise above en.

Core at its balanced point after a ramp with en high
----------------------------------------------------

With en high through the supply ramp, en_core rose at about 0.7 V of supply, before the start-state pull-up could set s_p, and the core sat at its balanced point until numerical asymmetry started it 11 to 19 ns after the supply reached 90% (powerup bench, schematic). A plain RC delay on en did not serve either, because the fast corner's bias settles last and a gate threshold on the RC node releases that corner first. en_core and the late clear are now held by a supply-ready node whose sense PMOS releases within a threshold of vdd, so the core is enabled at 85% of the supply or more and starts from its defined state.

Duty spread from the converter and the kit's clock buffer
---------------------------------------------------------

Over ten mismatch samples the duty cycle spread by 2.9 points at the slow corner and 3.3 points at the fast corner (duty bench, schematic), too much to keep 2.5 points from either limit. Node-by-node trial decks at two extreme samples placed the spread in the converter's first stage (2 um pair, 4 um mirror at 0.15 um) and in the kit's clkbuf and dlclkp cells, whose high-threshold PMOS have little overdrive at the slow corner, so that their threshold mismatch moves their delay by tens of picoseconds. The converter now has a 0.3 um long pair and mirror at 200 uA, the local clock is two inverters of standard-threshold devices, and the gate is the larger dlclkp_4. The spread is now below one point at the slow corner.

Off plates above the supply
---------------------------

An off bit's inner plates peaked at 1.94 V at the typical corner and 2.09 V at the fast corner, clamped by the keeper's junction, across the oxide of the off switch whose gate is at 0 V (trial deck of the core, schematic). The PMOS keeper held each plate at vdd on average while the plate followed its source node's swing through the unit. The off keeper now ties the plate to the bit's own source node, and the trim bench prints the highest plate voltage over every code, within 30 mV of vdd at every corner and only at the en_core edge.

Long off keepers loading the source nodes
-----------------------------------------

With the off keepers returned to the source nodes at the old lengths (10 um for bit 0), switching bit 0 on raised the frequency at 13 of the 16 codes where it changes, at the fast corner (trim bench, schematic). The channel of a long, conducting PMOS loaded the source node more than the unit it served. The off keepers are now 0.5 um long, the shortest that leaves room for the trim line in the layout, since the unit itself carries the plate along.

Frequency lost to extraction
----------------------------

The first extraction of the drawn core lowered code 0 by 13 to 20% and code 31 by about 9% against the schematic, and shrank the span from about 1.85 to 1.66 to 1.70, so code 0 gave 351.5 MHz at the slow corner at 125 C and 1.62 V (osc_block bench, extracted, with the array of that time). The estimate had been 5 to 8%. Magic's fringe beside each MIM unit adds about 11.5 fF across the timing node and 15 fF from each source node to vss, and the drains carry 22 fF of wiring. The fixed capacitor was then set to 147 fF and the units to 18.1, 32.8, 63.9, 125.1 and 256.7 fF from sweeps of every code on the extracted core, which array_coverage held with at least 1% to spare. They were enlarged again for the narrower pair (see Core dying away at code 0 when fast, hot and at low supply).

On plates kicked below vss at enable
------------------------------------

When en_core rose, the sources fell by about 1 V and pulled each on bit's inner plates below vss through its units, to -0.66 V at tt, -0.57 V at slow and -0.62 V at fast with code 31 (trial decks of the core on the schematic), where the plate junctions clamp them. The on keepers now return to a node rest, held at vss by an NMOS while en_core is high. While the core is off, rest is tied to s_n by the PMOS that used to sit on s_n only to balance the pull-up, so the on plates wait near s_n and land above vss when the sources fall. The lowest plate is then set by the running ripple of bits 3 and 4, and plate_excess_v is at most 0.080 V (trim bench, extracted).

Rest node lifting s_n after disable
-----------------------------------

The first rest node was pulled to vdd while en_core was low. After disable, the on plates rose from vdd through their keepers and carried s_n with them through their units, because s_n floats while the tails are off, so s_n reached 1.91 V at tt 370 ns after disable and was still rising (trial deck of the extracted core, code 31). rest is now taken from s_n itself, so the plates draw their charge from s_n, which M2 replaces from the drain, and nothing is pushed above vdd.

Pull-up overrun after disable
-----------------------------

With rest taken from s_n through a 0.15 um PMOS, s_p rose 48 mV above vdd after disable at the fast corner (trim bench at code 28, extracted), because the on plates rose faster than the pull-up could hold s_p, and the off plates on s_p followed. The rest switch is now 0.5 um long, which slows the plates' rise and leaves about 21 mV.

Rest switch too close to the supply tap
---------------------------------------

Lengthened to 0.5 um, the rest switch's diffusion came too close to the vdd tap beside it (difftap.3 in the kit's KLayout deck, diff/tap.3 in Magic). It now sits 0.2 um further in, and the tap column moved out by 0.2 um on each side.

Stronger keepers for the top bits
---------------------------------

Stronger on keepers for bits 3 and 4 were tried to cut the running ripple of their plates. Keepers of 2 and 1 um width at 0.15 um length cut the lowest plate at tt from -69 to -44 mV but raised code 31 by 3.6%, and a milder pair gained 10 mV at slow for 1.45% (trim bench, extracted). The units then load the sources' common mode, which would use up the 2.1% that code 31 keeps over the crossings, so the keepers were left as they were.

Model straight in C against a concave period
---------------------------------------------

The model's period is a straight line in C, fitted exactly at codes 0 and 31, and the transistors' period is concave in C. Over every code at the typical corner (trim bench, extracted core) each femtofarad of bit 2 adds about 7.2 ps from code 0, and about 5.7 ps averaged over the whole array, so the model runs fast between the fitted codes. The core swings its source nodes by about 0.4 V, nearly sinusoidally, against a 4IR of 1.14 V (probe transients of the extracted core, typical corner), because the drains' time constant is a large share of the period, and a faster ramp overshoots the fold by more. Three extractions of the array's capacitance were tried, and each leaves model_agreement above 3% at the typical and fast corners.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Capacitance taken from
     - Worst error, tt
     - Worst error, slow
     - Worst error, fast
   * - 1
     - .ac at 400 MHz at the source node mid-ramp, the other source node held (model bench)
     - 3.61% (code 16)
     - 2.52% (code 16)
     - 5.61% (code 16)
   * - 2
     - the same run at offsets of the source node of up to 0.55 V and at 100 MHz to 1.6 GHz (trial runs against the trim bench's sweep)
     - 2.9% at best
     - not run
     - 5.0% at best
   * - 3
     - .ac driven across both source nodes at the core's balanced operating point, 200 to 600 MHz (trial runs, compared with the model bench's transistor periods)
     - 3.44% (code 8)
     - not run
     - not run

Even bit values fitted to the transistors' own periods would leave about 1.6% at the typical and 2.2% at the fast corner, since T(8) + T(16) - T(0) exceeds T(24). The model now carries a curvature term and takes its bits from the single-bit codes (see Model with a fixed fold loss).

Model with a fixed fold loss
----------------------------

The plan's equation, T = 2·C·(4IR - V_L - κ·(C - C(0)))/I + 2·t_d with V_L a fixed voltage, makes the frequency fall by about 0.9% for 1% more tail current. The extracted core does not follow it. Over ibias from 0.5 to 1.6 times nominal the frequency moved by at most 2.8% at codes 0 and 31, and over ±10% by at most 0.4% from its nominal figure at every fit code (trial decks of the core with its converter load, typical corner). At the same time the peak-to-peak voltage across the timing capacitor grew nearly in proportion to the current (0.566, 0.646 and 0.721 V at 0.9, 1.0 and 1.1 times nominal, code 0), and its peak slope was within 1 to 10% of that of a sine of the same swing and period. The core runs as a quasi-linear oscillator whose swing is limited by the tail current, so the charge on the capacitor and the current that moves it scale together.

Two fits of the plan's equation were tried on the trim bench's sweep of that run. With C(0) and the array's total from the .ac extraction, the curvature that follows the sweep needs t_d = -436 ps. With C(0) and bit 4 from the .ac extraction, no t_d between -300 and +100 ps gives a curvature that also meets code 31. A second bias current cannot separate C from the swing either, because the period has almost no part that follows 1/I.

The model now writes the swing as a share of 4IR, ΔV_C = 4·I·R·(1 - λ - κ·(C - C(0)))·(I/I_fit)^(ν - 1), so V_L = λ·4IR scales with the current. Code 0 sets the scale from its own waveform: C(0) is the tail current over the capacitor's slope at the middle of its swing, λ comes from the swing, and t_d is what the ramp leaves of the half period. The single-bit codes give the bits, code 31 the curvature, and codes 0, 8 and 31 at ibias 10% above nominal the exponent ν. In the sign-off run (model bench, model against extracted) this leaves 1.58% at tt, 0.76% at slow and 0.45% at fast over the seven check codes and code 16 with ibias 10% either side, each worst at code 15, with ν between 1.002 and 1.010.

Planted load fault that no bench could measure
----------------------------------------------

Drain loads drawn 2.85 um wide in both views, the first form of the fault that moves a figure of the model, halve R and raise the core to about 1 GHz at code 0. At the slow and fast corners the converter did not follow the core there, clk_out stayed quiet, and the trim bench stopped without a figure, which the sign-off run does not count as a catch (the first CI run of the fault). The fault now draws the loads 0.69 um wide, which doubles R, and the trim bench repeats a run that holds too few cycles at a longer time, so it measures the slow part that results. trim_accuracy then misses by 49.1% at the slow corner and 5.56% at the fast corner (trim bench on a patched copy).

Partial first window after a release with tck high
--------------------------------------------------

When rst_n or test_en was released while tck was high, the first version of the test mode took the synchroniser's rise from its cleared zero for an edge of tck. The first count then covered part of a window (65 against about 100.6 expected) and count_valid rose after 0.67 of a window (logic bench, model). The tck synchroniser now clears to ones, so a release finds no rising edge and the first window opens on a real edge of tck.

Prescaler too slow for clk_test at the slow corner
--------------------------------------------------

The prescaler of two toggle flip-flops missed its timing at the slow Liberty corner with clk_test at 1.4 ns in every form that was routed (testmode_flow). With an asynchronous clear from the reset synchroniser it missed removal by 0.006 ns, which the flow's repair did not mend. With that clear taken on the clock it missed setup by 0.197 ns, because the reset line drives the whole divided domain, and with a lightly loaded copy of it by 0.104 ns. The prescaler is now a twisted ring of two flip-flops, cleared on clk_test from a register of its own, with nothing between the stages but the clear, and meets setup with 0.196 ns to spare.

Duty cycle moving with process and temperature
----------------------------------------------

With the converter of a PMOS mirror load and a second stage of a PMOS common-source device on a fixed 260 uA sink, the duty cycle at the code that trims each crossing reached 53.2 to 55.7% fast and cold and 45.6 to 47.8% slow and hot over ten samples (a run of the duty bench at the crossings outside CI, extracted core). Trial decks that timed every node of the chain, with the extracted core and the converter's schematic, placed most of it in the converter. Its first stage's output swung nearly rail to rail on the 200 uA tail, so the converter took 250 to 350 ps, and its output rose through the PMOS but fell at the sink's fixed current. The difference of the two delays moved from -6.2 points of duty cycle slow and hot to +0.2 points fast and cold. The loads on the core's drains were unequal as well, since one drain drove the high-swing side of the pair and the other its diode, and the drains' own crossings sat at 50.1 to 52.1%. The kit's latch-based clock gate, whose PMOS have a high threshold, added 1.1 points at the slow corner and about 0.3 at the others.

The converter now has a PMOS diode on each drain of the pair, and its output is pulled up by three times the current of one side and down, through an NMOS mirror, by three times that of the other. It switches where the pair's currents are equal, at the crossing of the drains at every process and temperature, it takes about 150 ps, and both drains of the core see the same load, which puts their crossings at 50.0%. The gate is now the kit's latch followed by a NAND and an inverter of standard-threshold devices, whose weak NAND pull-down centres the whole chain. The figures are in the datasheet and in the entry for DR-25 of the design review.

Duty spread of the drawn converter
----------------------------------

Once the converter was drawn, its duty spread over ten samples doubled, to a sigma of about one point at every corner and crossing (duty bench with the extracted converter). The layout draws every finger as a device of its own, and the turn mirror's fingers were 2 um by 0.15 um, so their threshold mismatch moved the ratio of the pull-down to the pull-up current by several per cent. The schematic's single devices of several fingers had hidden this. The turn mirror is now 8 um by 0.3 um a device, which brings the sigma back to 0.5 to 0.7 points. Longer devices in the PMOS mirrors or the pair, tried on the converter's own bench with each finger as its own device, made the spread wider, because they slow the nodes whose timing sets the edges.

Ratio DAC in the tails
----------------------

The first plan for the spread-spectrum mode stepped the tail current with a DAC of diode units in the bias mirror. The bias bench then measured -0.020 to +0.026 %/% of frequency for each per cent of ibias at the three corners, and codes 0 and 31 moved by at most 2.8% over 0.5 to 1.6 times the nominal bias, because the capacitor's swing grows with the current. A ±4% sweep would have needed the tail current to move by more than a factor of two. Nothing of that DAC was built. The mode acts on the drain loads instead, since 8% more load conductance raised the frequency by 7.5 to 8.3% in trial decks of the schematic core with ideal shunts.

Load shunt switch at one end of its leg
---------------------------------------

With each PMOS switch at the vdd end of its leg, as first planned, the sweep from DAC code 1 to 31 was 6.1% at the fast corner and trim code 0 against 7.9% at trim code 31 (trial decks of the extracted core with the DAC added by hand, the kit's width-specific resistor models). An off switch leaves its drain capacitance behind the whole leg, and near 700 MHz that stub draws a real current from the tap, so every off leg shunts a little and code 1 already runs fast. With the switch at the tap end the switches' capacitance sat on the tap instead and turned the trend round, 9.6% at trim code 0 and 7.3% at trim code 31 at the typical corner. Each switch now sits in the middle of its leg, which gave 7.1 to 8.8% over the three corners and trim codes 0, 16 and 31 in the same decks.

Wide strips for the top legs
----------------------------

Legs 4 and 3 were first single strips 1.41 um and 0.69 um wide, sized so that the five legs were binary at the typical corner. At the slow and fast corners leg 4 then weighed 15.6 and 16.35 times leg 0 (DC runs of the legs with their switches), because the kit's models of the three widths differ in their end resistance and temperature coefficients. Every leg is now built of one unit strip, 0.35 um by 7.17 um, in series for the low bits and in parallel for the high ones, so that the weights are binary at every corner but for the switches' on-resistance, which is binary in width as well.

Load shunt DAC near 700 MHz
---------------------------

Drawn first, the DAC swept 8.5% and 8.9% at trim codes 16 and 31 at the typical corner but only 5.1% at the fast corner and trim code 0, near 700 MHz, and its steps at that corner ran from 0.43 to 2.27 times the mean (ssc bench, extracted). Edits of the extracted netlist placed the cause in the layout's capacitance on the legs' middle nodes (3.6 to 11.3 fF), on the nodes between series strips (about 2 fF each) and between the two taps (12.4 fF). Behind a leg's resistance such a capacitance draws a real current from the tap near 700 MHz, so an off leg shunts a little and bit 0 lost half its weight. The switches now sit between the rows' near ends, the strips' ends carry no metal of their own, and the taps run apart with a vss line between them, which brings the middle nodes to 1.0 to 3.2 fF, the series nodes to 0.7 fF and the taps' coupling to 1.3 fF. The steps are now 0.94 to 1.24 times the mean at every corner, and the sweep at the fast corner and trim code 0 is 6.6%.

That was still below the project's 7%, after three attempts: the switches at the vdd end of the legs (6.1% in trial decks), in the middle (5.1% drawn) and the layout above (6.6%). With every capacitance on the taps and legs removed from the extracted netlist the figure reached only 7.1%, because near 700 MHz less of the period followed the loads. The narrower pair of the entry Core dying away at code 0 when fast, hot and at low supply moved more of the period onto the loads at that code, and the sweep there is now 7.74% (ssc bench, extracted).

Model's temperature as a straight line
--------------------------------------

With λ, κ, t_d, C(0) and the mirror ratio fitted at -40 and 125 C as straight lines through the corner's own value, the fast set ran 10.0% slow at code 0 at 27 C against the whole circuit (model bench, extracted core), while the typical and slow sets stayed within 0.2%. At the fast corner and 125 C the core is close to losing its swing at code 0, so its effective parameters bend strongly between the ends. The fit now takes codes 0 and 31 at the two temperatures of -40, 27 and 125 C that are not the corner's own, and each parameter is a quadratic about 27 C through all three. The fast set is then within 0.04% at codes 0 and 31 at 27 C.

Model's temperature law through codes 0 and 31
-----------------------------------------------

The quadratic laws of the entry above were fitted from codes 0 and 31 alone, and the bits had no law, so the model passed through those two codes at -40 and 27 C and not through the middle. The fast set, whose bits were taken at 125 C where the core nears the end of its swing, ran 12.59% slow at code 12 at -40 C and up to 10.40% slow at codes 3 to 28 at -40 and 27 C against the whole circuit, while the typical and slow sets stayed within 0.56% (model bench with the row model_temperature, extracted core with the 100 um pair). Core runs of the fast corner at -15, 50, 75, 100 and 110 C outside CI showed that even code 0 was 5.9% off at 100 C, because near 125 C C(0), the loss and t_d trade the period between them quickly, so a quadratic in each does not sum to the period. The fit now also takes code 16 at the two other temperatures, which gives one scale of the bits there, and the laws act on the period's three terms in the bits and on t_d, which stay smooth. Every law is checked over -40 to 125 C, and the row model_temperature holds codes 3, 12, 20 and 28 at the two other temperatures and codes 3 and 20 at 75 C to 3%.

Model's delay as a share that scales with R
-------------------------------------------

The first model of the DAC split t_d into a share that scales with R and a rest, fitted from the core at DAC codes 1 and 31 at trim codes 0 and 31. On the schematic core the share came out 1.29 at the slow corner, outside 0 to 1, and the typical corner fitted only when the loss followed R as well (model bench, schematic). The loss and the delay now each follow R by a fitted exponent, μ - 1 and ρ, held to 0 to 2 and -2 to 2. On the extracted core ρ is 0.66, 0.98 and -1.10 at tt, slow and fast. A negative ρ means that the delay grows as the load falls, which the legs' capacitance on the tap may explain, and this has not been shown by a run.

Core dying away at code 0 when fast, hot and at low supply
----------------------------------------------------------

At the fast process, 125 C, 1.62 V and ibias 18 uA, the extracted core with a 100 um pair started at codes 0 and 1 and then died away. At code 0 the differential drain swing fell from 482 mV at 15 ns to 12 mV at 50 ns and to zero, and clk_out stopped about 36 ns after en and stayed high (trial decks of the core with its converter load and of the whole circuit). At 1.98 V code 0 held only 0.10 V. The clock, psens and tempco benches took the frequency over the fourth to eighth cycles after en, while the dying oscillation still switched. At the balanced point of that crossing the pair gave gm·(R ∥ r_o) of 2.8 against 4.3 at the typical corner (operating points of the schematic core), and near 700 MHz the drains' time constant, most of it the pair's gate capacitance, took the rest of the loop gain. In trial decks of the schematic core at that crossing a 1:12 mirror still died and 1:14 held 0.21 V peak to peak on a drain, which the slow corner's tail headroom cannot pay for, while a 60 um pair held 0.33 V, an 80 um pair 0.17 V and a 0.18 um long pair 0.02 V.

The pair is now 60 um wide in 12 fingers, which keeps it near weak inversion at the fold and takes 40% of its gate capacitance off the drains. The narrower pair raised every code by 8 to 11%, so the fixed capacitor went to 172.7 fF and the units to 20.4, 36.8, 71.5, 140.1 and 287.6 fF, bit 4 longer than wide so that the array keeps its width. The DAC's sweep then reached 9.24% at trim code 31, and the legs' unit strips were lengthened from 7.17 to 7.73 um. Outside CI, every code at that crossing and codes 0 to 3 at every corner at both ends of temperature, supply and ibias settle (core with its converter load, extracted, 150 ns runs), at 0.379 V or more on each drain. The row settle_swing holds a full-swing clk_out over the last 20 ns of 200 ns runs at codes 0 and 1 at that crossing, settle_drain holds the drain swing there steady, and tempco and psens take their frequency from the end of 80 ns runs.

