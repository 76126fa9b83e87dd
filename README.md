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

Schematic figures, with estimated wire loads and junction areas. No block is drawn yet, so no figure comes from an extracted layout.

| Parameter | Limit | Worst | Corner | Best or note |
|---|---|---|---|---|
| Difference error, 1% step at 568 pA (step) | at most 1 mV | 0.113 mV | ff_hot | 0.016 mV at ss_cold |
| Difference error, rows 0 and 31, steps of both signs (function) | at most 1 mV | 0.112 mV | ff_hot | 0.017 mV at ss_cold |
| Difference error, 32 rows at 2000 frames/s (frame) | at most 1 mV | 0.060 mV | tt only |  |
| Gain, slope over 1 to 4 mV | 7.76 to 8.24 | 7.957 | ff_hot | 7.995 at tt |
| Settling to 0.2% into 2 pF | at most 2 us | 1.06 us | ff_hot | 0.80 us at ss_cold |
| Settling to 0.2% (stretch) | at most 1 us | 1.06 us, missed | ff_hot | met at tt, ss_cold, ss_hot |
| Stored-frame droop over 500 us at 70 C | at most 2 mV | 0.204 mV | ff_hot | 0.184 mV at tt |
| Difference error, 20 mV 1 MHz supply ripple | at most 1 mV | 0.547 mV | ff_hot | 0.527 mV |
| Offset sigma, 30 fixed-seed samples | at most 4 mV | 0.048 mV | tt | mean 0.06 mV |
| Power, sequencer included | at most 350 uW | 104.6 uW | tt only | sequencer 3.7 uW |
| Noise estimate, input-referred (stretch) | at most 300 uV rms | 202 uV rms | ff_hot | 178 uV rms at ss_cold |
| Amplifier phase margin, autozero and gain 8 | at least 60 deg | 72.3 deg | ff_hot |  |
| Write-back loop phase margin | at least 45 deg | 51.9 deg | ss_cold | 60.2 deg at ff_hot |
| Step error plus 500 us droop at 70 C (project row) | at most 1 mV | 0.317 mV | worst of each over the corners |  |

From `signoff run signoff/jamdel.toml`, run by `make check` on 21 December 2026 on the circuits of the first commit, at tt, ss_cold, ss_hot and ff_hot. The run ended SIGNOFF OPEN: the model, the sequencer's model bench and its flow rows are not built yet and stand in signoff/pending. The whole CI run (.ci/run on a clean clone) took 35 minutes on 8 cores, set by the 1.5 ms full-rate frame bench, which runs for nearly all of it.

## Blocks

| Cell | File | Contents |
|---|---|---|
| jamdel_pixel | cells/jamdel_pixel.spice | reset pfet_01v8, two nfet_01v8_lvt followers with wide lvt select switches, 788 fF cap_mim_m3_1 store, lvt write gate with half-size dummies |
| jamdel_bias | cells/jamdel_bias.spice | wide-swing cascoded mirrors from the 1 uA reference, the two 3 uA line sinks, the amplifier's bias current |
| jamdel_amplifier | cells/jamdel_amplifier.spice | PMOS-input folded-cascode OTA (input pair in its own n-well), C_in of 8 units, C_f of 1 unit, 16 dummy units |
| jamdel_switches | cells/jamdel_switches.spice | autozero, write-back, restore and amplify switches, write-line park switch, local phase inverters on avdd |
| jamdel_column | cells/jamdel_column.spice | 32 pixels, bias, switches and amplifier, with estimated wire loads |
| jamdel_sequencer | rtl/jamdel_sequencer.sv | row and phase sequencer, 64 clocks a row at 4.096 MHz, programmable row window and frame length |

## Use

`signoff` is a tool that the project needs: it is the sign-off command installed on the build machine (`signoff help`), and the project neither carries nor wraps it. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

The PDK is read from `$PDK_ROOT` (sky130A). ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, Tcl 8.6 and GNU make are needed.

```
make typical    # builds the sequencer and runs the whole-column benches at tt, printing their figures
make check      # builds everything, runs the measurement and sequencer tests, then signoff run on signoff/jamdel.toml
```

The CI script .ci/run calls `make check`.

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | findings of the plan's review, their fixes and the runs that cover them |
| doc/failures.rst | design failures met so far, their causes and fixes |
| meas/README.md | the raw-file measurements of droop, supply error and settling |
