Jamdel temporal-difference pixel column
=======================================

Jamdel is one 32-row column of a temporal-difference image sensor on SKY130 at 1.8 V. Each pixel keeps its last frame on a 788 fF MIM storage node. A switched-capacitor amplifier outputs eight times the frame-to-frame change of the pixel signal into a 2 pF ADC input, at 2000 frames/s, or at 4000 frames/s with the sequencer clock doubled. The same amplifier writes the new frame back into the pixel through a loop closed around the storage follower, so the threshold difference of the pixel's two followers never enters the stored frame or the difference.

Operation
---------

A row is read in a slot of 64 clocks at 4.096 MHz (15.625 us), and 32 slots make a 500 us frame. The sequencer selects the row and runs four amplifier phases in each slot:

- During autozero the amplifier is in unity gain on vref. C_in (8 units of 100 fF) samples the old frame on lineout2, and C_f (one unit) is charged to vout_ref.
- During write-back the summing node floats. The amplifier compares lineout1 (the photodiode follower) with lineout2 (the storage follower) and drives the write line until the two lines are equal. Write falls one clock before the phase ends, and the store keeps the new frame.
- During restore the amplifier returns to unity gain on vref for two clocks, so its inverting input gives back the charge that it took on at the lineout2 level and is held there until amplify begins.
- During amplify the inverting input rejoins the summing node with C_f as feedback, and C_in sees lineout2 move from the old frame to the new one. The output settles and is held for the ADC.

The photodiode is reset during amplify, when lineout1 is not used, and integrates from the end of its reset to the fall of write in the next frame (2038 clocks, 497.6 us, at full rate). The difference output is vout_ref - out, which is +8 times the change of lineout1 and is negative for more light. Every phase change is break-before-make, with a one-clock gap, except restore into amplify. There the switch cell closes the amplify switch two inverter delays after it opens the restore switch, so the inverting input never floats.

.. image:: step_response.png

The step response at tt through row 0's slot in frame 1, from the step bench's stimulus (214-clock frames, a 1% step of ten times 568 pA). The output holds 0.8238 V, a difference of -23.8 mV, for a lineout1 change of -3.068 mV (`signoff sim signoff/jamdel.toml step --corner tt`, run by `make plots` on 22 December 2026). The curves in this datasheet are drawn by doc/plots.py from such runs.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - avdd, avss
     - supply
     - analog supply, 1.62 to 1.98 V
   * - vrst
     - rail
     - photodiode reset level, 1.25 V
   * - vref
     - rail
     - amplifier reference during autozero, restore and amplify, 0.5 V
   * - vout_ref
     - rail
     - output level for a zero difference and write-line park level, 0.8 V
   * - iref
     - input
     - reference current into the bias block, 1 uA
   * - pd[31:0]
     - analog
     - photodiode node of each row
   * - rst_n[31:0], select[31:0], write[31:0], write_n[31:0]
     - input
     - row controls, CMOS levels on avdd
   * - autozero, writeback, restore, amplify
     - input
     - amplifier phases, complements made in the switch cell
   * - out
     - output
     - amplifier output into the 2 pF ADC input
   * - lineout1, lineout2, wline
     - analog
     - column lines, brought out for test

The row and phase inputs come from jamdel_sequencer through one kit inverter (sky130_fd_sc_hd__inv_1) for each line. The reset rail, the two references and the reference current are assumed clean.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - avdd
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - temperature
     - 0 C
     - 27 C
     - 70 C
   * - clock
     -
     - 4.096 or 8.192 MHz
     -
   * - frame rate, 32 rows
     -
     - 2000 or 4000 frames/s
     -
   * - photocurrent
     - 325 pA
     -
     - 568 pA
   * - load on out, amplify
     -
     - 2 pF
     -
   * - load on out, autozero and restore
     - 1.5 pF
     - 2 pF
     -

