Design review
=============

The column architecture was reviewed before any circuit was designed, by reviewers who had only the specification, the plan and the locked limits. Each finding below was shown with a failing case and fixed in the plan. No limit was eased. Findings 12 and 13 came from a second reading of the plan and the specification, without simulation, and were checked on the circuits as built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The inverting input sits at the lineout2 level during write-back and rejoins the summing node at vref. Its junction, overlap and wire charge lands on C_f, 1.2 to 1.4 mV input-referred at tt and ss_cold, 4 to 10 mV with the pair's well on avdd. It follows the pixel level, so autozero cannot remove it.
     - high
     - Restore phase at clock 29 puts the OTA back in unity gain on vref with the summing node open. Every phase change has a one-clock gap. The input pair's n-well is tied to its source.
     - function row (rows at 325 and 568 pA), step and frame rows
   * - 2
     - The output was vout_ref - 8 x (change) while the rows compare with +8 x the lineout1 change, so the 1% step read an error of 6.2 mV and a gain of -8.
     - high
     - The difference output is vout_ref - out in every bench.
     - step and gain rows
   * - 3
     - A transmission gate of standard devices is below threshold for a store near 1.0 V at ss_cold. Its resistance reaches megohms and the write-back loop rings or never settles.
     - high
     - Gate, dummies and write-back switch are lvt devices, sized for 13 kOhm or less from 0.86 to 1.28 V at ss_cold.
     - writeback_phase_margin row at ss_cold with the store at 0.9 V; the stability bench prints gate_kohm
   * - 4
     - The 1 mV rows had no budget for systematic error. With 60 dB of OTA gain the 0.3 V output move between autozero and amplify costs 0.38 mV.
     - medium
     - A systematic budget of about 0.6 mV, at least 70 dB of DC gain at every corner, a half-size dummy on the autozero switch.
     - step and function rows; the stability bench prints dc_gain_db
   * - 5
     - Select switches with their gates on avdd move their drop with the ripple. A minimum select at 3 uA brought the ripple budget to 1.3 mV.
     - medium
     - Wide nfet_01v8_lvt select switches that drop under 2 mV.
     - supply_ripple row
   * - 6
     - An OTA second pole at 12 MHz passes the 60 degree amplifier row but costs 20 degrees at the 5 MHz write-back crossover.
     - medium
     - OTA second pole above 35 MHz, gate and follower poles above 20 MHz.
     - amplifier_phase_margin and writeback_phase_margin rows
   * - 7
     - The whole-column benches did not say that the sequencer runs in them, and the mapped sequencer in transistors would take about 16 minutes a corner.
     - medium
     - Whole-column benches run the sequencer RTL through d_cosim, with kit inverters as transistors on every control line. Only the power bench runs the mapped netlist.
     - function row at every corner; CI wall time
   * - 8
     - A 205-clock bench frame integrates 3% less charge than the full-rate frame.
     - medium
     - A 214-clock frame with reset released 10 clocks before write falls.
     - step and function benches print the photodiode swing of the reference frame
   * - 9
     - The default gmin of 1e-12 S across every junction puts about 1.6 pA on the store, 0.9 mV of droop a frame.
     - medium
     - gmin is 1e-15 in the configuration's spice options.
     - droop row at 70 C
   * - 10
     - The settling budget left 0.09 us at ss_hot before layout, and only the gain row was planned on the extracted core.
     - medium
     - Size for 0.8 MHz closed-loop bandwidth. The layout key puts every row on the extracted amplifier.
     - settling row; on the extracted amplifier once it is drawn
   * - 11
     - The noise estimate counted the store's kT/C once, although the frame is written twice.
     - low
     - The estimate counts both writes (205 uV in the plan).
     - noise row
   * - 12
     - A pixel that droops 1.5 mV in 500 us at ff_hot passes the 2 mV droop row. The step and function rows use 52.2 us frames and see a tenth of it, and the full-rate frame row runs only at tt and 27 C. At 2000 frames/s and 70 C the droop adds to the difference at once, so identical frames would read about 1.5 mV.
     - medium
     - The project row step_with_droop holds the step error plus the 500 us droop at 70 C to 1 mV at every corner. The droop row stays.
     - step_with_droop row
   * - 13
     - No read instant is defined in the 4.8 us hold. Ripple on lineout2 sampled at autozero and again at the read gives an error between 0.38 and 1.62 times the ripple amplitude, depending on the instant, and changing the supply phase moves both samples together.
     - medium
     - The ripple measurement takes the worst error over the whole hold window, which spans several ripple periods, at each of the four phases.
     - supply_ripple row; the ripple measurement's tests

