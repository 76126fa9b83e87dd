Design failures
===============

Each entry is a failure met while the first cut was designed, with what showed it, its cause and its fix. Its figures come from `signoff sim signoff/jamdel.toml BENCH --corner CORNER` runs of the bench and corner that the entry names, on 21 December 2026, or from single-device operating points in the kit where it says so. The figures of the column as it now stands are in the README, from the full sign-off run.

Store droop from the write gate's n+ junction
---------------------------------------------

The droop bench read 0.58 mV over 500 us at ff_hot and 70 C, within the droop row but three times the 0.2 mV that the systematic budget allows. Both stored levels fell at the same rate, so the write gate's subthreshold current was not the cause. An operating point with the store held at 0.9 V put 0.455 pA into the junction of the 4 um nfet and 0.485 pA into its 2 um dummy, whose source and drain both sit on the store. The p+ junctions give back only 0.06 to 0.18 pA, depending on the corner, so balancing their areas cannot cancel the n+ current. The nfet of the gate was narrowed to 1.5 um and its dummy to 0.75 um. The gate stays under 6 kOhm from 0.86 to 1.28 V at ss_cold, and the droop bench now reads 0.18 to 0.20 mV at tt, ss_hot and ff_hot.

Floating write line dragged the stores
--------------------------------------

In a first transient of the column the stored level of row 0 rose by 63 mV between its write and the next autozero. After a frame that saturated the output at avdd, the floating write line charged towards avdd through the open lvt transmission gate of the write-back switch, and the lvt gate of the pixel, with its gate at avdd and the line near avdd, then leaked into the store. A switch now parks wline on vout_ref whenever write-back is off, which keeps every pixel gate's devices reverse biased by at least 0.34 V.

Restore did not settle in one clock
-----------------------------------

The 1% step read an error of 1.5 mV. In the clock between write-back and restore, the non-inverting input went back to vref while the inverting input still floated at the lineout2 level, so the OTA ran towards its upper rail. Restore then had to slew about 0.7 V in 244 ns, and the inverting input ended 33 mV away from its autozero level, which its 220 fF of gate capacitance turned into an error on C_f. The vref switch is now three switches, one for each of autozero, restore and amplify, so both inputs float on their line levels through the gap and the output stays near the write line level. Restore settles to within 0.1 mV and the step error fell to 0.05 mV at tt.

Write-back margin with the switch cell in the loop
--------------------------------------------------

With the write-back transmission gate of the switch cell placed in the stability bench, the write-back phase margin at ss_cold fell from 52.9 to 48.2 degrees, against 45. Its resistance into the line load adds lag at the 7 MHz crossover. The gate was made twice as wide (8 um nfet and pfet), which gives 51.8 degrees.

Bias block with a zero-current state
------------------------------------

Started from a supply ramp without an operating point, the power bench found the column drawing 2 uW. The cascode gate of the bias block was made by a PMOS mirror whose reference branch had its own cascode biased from that same gate, so the gate, the PMOS reference and the cascode could all rest with no current. The operating point had always found the biased state, which hid the loop. The reference branch of the PMOS mirror now has no cascode and takes its current straight from the iref mirror, so no bias depends on itself and the column starts from a ramp (100.9 uW in the power bench at tt).

Amplifier gain with the output at 1.28 V
----------------------------------------

The OTA gave 69.2 dB at ss_hot with the output at 1.28 V, the top of the write line range, because the PMOS cascodes of the output mirror were near the edge of saturation with 0.34 V left above the output. The cascodes were widened from 12/1 to 24/1, which gives 72.1 dB there and at least 70.5 dB at every corner, with no loss of phase margin.

Amplifier first cut
-------------------

These were met while the OTA was sized, each in the stability bench:

