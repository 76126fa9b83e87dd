# Jamdel

Jamdel is a temporal-difference pixel column for a head-mounted neural imaging sensor, on SKY130 at 1.8 V. Its 32 pixels each keep the last frame on a 788 fF storage node, and a switched-capacitor amplifier outputs eight times the frame-to-frame change of the pixel signal at 2000 frames/s into a 2 pF ADC input. The amplifier also writes the new frame back into the pixel through a loop closed through the storage follower, so the threshold difference of the two pixel followers never enters the stored frame.

```
             vrst                          one of 32 rows
              |
        rst_n -| pfet_01v8 (reset)
              |
   photodiode +-- pd --[nfet_01v8_lvt follower 1]--[select]--+---------- lineout1
                                                              |
                      wline --[lvt gate, half-size dummies]--+ store (788 fF MIM)
                                                             |
                               [nfet_01v8_lvt follower 2]--[select]--+-- lineout2

   lineout1, lineout2 ---- cascoded nfet_01v8 sinks (jamdel_bias, from iref)

   lineout2 ---- C_in (8 units) ---- sum ----+---- C_f (1 unit) ---- cf
                                             |
   lineout1, lineout2, vref, sum ---[switches]--- PMOS-input folded-cascode OTA --- out (2 pF)
                                                                          \--- wline (write-back)

   jamdel_sequencer (sky130_fd_sc_hd) -> rst_n, select, write, write_n of each row;
                                         autozero, writeback, restore, amplify
```

The difference output is vout_ref - out, which is +8 times the change of lineout1 and is negative for more light.

## Results

From `signoff sim signoff/jamdel.toml` runs of every bench at the four corners on the circuits as committed, 22 December 2026, with mismatch samples and tt-only rows read at tt. The flow's figures come from its run in `make all` on the same day. Every column row is simulated with the amplifier extracted from its drawn layout (`signoff run signoff/jamdel.toml` extracts it) and the pixel, bias block and switch cell as schematics with estimated wire loads. The amplifier's own gain row is simulated on its extracted layout alone. Figures span tt, ss_cold, ss_hot and ff_hot unless the row names one corner.