The write-back loop is compensated on wline and needs nothing on out. The autozero and restore loops are not: with out at its own wiring alone (50 fF) their phase margin is -14 to -5 degrees, and with 1 pF it is 46 to 52 degrees, so an ADC that releases its capacitor from out must leave at least 1.5 pF there through autozero and restore (a copy of the stability bench with out's load changed, 22 December 2026).

Phase timing
------------

Clocks count from the start of the row's slot. Times are given at 4.096 MHz (2000 frames/s) and 8.192 MHz (4000 frames/s).

.. list-table::
   :header-rows: 1

   * - Phase
     - Clocks
     - Time at 2000 frames/s (us)
     - Time at 4000 frames/s (us)
     - Notes
   * - select
     - 0 to 60
     - 0 to 14.9
     - 0 to 7.4
     - lines settle for 4 clocks
   * - autozero
     - 4 to 11
     - 1.0 to 2.9
     - 0.5 to 1.5
     - C_in samples the old lineout2
   * - write-back
     - 13 to 27
     - 3.2 to 6.8
     - 1.6 to 3.4
     - write and write_n from clock 13 to 26
   * - restore
     - 29 to 30
     - 7.1 to 7.6
     - 3.5 to 3.8
     - unity gain on vref, summing node open
   * - amplify
     - 31 to 58
     - 7.6 to 14.4
     - 3.8 to 7.2
     - held for the ADC from 9.6 us (5.4 us at 4000 frames/s)
   * - photodiode reset
     - 33 to 36
     - 8.1 to 9.0
     - 4.0 to 4.5
     - during amplify

The sequencer has a programmable row window (first_row, last_row, which may wrap from row 31 to row 0) and frame length (frame_clocks, 12 bits, where 0 means 4096 clocks). The configuration inputs must be held while the sequencer runs.

Electrical characteristics
--------------------------

Worst and typical figures over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 70 C) and ff_hot (1.98 V, 70 C), with the resistor and capacitor corners following the transistors. Every transistor figure is simulated with the amplifier extracted from its layout (capacitance only) and the pixel, bias block and switch cell as schematics with estimated wire loads. Errors are input-referred. The 4000 frames/s column runs the same column with the sequencer at 8.192 MHz. Unless a row says otherwise, the figures come from `signoff sim signoff/jamdel.toml` runs of each bench at the four corners on 22 December 2026, on the circuits as committed.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Typical (tt)
     - Worst
     - 4000 frames/s, worst
   * - difference error, 1% step at 568 pA
     - 1 mV
     - 0.092 mV
     - 0.140 mV, ff_hot
     - 0.118 mV, ff_hot (tt 0.075 mV)
   * - difference error, rows 0 and 31, steps of both signs at 325 and 568 pA
     - 1 mV
     - 0.093 mV
     - 0.140 mV, ff_hot
     -
   * - difference error, 32 rows at 2000 frames/s
     - 1 mV
     - 0.099 mV
     - tt only
     -
   * - difference error, 1% step, 10 mismatch samples
     - 1 mV
     -
     - 0.016 to 0.145 mV
     -
   * - gain, slope over 1 to 4 mV
     - 7.76 to 8.24
     - 7.959
     - 7.941, ff_hot
     -
   * - gain, 30 mismatch samples
     - 7.76 to 8.24
     -
     - 7.936 to 7.989
     -
   * - gain of the drawn amplifier alone
     - 7.76 to 8.24
     -
     - 7.951 to 7.961
     -
   * - settling to 0.2% into 2 pF
     - 2 us (1 us stretch, 0.9 us goal)
     - 0.716 us
     - 0.802 us, ff_hot
     -
   * - droop over 500 us at 70 C, droop bench
     - 2 mV
     - 0.117 mV
     - 0.132 mV, ff_hot
     -
   * - droop over 500 us at 70 C and 1.62 V, droop bench
     - 2 mV
     - 0.137 mV
     - 0.389 mV, ff_hot
     -
   * - difference error, 20 mV 1 MHz supply ripple
     - 1 mV
     - 0.472 mV
     - 0.501 mV, ff_hot
     -
   * - offset sigma, 30 mismatch samples
     - 4 mV
     - 0.060 mV
     - tt only
     -
   * - power, sequencer included
     - 350 uW
     - 155.3 uW
     - tt only
     - 163.8 uW, tt only
   * - amplifier phase margin, autozero and gain 8, 2 pF
     - 60 deg
     - 68.6 deg
     - 67.2 deg, ss_hot
     -
   * - write-back loop phase margin, out at 2 pF and at its own wiring
     - 45 deg (55 deg goal)
     - 81.6 deg
     - 78.3 deg, ss_cold
     -
   * - model against transistors, step output
     - 3%
     - 0.84%
     - 1.02%, ff_hot
     -
   * - noise, input-referred estimate (stretch)
     - 300 uV rms (270 uV goal)
     - 252 uV rms
     - 286 uV rms, ff_hot
     -