- With a pfet_01v8 reference diode the ibias pin sat at 0.34 V at ss_cold, below the compliance of the bias block's sink. An lvt diode puts it at 0.78 V.
- An lvt input pair 0.5 um long gave 62 to 64 dB, because its output conductance (7.4 uS) loaded the folding node. The pair is 60/1.25.
- An lvt output mirror had about four times the output conductance of a standard device. The mirror uses pfet_01v8.
- With the bottom device of the PMOS cascode-gate stack too wide, the mirror devices fell into triode and the gain at 1.28 V dropped to 47 to 56 dB. A 1.75/1 device sets 0.15 V across them.
- Cascode branches of 6 uA left about 60 dB at 1.28 V. The folding sinks carry 15 uA a side, which leaves 3 uA in each cascode branch.
- Top mirror devices 2 um long lowered the mirror pole and cut the autozero margin to 61 to 64 degrees. They are 12/1.

Column benches too slow
-----------------------

The first step bench took 5 minutes for 120 us. ngspice limits the step to the print step when no maximum is given, so the 10 ns print step held every step to 10 ns, and the clock's 1 ns edges forced four breakpoints in every period. A 100 ns print step and a clock with 40 ns edges bring the step bench to under 2 minutes with the same error within 5 uV. A clock generated on the event side was three times faster again, but ngspice rejected analog steps that the Icarus image had already passed, and the shim reported time reversal errors, which void a run.

Gain bench limited by timestep noise
------------------------------------

With the extracted amplifier, one of 30 mismatch samples of the gain bench read 8.50 against 8.24, and another in an earlier draw read 7.83 while the rest lay between 7.94 and 8.04. Rerun at reltol=1e-4, the first sample read 7.95. The held output of each slot carried up to 0.2 mV, input-referred, of timestep noise from the charge that the switches and the write gate inject, and the least-squares slope over steps of 1 to 4 mV turned that into several percent of gain. The nominal gain at tt read 8.04 at reltol=1e-4, 7.954 at 1e-5 and 7.955 at 1e-6. The slot fixture of the gain and settle benches now sets reltol=1e-5, which costs about 30 s a run, and the 30 samples then lie between 7.887 and 7.974 (`signoff sim signoff/jamdel.toml gain --corner tt`, 22 December 2026, extracted amplifier).

Operating point with nodes that float in reset
----------------------------------------------

The sequencer holds every phase off in reset, so at the operating point the summing node, the feedback plate, both amplifier inputs and all 32 stores are held only by junction leakage, against a gmin of 1e-15 S. Of six offset samples at tt on the previous column, three failed dynamic gmin stepping and one reached its operating point only by ngspice's transient fallback. The column fixture and the slot fixture now give these nodes starting levels by .ic (summing node and inputs at vref, feedback plate at vout_ref, stores at 1.05 V), which hold only for the operating point. The first autozero and write-back of each row set them, before any frame that a bench measures. The same six samples, on the column with the extracted amplifier, then reached their operating point by dynamic gmin stepping alone (`signoff sim signoff/jamdel.toml offset --corner tt --samples 6`, 22 December 2026). The levels are a bench fixture and not part of the column.

Where the column benches spend their time
-----------------------------------------

The step bench at tt takes about 7,400 time points and 21,500 Newton iterations for 120 us. In clocks where no row line moves it still takes about seven time points a clock, because the bench clock's ramps put two breakpoints in every clock and ngspice restarts each step after a breakpoint at a tenth of the next interval. About three quarters of the run is device evaluation and the rest is the sparse solver. KLU, now selected in the column fixture, gives the same step error to seven digits and cut the run from 110 to 89 s beside other runs; the frame bench gives the same error (0.0599 mV at tt). Device bypass cut another quarter but moved the step error from 0.05 to 0.44 mV, so it is not used. Two clock shapes with one breakpoint a clock were tried and dropped. A triangle whose mid-supply crossing falls between breakpoints is seen up to 46 ns late, which moved the step error to 1.5 mV. A bridge with its two thresholds near the corners of the triangle gives an unknown level between them, because XSPICE's analog-to-digital bridge has no hysteresis, and the sequencer stopped.