| Row | Limit | Figure | Corners | Source | Met |
|---|---|---|---|---|---|
| function, rows 0 and 31, steps of both signs | at most 1 mV | 0.060 to 0.140 mV | four | extracted amplifier, schematic pixels, bias and switches | yes |
| frame, 32 rows at 2000 frames/s | at most 1 mV | 0.099 mV | tt | extracted amplifier, schematic pixels, bias and switches | yes |
| step, 1% at 568 pA | at most 1 mV | 0.054 to 0.140 mV | four | extracted amplifier, schematic pixels, bias and switches | yes |
| step_4000, 1% at 568 pA at 4000 frames/s | at most 1 mV | 0.075 to 0.118 mV | four | extracted amplifier, schematic pixels, bias and switches | yes |
| step_mismatch, 10 samples | at most 1 mV each | 0.016 to 0.145 mV | tt | extracted amplifier, schematic pixels, bias and switches | yes |
| gain, slope over 1 to 4 mV | 7.76 to 8.24 | 7.941 to 7.964 | four | extracted amplifier, schematic pixel, bias and switches | yes |
| gain_mismatch, 30 samples | 7.76 to 8.24 each | 7.936 to 7.989 | tt | extracted amplifier, schematic pixel, bias and switches | yes |
| settling to 0.2% into 2 pF | at most 2 us | 0.668 to 0.802 us | four | extracted amplifier, schematic pixel, bias and switches | yes |
| settling_fast (stretch) | at most 1 us | 0.668 to 0.802 us | four | extracted amplifier, schematic pixel, bias and switches | yes |
| droop over 500 us at 70 C, droop bench | at most 2 mV | 0.103 to 0.132 mV | four | schematic pixels and bias | yes |
| droop_low_supply, droop bench at 1.62 V and 70 C | at most 2 mV | 0.137 and 0.389 mV | tt, ff_hot | schematic pixels and bias | yes |
| supply_ripple, 20 mV at 1 MHz | at most 1 mV | 0.472 to 0.501 mV | four | extracted amplifier, schematic pixels, bias and switches | yes |
| offset sigma, 30 samples | at most 4 mV | 0.060 mV | tt | extracted amplifier, schematic pixel, bias and switches | yes |
| power, sequencer included | at most 350 uW | 155.3 uW | tt | routed sequencer in transistors, extracted amplifier, schematic pixels, bias and switches | yes |
| power_4000, at 4000 frames/s | at most 350 uW | 163.8 uW | tt | routed sequencer in transistors, extracted amplifier, schematic pixels, bias and switches | yes |
| noise (stretch), estimate | at most 300 uV rms | 228.3 to 285.9 uV rms | four | extracted amplifier, schematic pixel, bias and switches | yes |
| amplifier_phase_margin | at least 60 deg | 67.2 to 68.8 deg | four | extracted amplifier, schematic bias and switches | yes |
| writeback_phase_margin, out at 2 pF and at its wiring | at least 45 deg | 78.3 to 81.9 deg | four | extracted amplifier, schematic pixel, bias and switches | yes |
| model_agreement, step output | at most 3% | 0.34 to 1.02% | four | model against the step on the extracted amplifier | yes |
| model_gain, the model's amplifier gain | 7.76 to 8.24 | 7.952 | tt | extracted amplifier | yes |
| sequencer_bench, model driven by the sequencer | 0 failures | 0 | tt | RTL and model in Icarus | yes |
| sequencer_reset, unknown outputs | 0 | 0 | tt | RTL in Icarus | yes |
| sequencer_timing | 0 failures | 0 | tt | RTL in Icarus | yes |
| sequencer_setup, slow and fast with 5% derate, 8.192 MHz | at least 0 ns | 103.3 ns | flow corners | stock OpenROAD flow | yes |
| sequencer_hold, slow and fast with 5% derate | at least 0 ns | 0.33 ns | flow corners | stock OpenROAD flow | yes |
| sequencer_routing | 0 violations | 0 | flow | stock OpenROAD flow | yes |
| goal step_with_droop_mv | at most 1 mV | 0.272 mV | worst of each | extracted amplifier, schematic pixels, bias and switches | yes |
| amplifier gain, alone | 7.76 to 8.24 | 7.951 to 7.961 | four | extracted layout | yes |

The droop rows come from the droop bench, which holds a store at 0.86 V and one at 1.28 V while the write line alternates between those two levels through 1 kOhm. In the column the write line rests on vout_ref (0.8 V) between writes, and a store held there falls faster; the sign-off runs give no figure for it. The noise goal of 270 uV is met at tt, ss_cold and ss_hot and missed at ff_hot. The datasheet (doc/datasheet.rst) gives the typical figures with a 4000 frames/s column, the noise terms, the power breakdown and the model's parameters. The four planted faults are each caught: the write-back switch phase by the gain row, one C_in unit's top plate left off the summing node by LVS, the feedback gate on the write-back phase by model_gain, and write held into the gap before restore by sequencer_bench.

![amplifier layout](doc/amplifier_layout.png)

The drawn amplifier covers 13,671 um²: the input pair as a common-centroid quad in its own n-well, the tail, mirror, folding and cascode rows interdigitated with end dummies, and the 5 x 5 array of 100 fF MIM units with C_f at the centre, the 8 C_in units around it and 16 dummies as the ring. The picture is drawn from build/layout/jamdel_amplifier.gds by `make layout-plot`.

## Blocks