Review of the first cut
-----------------------

The landed first cut was read as a design review, with its netlists, its benches and a clean-clone sign-off run. The findings below were shown on that design and fixed here. Finding 18 changed only the locked limits, which now hold the sequencer rows at tt alone.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The noise estimate left out the pixel followers, select switches, line sinks and bias chain, which sample their noise at two writes one frame apart, so their flicker noise does not cancel.
     - medium
     - The noise bench holds each phase as a dc configuration, reads every device's .noise density and combines the two writes, the autozero, restore and read samples with the weight of their spacing, with kT/C terms from capacitances measured at each corner. It prints each term and says that the figure is an estimate. The estimate is 359 to 417 uV rms, so the stretch row is printed as missed. The write-back loop's 12 MHz bandwidth sets most of it, and a side run with that loop near 1 MHz gave 280 uV at tt.
     - noise row, with its terms printed
   * - 15
     - The stability bench closed the autozero and amplify loops without the switch cell. In autozero the unity switch drives about 1 pF at the summing node, which adds lag at the autozero crossover, so the printed 72 to 75 degrees overstated the margin.
     - medium
     - Every loop of the stability bench now runs through the switch cell, as in the column. The amplifier margin read 69.8 to 71.4 degrees on the schematic amplifier and reads 65.9 to 69.7 degrees on the extracted one at the crossings.
     - amplifier_phase_margin row
   * - 16
     - The ripple error was run at 1 MHz alone, with 1.8 times of margin, and nothing said where it came from.
     - medium
     - `make ripple-sweep` runs 0.5 to 3 MHz at four phases and `make ripple-paths` puts the ripple on one block's supply at a time. The pixels carried 0.45 of 0.53 mV, through the storage follower's drain and the write gate's n-wells. The pixel wells now hang on a filtered node, and the row reads 0.36 to 0.37 mV.
     - supply_ripple row; both tables in the supply ripple document, with their runs
   * - 17
     - The power bench averaged from a supply ramp, and its first slot drew 3% more than the second.
     - low
     - The transistor sequencer had miscounted with 1 ns clock edges, bypass and a loose reltol, and each first read saw a store far from its pixel level. The clock now has 20 ns edges squared by kit inverters, the solver runs without bypass, the column settles for 5 us with the clock stopped, and the stores start near the level that they are written. The bench prints two whole slots (109.76 and 109.87 uW at tt) and prints power only while the sequencer keeps 64-clock slots.
     - power row

Review of the plan for the drawn core, the model and the flow
-------------------------------------------------------------