The frame bench's first 62.5 us at tt alone took 4,788 time points, 16,494 iterations and 57 s, about 2.6 ms an iteration for 4,399 equations. Clocks where no line moves took 11 points each, and clocks where a phase or row line moves took 50 to 75 and held 58% of the points. Edges of 1 ns and 0.1 ns gave 5,878 and 7,108 points. A clock kept inside the Icarus image, which then drives only the phase and row lines, gave 2,670 points and ran the step bench in 67 s instead of 113 s, with an error of 0.0838 mV against 0.0816 mV (ngspice 45 runs of the frame and step decks at tt, 22 December 2026). It was dropped: ngspice calls the image before it rejects a step, the image has by then advanced, and the shim prints a time reversal error at each rejected step, which `signoff sim` takes for a failed run. XSPICE devices make ngspice lower trtol from 7 to 1 for the whole circuit. Setting it back with `set xtrtol=7` cut the step bench's time points from 7,241 to 6,391 and its time by 6%, and moved its error from 0.0816 to 0.0755 mV, so it is not used (ngspice 45 runs of the step deck at tt, 22 December 2026). The breakpoints of the clock and of the row and phase lines, not the truncation error, set the step. The whole CI run therefore still takes 34 to 35 minutes, over the 30-minute aim. The frame bench runs for nearly all of it, and the other benches need about 190 CPU minutes beside it, so even with the frame bench alone on one core the other seven would be busy for about 27 minutes.

Store leakage through the write pfet at the low supply
------------------------------------------------------

At the crossings, the droop bench read 8.3 mV at ff and 28.5 mV at fs, both at 1.62 V and 70 C, against 2 mV. With its gate on write_n at avdd, the 4/0.35 lvt write pfet had only 0.34 V of reverse gate drive from a store or write line at 1.28 V, and the kit's fs corner lowers its threshold by 155 mV. A 0 V probe on every device at the store put 94 pA through that pfet whenever the store and the write line differed, and nothing through the follower's gate or the capacitor. The low store rose only while the bench's repeating write line stood at 1.28 V. The pfet is now 8/0.5, which leaks 3.5 pA there and keeps the gate under 6.5 kOhm at ss_cold, and the droop bench reads 1.17 mV at fs and 0.39 mV at ff (`signoff sim records/crossings.toml droop`, 22 December 2026).

A longer pfet couples more supply ripple into the store, through its body effect on the avdd n-well. A 20/1 device leaked under 1 pA but raised the ripple error at ff_hot from 0.56 to 1.72 mV, and the 8/0.5 device alone gave 0.80 mV. The filtered pixel well below removes that path.

Pfet dummy on before the gate opened
------------------------------------

With the larger write pfet, write fell before write_n had risen through its gate, so the pfet dummy on write turned on while the gate still conducted and took its charge from the write line. The high store then rose by up to 30 mV in the droop bench with a 20/1 pfet. A local inverter on write_n now drives the dummy, which cut the droop at fs from 1.26 to 1.17 mV.

Supply ripple through the pixel wells
-------------------------------------

The path breakdown of the ripple error (`make ripple-paths`, recorded in the supply ripple document) put 0.446 of the 0.534 mV at 1 MHz on the pixels' supply. Half of it reached lineout2 through the drain of the storage follower and half through the n-well junctions and body effect of the write gate's pfets on the store, and the frequency sweep found 0.86 mV at 2.5 MHz. The pixels' pfet wells now hang on avdd through 1 MOhm of res_high_po and 2 pF of MIM in the column, a pole near 80 kHz, and draw only junction leakage. The supply_ripple row read 0.53 to 0.55 mV before and reads 0.36 mV at tt and 0.37 mV at ff_hot with the final pixel (`signoff sim records/crossings.toml ripple --corner tt,ff_hot`, 22 December 2026). A longer storage follower did not help (4/1 and 8/2 still pass 0.9% and 0.66% of the drain's ripple), so the drain path remains.

Amplifier layout
----------------

These were met while the amplifier was drawn, each shown by the analog sign-off run or `signoff extract`:

- In the first floorplan the metal2 buses of the PMOS and NMOS columns reached the same vertical channel lines, which shorted fold1, vcp and vbn, and LVS failed. Each column now has its own channel lines, and a net that both use is joined on metal4 above the rows.
- The ring of dummy capacitors was left unconnected by an ordering error in the script, and LVS still passed, because shorted dummies are dropped. Only a metal3 minimum-area error in DRC showed it. The avss connection is now drawn before the channel lines.
- The input pair's end dummies were first tied to avdd, which would forward-bias them into the pair's own n-well on the tail. They are tied to tail.
- In the amplifier gain bench, resetting only the summing node let the open-loop amplifier drive out to a rail, so C_f held the wrong charge at release and the gain read 8.14 while drifting. A second bench switch holds out on vout_ref during the reset.

Transistor sequencer miscounted in the power bench
--------------------------------------------------

The power bench's first slot drew 3% more than its second. With a 1 ns clock from a long pulse train, ngspice 45 at some edges stepped 4 ns across the corner at the end of the rise, and with bypass=1 and reltol=3e-3 flip-flops of the mapped sequencer latched wrong counts, so slots ran 48 to 51 clocks. The stores also started at 1.05 V and fell towards the write line's park level during the supply ramp, so the first read of each row drove out to a rail. The clock now has 20 ns edges squared by two kit inverters, the bench runs KLU without bypass at the default reltol, the column starts at full supply with its stores and write line at 1.24 V and settles for 5 us with the clock stopped, and the bench prints power only while every slot is 64 clocks long. Two successive slots read 109.76 and 109.87 uW (`signoff sim signoff/jamdel.toml power --corner tt`, 22 December 2026).

Noise estimate above the stretch row
------------------------------------

With every term counted, the noise estimate reads 359 to 417 uV rms at the four corners against the 300 uV stretch row. The write-back loop integrates the white noise of the line sinks, the followers and the amplifier up to its 12 MHz closed-loop bandwidth at each of two uncorrelated writes, which gives about 285 uV at tt, and autozero samples the amplifier and the bias reference over the amplifier's unity-gain bandwidth. Follower flicker noise is only about 19 uV each, and followers with four times the gate area gave 379 uV against 382 uV. Side runs at tt with 8 pF and 20 pF on out during write-back (3.1 and 1.1 MHz of loop bandwidth) gave 301 and 280 uV. The cells were not changed then, because a slower write-back loop had first to be shown to settle in its 3.4 us. The section "Noise estimate brought under the stretch row" gives the levers that were taken later.

Model offset taken at the wrong level
-------------------------------------

The first model bench measured the amplifier's gain and output offset with the slot fixture's photodiode level of 1.0 V, as the gain bench does, and fitted the followers from 0.85 to 1.25 V. The model then read 3.93% from the transistors at ff_hot (-28.00 against -26.94 mV) and 1.22% at tt, against 3%. At ff_hot the step bench reads the photodiode at 0.84 V, because the bench photodiode's capacitance falls to 697 fF there. The output offset moves with the stored level, from -0.04 mV at 1.0 V to -0.75 mV at 0.84 V at ff_hot, while the transistors moved lineout2 by only 0.2% less than lineout1 and the model overstated the lineout1 change by 1.1% through its follower fit. Most of the miss was the offset. The amplifier deck now starts from the brightest level of the specified photocurrents at the corner, computed from the measured capacitance, and the followers are fitted over the specified range of 325 to 568 pA. The model then agrees within 0.04 to 0.65% at the four corners (`signoff sim signoff/jamdel.toml model -j 4`, 22 December 2026).

Noise estimate brought under the stretch row
--------------------------------------------

The noise estimate read 382 uV at tt and 417 uV at ff_hot. A per-device breakdown of the write-back term at tt put the line sinks at 111 uV each, the followers at 95 uV each and the amplifier's ten folding sinks at 150 uV together, all integrated over the 6.4 MHz write-back loop at each of two writes. These levers were tried in turn, each in the noise bench (`signoff sim signoff/jamdel.toml noise`, 22 December 2026):

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ff_hot
     - Kept
   * - four 16/16 nfet gates on wline as write-back compensation, a 1 MOhm and 2 pF filter on the sink gate line, strong-inversion line sinks and reference, 9 uA of amplifier bias, and folding sinks of 6/8 in strong inversion
     - 251 uV
     - 280 uV
     - no: the folding node rose to 0.25 V, and the gain with out at 0.35 V fell from 62.7 to 45 dB at ff_hot
   * - the same with the drawn folding sinks and six compensation gates
     - 254 uV
     - 286 uV
     - yes
   * - a 57 kOhm res_high_po in the autozero path, which band-limits what autozero samples onto the summing node
     - 233 uV
     - 264 uV
     - no, see "Autozero resistor and the simulator's tolerance"
   * - eight compensation gates, no resistor and no sink gate filter
     - 252 uV
     - 284 uV
     - yes