The drawn amplifier's own gain comes from `signoff sim signoff/jamdel_amplifier.toml amplifier_gain` on the same day. The droop rows come from the droop bench, which holds two pixels and the bias block without the amplifier: a store at 0.86 V and one at 1.28 V, with the write line alternating between those two levels through 1 kOhm and the pfet wells on avdd. In the column the write line rests on vout_ref (0.8 V) between writes, and the wells hang on avdd through 1 MOhm and 2 pF. A store held there falls faster than in the bench, and the sign-off runs give no figure for it. The power figures come from the power benches, which run the sequencer's routed netlist as transistors. The sequencer rows are listed under Sequencer below.

.. image:: settling.png

Settling of the output into 2 pF after a 0.71 V step at tt and ss_hot, with the 0.2% band (settle bench, `make plots`, 22 December 2026). It settles in 0.716 us at tt and 0.768 us at ss_hot.

.. image:: droop.png

Droop of a store at 0.86 V and one at 1.28 V over a 500 us frame at 70 C, at tt and ff_hot, in the droop bench, whose write line alternates between those two levels (`make plots`, 22 December 2026). Both stores fall, by 0.116 and 0.117 mV at tt and by 0.130 and 0.132 mV at ff_hot. A store held in the column, where the write line rests on vout_ref between writes, falls faster.

Supply ripple
-------------

The 1 MHz ripple row reads 0.470 to 0.518 mV on the circuits as committed, against 0.358 to 0.372 mV before the two-clock restore and the write-back compensation (Design failures, section "One-clock restore at 4000 frames/s"). The frequency sweep and the path breakdown below were run on the earlier circuits and not again, so they show where the error comes from but not its present size. The ripple error against ripple frequency and phase, from `make ripple-sweep` at tt (22 December 2026, earlier circuits), is largest at 2.5 MHz (0.625 mV) and 0.5 MHz (0.555 mV), where the ripple sampled at autozero and the ripple read during amplify add nearly in phase.

.. image:: ripple.png

With the 1 MHz ripple on one block's supply at a time (`make ripple-paths` at tt, 22 December 2026, earlier circuits), the worst error over the four phases is:

.. list-table::
   :header-rows: 1

   * - Rippled supply
     - Worst error
   * - pixels
     - 0.259 mV
   * - row drivers
     - 0.108 mV
   * - amplifier
     - 0.093 mV
   * - switch cell
     - 0.076 mV
   * - bias block
     - 0.014 mV
   * - all supplies
     - 0.360 mV

The pixels' path is the storage follower's drain. Their pfet wells hang on avdd through 1 MOhm and 2 pF in the column, which removed the well path.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an estimate. The noise bench holds each phase as a DC configuration, takes every device's .noise density, and combines the samples of the two writes, autozero, restore and the read with the weight of their spacing, adding the kT/C terms of capacitances measured at the corner. The write-back loop runs with out at 2 pF and at its own wiring (50 fF), and the worse of the two is taken. The terms at tt, input-referred (`signoff sim signoff/jamdel.toml noise`, 22 December 2026):

.. list-table::
   :header-rows: 1

   * - Term
     - uV rms
     - Allocation
   * - pixel followers, select switches and line sinks, at the two writes (write_pixel_uv)
     - 91.7
     - 150 for both write terms
   * - amplifier, switches and bias, at the two writes (write_amplifier_uv)
     - 71.2
     -
   * - amplifier, switches and bias, between autozero, restore and the read (amplifier_uv)
     - 142.0
     - 110 with the two kT/C terms below
   * - summing node kT/C at the end of autozero (input_cap_uv)
     - 74.8
     -
   * - inverting input kT/C at the end of restore (restore_uv)
     - 29.7
     -
   * - storage follower, its select switch and line sink, between autozero and the read (read_uv)
     - 88.4
     - 80
   * - photodiode reset kT/C, two frames (reset_uv)
     - 89.5
     - 90
   * - store kT/C, two writes (store_uv)
     - 87.0
     - 87
   * - total
     - 252.0
     - about 240

The two write terms together read 111.0 uV with out at 2 pF and 116.1 uV with out at its own wiring. About 15 pF of nfet gates on wline set the write-back loop at 1.4 to 1.9 MHz at either load. The estimate reads 228.3, 252.0, 259.9 and 285.9 uV at ss_cold, tt, ss_hot and ff_hot, under the 300 uV stretch row everywhere and over the 270 uV goal at ff_hot alone. Most of what remains is the amplifier between autozero, restore and the read, which is set by the drawn amplifier's folding sinks and input pair, and the kT/C of the photodiode, the store and the summing node.