| Cell | File | Contents |
|---|---|---|
| jamdel_pixel | cells/jamdel_pixel.spice | reset pfet_01v8, two nfet_01v8_lvt followers with wide lvt select switches, 788 fF cap_mim_m3_1 store, lvt write gate (1.5/0.15 nfet, 8/0.5 pfet) with half-size dummies, pfet wells on a port of their own |
| jamdel_bias | cells/jamdel_bias.spice | strong-inversion mirrors of 1/5 units from the 1 uA reference, the two 3 uA line sinks, the amplifier's 9 uA bias current |
| jamdel_amplifier | cells/jamdel_amplifier.spice, layout/jamdel_amplifier.tcl | PMOS-input folded-cascode OTA (input pair in its own n-well), C_in of 8 units, C_f of 1 unit, 16 dummy units; drawn in Magic |
| jamdel_switches | cells/jamdel_switches.spice | autozero, write-back, restore and amplify switches, write-line park switch, about 15 pF of write-back compensation gates on wline, local phase inverters on avdd |
| jamdel_column | cells/jamdel_column.spice | 32 pixels, bias, switches and amplifier, the pixel-well filter (1 MOhm, 2 pF), estimated line loads and sum-to-inn route |
| jamdel_sequencer | rtl/jamdel_sequencer.sv | row and phase sequencer, 64 clocks a row at 4.096 MHz (2000 frames/s) or 8.192 MHz (4000 frames/s), programmable row window and frame length |
| jamdel_column_model | model/jamdel_column.sv | real-number model of the column, driven by the sequencer's lines, with parameters from block benches |
| jamdel_column_system | model/jamdel_column_system.sv | the sequencer wired to the column model, as the model's benches use it |

## Use

`signoff` is a tool that the project needs: it is the sign-off command installed on the build machine (`signoff help`), and the project neither carries nor wraps it. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

The PDK is read from `$PDK_ROOT` (sky130A). ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, Tcl 8.6 and GNU make are needed.

```
make typical         # builds the sequencer and the layout, runs the whole-column benches at tt
make check           # builds everything, runs the tests, then signoff run on both configurations
make layout          # draws the amplifier in Magic into build/layout/jamdel_amplifier.gds
make layout-plot     # redraws doc/amplifier_layout.png from that GDS with KLayout's Python module
make crossings       # each block's shortest bench at the nine crossings, outside CI
make ripple-sweep    # ripple error from 0.5 to 3 MHz at four phases, at tt, outside CI
make ripple-paths    # ripple error with the ripple on one block's supply at a time, at tt, outside CI
make model-sweep     # the model over the output range and the photocurrent range, outside CI
make model-defaults  # the model's defaults from the model bench at tt, into model/jamdel_column_typical.svh
make plots           # the datasheet's curves from step, droop and settle runs, outside CI
make sequencer-flow  # the sequencer through the stock OpenROAD flow at the slow and fast corners; make all runs it
```

The CI script .ci/run calls `make check`. `make layout` needs Magic and the kit's Magic set-up, `make layout-plot` needs `$PYTHON_EXE` with the klayout module, and the sign-off run uses Magic, Netgen and KLayout for the drawn amplifier. `make crossings`, `make ripple-sweep` and `make ripple-paths` take 10 to 35 minutes each on a few cores, and their results are recorded in the crossings and supply ripple documents. `make model-sweep` reads the parameters that the model bench wrote at tt (`signoff sim signoff/jamdel.toml model --corner tt`). `make plots` installs matplotlib and numpy from PyPI into a venv under build/plots. `make model-defaults` rewrites a committed file, and stops without touching it if the model bench fails or misses a row. The flow needs OpenROAD-flow-scripts at `$FLOW_HOME`, and `make all` runs it once, because the power benches simulate its routed netlist and the flow bench reads its reports.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | the column's datasheet: pins, timing, electrical characteristics, ripple, noise, power, the model |
| doc/design_review.rst | findings of the plan's review, their fixes and the runs that cover them |
| doc/failures.rst | design failures met so far, their causes and fixes |
| doc/crossings.rst | the crossings outside the locked corners and the figures of each block there |
| doc/ripple.rst | the ripple error against frequency and phase, and its breakdown by supply path |
| meas/README.md | the raw-file measurements of droop, supply error and settling |