The eight gates (about 15 pF) hold the write-back loop between 1.4 and 1.9 MHz with out at 2 pF or at its own wiring. With the bias block built from unit devices (section "Mirror ratio set by the kit's model bins"), the estimate reads 228 to 286 uV at the four corners, under the 300 uV row and over the 270 uV goal at ff_hot alone. Most of what remains is the amplifier between autozero, restore and the read (145 uV at tt) and the kT/C of the photodiode, the store and the summing node, which together make 145 uV and move only with those capacitors.

Filtered sink gate kicked by the deselected lines
-------------------------------------------------

With a 1 MOhm and 2 pF filter between the reference and the gates of the line sinks and the amplifier bias, the step error rose to 1.26 mV at tt against 1 mV. Between slots no row drives the lines, so the sinks pull them to ground and fall into triode, and their gate-drain capacitance steps the filtered gate down by millivolts. That node recovers with the filter's 2 us time constant, so lineout2 was still 1 mV from its final level when autozero sampled it (`signoff sim signoff/jamdel.toml step --corner tt`, 22 December 2026). The reference and the line sinks now run in strong inversion (1/5 and 3/5 at the same current density), which leaves the reference so little noise that the filter lowered the estimate by only 1 uV at tt (227 against 228 uV). The filter was removed.

Autozero resistor and the simulator's tolerance
-----------------------------------------------

A 57 kOhm resistor in the autozero path cut the estimate by about 25 uV, but it made the amplifier's offset depend on the simulator's tolerance. Between the switch and the summing node it raised the step error from 0.06 to 0.22 mV at tt, because the switch then opened onto a node of a few femtofarads and its half-size dummy on the summing node took back more charge than the switch left there. Between inn and the switch the step error went back to 0.07 mV, but the model bench's amplifier deck, which runs at reltol=1e-5, then read an output offset of +1.21 mV against -0.51 mV without the resistor, and model_agreement missed at 4.0% at tt and 6.3% at ff_hot. At reltol=1e-3, the whole-column benches' setting, the same deck read -0.59 mV with the resistor. The charge that the switch shares through the resistor is a stiff event that the column benches' tolerance does not resolve, so those benches would have understated a 0.2 mV offset (amplifier deck of `signoff sim signoff/jamdel.toml model --corner tt`, rerun by hand at three tolerances, 22 December 2026). The resistor was removed, and two more compensation gates took part of its place.

One-clock restore at 4000 frames/s
----------------------------------

With the sequencer clock at 8.192 MHz, a restore of one clock lasts 122 ns, and the amplifier could not slew out from the write line level back to vref in it. The step at 4000 frames/s read 3.4 to 6.7 mV at the four corners. Restore now lasts clocks 29 and 30, which is 244 ns at 8.192 MHz, as long as the old restore at 4.096 MHz, and the step reads 0.04 to 0.09 mV (a copy of the step deck at the doubled clock, 22 December 2026). The change also closes the open-loop clock between restore and amplify, in which out drifted and dragged the floating inverting input, and the amplify switch's local inverters now keep restore and amplify from overlapping. The identical-frame offset at ff_hot differs by 0.012 mV between the darkest and the brightest row of the function bench. The 1 MHz supply ripple error at ss_cold moved from 0.36 to 0.46 mV on the previous cells, because the inverting input's sample now falls a quarter of a ripple period later.

Gain at the ends of the output range
------------------------------------