Power
-----

The power benches run the column with the sequencer's routed netlist from the stock flow (clock tree, port buffers and the wire capacitance of its SPEF) as transistors, over one whole row slot after the column has settled, at tt. They print power only while the slot is 64 clocks long and every line of the slot table is within 0.1 clock of its place (0.006 clock at 2000 frames/s, 0.012 clock at 4000 frames/s).

.. list-table::
   :header-rows: 1

   * - Part
     - 2000 frames/s
     - 4000 frames/s
   * - column (pixels, bias, switches, amplifier, row drivers)
     - 148.1 uW
     - 149.4 uW
   * - sequencer
     - 7.2 uW
     - 14.3 uW
   * - total
     - 155.3 uW
     - 163.8 uW

The amplifier, its bias and one selected pixel draw 78.0 uA at tt in an operating point, against 53.4 uA with the 6 uA amplifier bias that the column had before, which is most of the rise from 109.8 uW. At 4000 frames/s the photocurrents are doubled, so the frame's charge is the same.

Sequencer
---------

jamdel_sequencer (rtl/jamdel_sequencer.sv) drives the row and phase lines from one clock of 4.096 MHz (2000 frames/s) or 8.192 MHz (4000 frames/s) and an asynchronous active-low reset, in which every output is inactive (rst_n, select, write and the four phases low, write_n high). Its testbenches run in Icarus and its layout runs through the kit's stock OpenROAD flow.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Result
   * - timing of every line against the phase table, clock by clock, three windows and frame lengths (sequencer_timing)
     - 0 failures
     - 0
   * - unknown outputs after reset and through the first two frames (sequencer_reset)
     - 0
     - 0
   * - the model driven by the sequencer: each row's held difference within 1 mV of eight times its lineout1 change, the phase order and the one-clock gaps, for rows 0 to 31 at 2048 clocks, rows 5 to 12 at 600, rows 28 to 3 at 512 and rows 31 to 0 at 214 (sequencer_bench)
     - 0 failures
     - 0
   * - setup slack at 8.192 MHz, worst of ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate (sequencer_setup)
     - 0 ns or more
     - 103.3 ns
   * - hold slack, the same corners (sequencer_hold)
     - 0 ns or more
     - 0.33 ns
   * - violations after detailed routing (sequencer_routing)
     - 0
     - 0

The flow (flow/sequencer_flow.tcl, run once by `make all` before sign-off) reads the SystemVerilog through read_slang and times it at the 8.192 MHz clock of 4000 frames/s, which covers 2000 frames/s. It places 767 instances, 5,365 um² of cells on a 9,194 um² die, and takes about 3.4 minutes on 2 cores. Inputs and outputs carry 5 ns of delay outside the block for the column's inverters and lines, counted from the registers' mean clock arrival. The kit has no timing view at 1.98 V, so the fast corner is timed at 1.95 V. The tightest hold check is the release of reset at the fast corner. The flow bench reads the flow's reports and fails if they were built from other sources than the ones checked out. flow/sequencer_spice.tcl turns the routed netlist into the transistor netlist that the power benches simulate. Figures from the flow run of 22 December 2026.

Column model
------------

model/jamdel_column.sv is a real-number SystemVerilog model of the column (module jamdel_column_model) with the column's row and phase inputs, so it is driven by jamdel_sequencer exactly as the transistors are, and a wrong phase order shows in its output. Its outputs out, lineout1, lineout2 and wline are reals in volts.

.. list-table::
   :header-rows: 1

   * - Equation
     - Parameters
   * - pd = reset_level while rst_n is low, then falls by I x t / C
     - photodiode_capacitance, reset_level
   * - lineout1 = g1 x pd - shift1, lineout2 = g2 x store - shift2, for the selected row
     - follower1_gain, follower1_shift, follower2_gain, follower2_shift
   * - at the close of the write gate, the store takes the level that brings lineout2 onto lineout1, plus the residue
     - writeback_residue
   * - the held store moves at its droop rate
     - droop_rate
   * - out = vout_ref - A x (lineout2 - lineout2 at the end of autozero) + offset during amplify
     - amplifier_gain, output_offset
   * - out approaches its target with a time constant, limited to a slew rate
     - settling_time_constant, slew_rate

