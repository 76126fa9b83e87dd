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