The plan for drawing the amplifier, building the column model and running the sequencer through the stock flow was read against the specification, the locked limits and the landed project. Each finding was checked and the plan was fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The bench photodiode is a MIM capacitor, 789 fF at tt but 887 fF and 694 fF at the high and low capacitance corners, so a model that integrates on 788 fF is 12% off at three corners against a 3% row.
     - high
     - The model bench measures the photodiode node's capacitance and reset level at each corner from a pixel with its bench photodiode, and passes them to the model with the other parameters. It reads 790, 889, 889 and 697 fF at tt, ss_cold, ss_hot and ff_hot (`signoff sim signoff/jamdel.toml model -j 4`, 22 December 2026).
     - model_agreement row at every corner, 0.04 to 0.65%
   * - 20
     - Faults rerun their rows at every corner after every other check, and the analog configuration is a second run, so CI could pass 30 minutes.
     - medium
     - The write-back fault is caught by the gain row and the layout fault by LVS, both short. The model fault and the sequencer fault are caught by tt-only rows (model_gain and sequencer_bench). KLU cut the column benches by a fifth without moving their figures. The stage times are recorded with each CI run, and the whole run still takes 34 to 38 minutes, set by the frame bench (Design failures, section "Where the column benches spend their time").
     - CI time
   * - 21
     - Kind models has no lvs check, so a layout fault listed there cannot be caught, and a pair drawn side by side moves no figure.
     - medium
     - The layout fault leaves one C_in unit's top plate off the summing node and is listed in the amplifier's analog configuration, where LVS catches it.
     - fault_layout in signoff/jamdel_amplifier.toml
   * - 22
     - A command bench's netlist holds only the cells in its cell key, and the transistor step uses 128 kit inverters, so a model bench that lists the four blocks stops on an unknown subcircuit. The corners run at once, so a parameter file in the tree could be read by another corner.
     - medium
     - The model bench lists the four blocks and sky130_fd_sc_hd__inv_1 in its cell key, and writes its decks, logs and parameter file in its own run folder.
     - model_agreement row
   * - 23
     - A circuit fault such as a lost C_in unit moves the transistors and the model's block parameters alike, so model_agreement still holds.
     - medium
     - The project row model_gain holds the amplifier gain that the model bench measures to 7.76 to 8.24 at tt. The planted feedback-gate fault gives 3.93 there while the model still agrees within 1.72% (`signoff sim signoff/jamdel.toml model --corner tt` on a patched copy, 22 December 2026).
     - fault_circuit_model, tests/faults/feedback_gate_phase.patch

Review of the drawn amplifier, the model and the flow
-----------------------------------------------------