The model bench (benches/model.tcl, the bench model of signoff/jamdel.toml) measures the parameters at each corner from block simulations: the photodiode node with its bench photodiode, a DC sweep of the two followers with their sinks over the photodiode range of 325 to 568 pA, the amplifier with its switches in the slot fixture at the brightest level, and a held store. It writes them to parameters.txt in its run folder, runs the model on the step bench's stimulus in Icarus, simulates the transistor step, and prints error_pct. The table comes from `signoff sim signoff/jamdel.toml model` at the four corners on 22 December 2026.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - photodiode_capacitance (fF)
     - 790.2
     - 889.5
     - 889.1
     - 696.5
   * - follower1_gain
     - 0.862
     - 0.860
     - 0.860
     - 0.862
   * - amplifier_gain
     - 7.952
     - 7.952
     - 7.959
     - 7.942
   * - output_offset (mV)
     - -0.52
     - -0.29
     - -0.27
     - -0.77
   * - settling_time_constant (ns)
     - 114
     - 107
     - 123
     - 128
   * - slew_rate (V/us)
     - 60
     - 33
     - 32
     - 79
   * - droop_rate (mV/ms)
     - 0.03
     - 0.17
     - -0.21
     - -0.26
   * - error_pct against the transistors
     - 0.84
     - 0.69
     - 0.34
     - 1.02

To use the model, instantiate jamdel_column_system (model/jamdel_column_system.sv), which wires jamdel_sequencer to jamdel_column_model as instances sequencer and model, set each row's photocurrent with the model's task set_photocurrent(row, amperes) (column.model.set_photocurrent for an instance named column), and pass a parameter file with the plusarg +parameters=FILE (lines `name value` in SI units; an unknown name or an unreadable line stops the run). A parameter that the file does not name keeps its default. The measured parameters default to their tt figures from the model bench, and vout_ref and vref to 0.8 and 0.5 V. The task set_row_offset(row, offset1, offset2) adds a follower offset to a row. model/jamdel_column_step_tb.sv, model/jamdel_column_sweep_tb.sv and tests/sequencer/jamdel_column_tb.sv are examples.

The defaults are kept in model/jamdel_column_typical.svh, which the model includes, so the model directory must be on the include path (-I model in Icarus, +incdir+model in other simulators). `make model-defaults` runs the model bench at tt (`signoff sim signoff/jamdel.toml model --corner tt`) and writes the file from its parameters.txt. The target stops and leaves the file unchanged if the bench fails or one of its rows is missed. The committed defaults come from the run of 22 December 2026, in which the model agreed with the transistors to 0.84%.

Records too long for CI use the model. `make model-sweep` runs it with the parameters that the model bench measured at tt and writes two tables under build/model/. Over the whole output range (lineout1 changes of -56 to +56 mV, out from 0.355 to 1.245 V) the difference error runs from -0.273 to +0.402 mV, which is a straight line of slope 7.952 and intercept 0.516 mV, the model's gain and output offset. The model is linear by its equations, so this record shows the gain and offset and nothing of the transistors' own nonlinearity, and the read falls about 56 settling time constants into amplify, so settling and slew do not show either. At full rate, with the 32 rows spread from 325 to 568 pA and each stepping by 1%, the error runs from 0.065 to 0.073 mV (`make model-sweep`, 22 December 2026, parameters from `signoff sim signoff/jamdel.toml model --corner tt` on the circuits as committed).

.. image:: gain_linearity.png

The difference error of the model over the output range at tt.

Open items
----------

Every row of the specification is built and met, and signoff/pending holds no row. These are still open:

.. list-table::
   :header-rows: 1

   * - Item
     - Status
   * - noise goal, 270 uV rms
     - met at tt, ss_cold and ss_hot, missed at ff_hot (286 uV). The 300 uV stretch row is met at every corner and crossing.
   * - autozero and restore with out released
     - the two loops need at least 1.5 pF on out (see Operating conditions), which the ADC plan must keep there
   * - gain at the ends of the output range
     - at ss_hot, 51.9 dB with out at 0.35 V on the schematic amplifier and 66.2 dB at 1.28 V on the extracted one, because the amplifier's bias stacks were drawn for 6 uA and it now runs at 9 uA (Design failures, section "Gain at the ends of the output range")
   * - layout of the pixel, bias block and switch cell
     - not drawn. Only the amplifier and its capacitor array are drawn and extracted, and the other blocks are simulated as schematics with estimated wire loads.