The amplifier bias rose from 6.0 to 9.0 uA for settling at ff_hot, and the drawn amplifier's bias stacks were not resized, so the folding node and the mirror devices lose headroom. On the schematic amplifier at ss_hot, the DC gain with out at 0.35 V fell from 61.4 to 51.9 dB and with out at 1.28 V from 72.1 to 67.2 dB (65.0 dB on the extracted amplifier), while it stays at 71 dB or more from 0.5 to 1.1 V, where autozero and amplify work (a copy of the stability bench with its probe offsets moved, 22 December 2026). At 1.28 V only write-back works, and its loop error is the same at both writes of a level. The stacks are to be resized when the amplifier is redrawn.

Clock edges between breakpoints in the power bench
--------------------------------------------------

The power bench read a phase error of 1.915 clocks at tt. Write-back lasted 14 clocks instead of 15 and amplify 27.05 and 26.08 instead of 28, and with a 5 ns maximum step the same netlist ran autozero inside amplify and no restore. After restore grew to two clocks, a rerun ended row 0's select after 15 clocks and never selected row 1. The phase windows were not at fault, since each began half a clock before its slot and held every phase of the table.

The fault was in the simulation, not in the sequencer. The clock rose over 20 ns and was squared by two kit inverters, so the inverters switched between two corners of the source, where ngspice was taking steps of 5 to 11 ns. The edge, the clock buffer and the flip-flops then switched within one step, with trapezoidal ringing after it. When such a step was rejected, the shorter retry started from the rejected solution and kept the latches in its state, so the counter and the row offset jumped ahead. Two toggling flip-flops clocked the same way counted wrongly at trtol=1, at trtol=0.1 and with Gear integration, and correctly with a 10 ps or 100 ps maximum step or with 100 ps edges straight from the source. A pulse source with 100 ps edges skipped the corner at the end of an edge 5 times in 636, and its repeating PWL form 10 times, while a PWL source with every corner written out skipped none (ngspice 45 runs at tt, 22 December 2026).

The control block now writes every corner of the clock into a PWL source with 100 ps edges, and the two inverters drive the sequencer from it, so every flip-flop switches just after a corner, where ngspice restarts with short steps. The bench now runs the routed netlist of the stock flow with its clock tree, port buffers and lumped wire capacitance, over one row slot and the first two clocks of the next. It prints the power only while select, write and write_n of rows 0 and 1 and the four phases each match the slot table within 0.1 clock and pulse once. With the edges on corners, device bypass moved the power by 0.03% and the phase edges by under 0.001 clock and took a quarter off the run, so the bench uses it again. A second deck runs the same fixture at 4000 frames/s.

.. list-table::
   :header-rows: 1

   * - Deck
     - Maximum step
     - count_error_clocks
     - phase_error_clocks
     - Power
   * - power, 2000 frames/s
     - 100 ns
     - 0.0058
     - 0.0058
     - 158.38 uW
   * - power_4000, 4000 frames/s
     - 100 ns
     - 0.0116
     - 0.0117
     - 166.80 uW
   * - power, 2000 frames/s
     - 5 ns
     - 0.0058
     - 0.0058
     - 158.39 uW
   * - power_4000, 4000 frames/s
     - 5 ns
     - 0.0116
     - 0.0117
     - 166.81 uW

The 100 ns rows are from `signoff sim signoff/jamdel.toml power --corner tt` and the same command for power_4000, on 22 December 2026. The 5 ns rows are from the decks of those runs with only the maximum step changed, run in ngspice 45 outside CI.

Mirror ratio set by the kit's model bins
----------------------------------------

The amplifier bias was first a single 7/5 device against the 1/5 reference, meant for 7 uA. It gave 9.06 uA at tt, 8.31 uA at ff_hot and 9.84 uA at ss_cold, because a 7 um device falls in another of the kit's model bins than the 1 um reference, with another threshold. The line sinks (3/5) happened to land within 3% of their ratio. Every mirror device of the bias block is now a copy of the 1/5 reference unit, nine for the amplifier bias and three for each line sink, and the bias reads 8.96 to 8.98 uA at the four corners and each sink unit 1.00 to 1.01 uA (operating points of the bias block with the amplifier, 22 December 2026).