The landed column, with the amplifier drawn and extracted, the model, the sequencer's flow and the datasheet, was read as a design review and run. The findings below were shown on that design and fixed here.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The power bench ran the Yosys-mapped sequencer, with one clock buffer and no clock tree, as transistors and printed phase_error_clocks = 1.915 at tt, while power_uw was printed whatever the phase error. With a 5 ns maximum step the same netlist ran autozero inside amplify.
     - high
     - The clock's ramps fell between the simulator's steps, so flip-flops latched wrong counts (failure notes, section "Clock edges between breakpoints in the power bench"); the clock now steps on its own corners with 100 ps edges, and a 5 ns maximum step gives the same sequence. The power benches simulate the routed netlist that the flow signs off, built by make before sign-off, and print power only while the slot count and every phase's clocks are within 0.1 clock of the table (0.006 clock at 2000 frames/s, 0.012 at 4000).
     - power and power_4000 rows, which print count_error_clocks and phase_error_clocks
   * - 25
     - The noise stretch row read 359 to 417 uV.
     - medium
     - Compensation gates on wline (about 15 pF) set the write-back loop at 1.4 to 1.9 MHz at both loads, the reference and line sinks run in strong inversion, and the amplifier bias rose to 9 uA. The estimate reads 228 to 286 uV at the four corners, under the row, and over the 270 uV goal at ff_hot (failure notes, section "Noise estimate brought under the stretch row").
     - noise row at every corner, with its terms and the write-back term at both loads printed
   * - 26
     - settling_fast read 1.095 us at ff_hot.
     - medium
     - The amplifier bias rose from 6.0 to 9.0 uA, nine copies of the reference unit, which gives the input pair about a third more transconductance at ff_hot. Settling reads 0.67 to 0.80 us at the four corners.
     - settling_fast row at every corner
   * - 27
     - The output offset moved with the stored level, because out drifted in the open-loop clock after a one-clock restore and dragged the floating inn.
     - low
     - Restore lasts clocks 29 and 30 and ends as amplify begins, so inn is held until the amplify switch closes. At ff_hot the identical-frame offset is 0.098 mV for the darkest row and 0.109 mV for the brightest, 0.011 mV apart.
     - the function bench, which prints the identical-frame offset of its darkest and brightest row
   * - 28
     - The route from the summing node to inn (at least 143 um, 12.5 fF) was in no netlist, and the column netlist said that sum and inn took their wiring from the layout.
     - medium
     - The column netlist and the slot fixture carry 6.5 fF on each side of the amplify switch, with the route described beside them.
     - gain, step and function rows
   * - 29
     - CI took about 250 CPU-minutes, over the two hours that a landing allows on 2 cores.
     - high
     - Whole-column benches start from a charged photodiode and a valid first frame instead of a start-up frame, the offset row runs on a one-row slot bench with the sequencer's phases, benches whose window holds rows 0 and 31 tie the other rows' lines to their levels, the flow runs once in make, and droop_low_supply drops the runs that repeat the droop row. The CPU time of each bench is in the failure notes, section "CPU time of the sign-off run".
     - CI's CPU time, recorded with each run
   * - 30
     - The model's defaults were not typical values, while the datasheet said they were.
     - low
     - The defaults come from model/jamdel_column_typical.svh, which `make model-defaults` writes from the model bench at tt.
     - sequencer bench, which runs on the defaults
   * - 31
     - The README's droop rows named the extracted amplifier, which the droop deck does not hold, and comments in the bias block, the switch cell, the pixel and the layout script were stale or gave no reason.
     - low
     - Corrected. The layout script names the pattern of every matched row and the rule or reason beside each offset.
     - README, cells and layout script
   * - 38
     - The ripple sweep and path tables read as the present column's, and the droop rows omitted the droop bench's conditions.
     - low
     - Both name their circuits and conditions.
     - ripple document, datasheet, README

Review of the plan beyond the specification
-------------------------------------------

The plan for the stretch rows, the 4000 frames/s mode, the drawn pixel and column strip and the column ADC was read by hand calculation and a small loop model. Each finding was checked and the plan was fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - A sampling ADC holds its capacitor off out while it converts, which overlaps write-back, so a write-back loop compensated by out's 2 pF would lose most of its margin.
     - high
     - The compensation gates sit on wline, so the loop keeps 78.3 degrees or more at every corner with out at its own wiring (50 fF) and at 2 pF. The noise bench takes the worse of the two loads.
     - writeback_phase_margin row, four loops in the stability bench; noise row
   * - 33
     - With the ramp at the start of its sweep during comparator autozero, a zero difference read code 0, and rows above the range kept the previous row's code.
     - high
     - The ADC plan parks the ramp at its count-512 level through autozero and closes the latches at count 1023.
     - ADC rows, when the ADC is built
   * - 34
     - A comparator's delay moves its codes by 1 to 2 counts across corners, and a 204.8 MHz counter at 4000 frames/s was covered by nothing.
     - medium
     - The ADC plan judges codes against the same run's zero code and keeps the counter at 102.4 MHz with 9 bits at 4000 frames/s.
     - ADC rows, when the ADC is built
   * - 35
     - The noise allocation started from terms that the filtered design no longer had.
     - medium
     - The design was taken to the measured terms (failure notes, section "Noise estimate brought under the stretch row").
     - noise row
   * - 36
     - The named CI cuts reached about 160 CPU-minutes, not 120.
     - medium
     - Per-bench CPU is measured and recorded, and the cuts of finding 29 were taken.
     - CI's CPU time
   * - 37
     - Autozero at 4000 frames/s lasts 0.98 us, not 0.5 us.
     - low
     - The plan was corrected. The step bench at 8.192 MHz runs every phase at that length.
     - step_4000 row
