Supply ripple
=============

The supply_ripple row of the specification puts a 20 mV, 1 MHz sine on the analog supply and holds the worst difference error of two identical frames to 1 mV, input-referred. Two make targets outside CI carry that bench to other ripple frequencies and split its error by the block whose supply carries the ripple. Both run at tt, with the amplifier extracted from its layout and the other blocks as schematics.

Measurement
-----------

Both benches run the whole column as the ripple bench does, with the sequencer RTL through d_cosim, row 0 alone and frames of 214 clocks (52.246 us). Frame 2 is the clean reference and frame 4 is measured. The ripple starts on a rising zero crossing within the first period of frame 3, timed so that it reaches the set phase at the start of frame 4, so every frequency and phase is one run. The supply ripple measurement (meas/ripple.tcl) takes the worst error over the hold window, 9.6 to 14.3 us into the frame, with the options of the supply_ripple row except that frame 4 alone is measured.

For the path breakdown, benches/split_supply.tcl writes copies of the column parent and its fixture to build/ripple/ at make time. Each copy has one supply for the pixels, the bias block, the amplifier and the switch cell (its phase inverters and switch bodies), and one for the row drivers (the kit inverters of jamdel_drive). The reference current source iref hangs on the bias supply. The script stops on any other element that touches avdd, so a new load on the supply can never be left on a clean one. The ripple is put on one supply at a time while the others stay at vdd, and a last run puts it on all five.

.. list-table::
   :header-rows: 1

   * - Target
     - Bench
     - Runs
     - Table
   * - make ripple-sweep
     - benches/ripple_sweep.sp
     - 6 frequencies at 4 phases
     - build/ripple/sweep.txt
   * - make ripple-paths
     - benches/ripple_path.sp
     - 6 supply choices at 4 phases
     - build/ripple/paths.txt

Both targets run `signoff sim` on records/ripple.toml, which includes the sign-off configuration and adds the two benches. Their figures are printed and not judged, because no row names them. RIPPLE_JOBS (3 by default) sets how many simulations run at once. A run that gives no figure shows as failed in its table and fails the target. One run takes 2.6 to 2.9 CPU minutes, so each target takes about 65 to 70 CPU minutes.

The column responds linearly to the ripple, so two phases 180 degrees apart read nearly alike and the four phases sample two independent ones. The worst phase may lie between them, and for a linear response its error is at most the root sum of squares of the 0 and 90 degree figures.

Frequency sweep
---------------

Worst error in mV, input-referred, by ripple frequency and by the ripple's phase at the start of the measured frame. The last column is the worst of the same sweep on the first pixel, whose write gate's pfets had their n-wells on avdd.

.. list-table::
   :header-rows: 1

   * - MHz
     - 0 deg
     - 90 deg
     - 180 deg
     - 270 deg
     - Worst
     - Worst, first pixel
   * - 0.5
     - 0.340
     - 0.555
     - 0.356
     - 0.542
     - 0.555
     - 0.756
   * - 1
     - 0.359
     - 0.270
     - 0.347
     - 0.285
     - 0.359
     - 0.536
   * - 1.5
     - 0.238
     - 0.214
     - 0.251
     - 0.203
     - 0.251
     - 0.253
   * - 2
     - 0.453
     - 0.357
     - 0.440
     - 0.373
     - 0.453
     - 0.580
   * - 2.5
     - 0.612
     - 0.134
     - 0.625
     - 0.153
     - 0.625
     - 0.860
   * - 3
     - 0.225
     - 0.332
     - 0.204
     - 0.316
     - 0.332
     - 0.454

From `make ripple-sweep RIPPLE_JOBS=2` at tt, run on 22 December 2026 (35 minutes) on the circuits before the two-clock restore and the write-back compensation, not on the committed column; the last column from the same target on the first pixel and the schematic amplifier, the same day. Those circuits read 0.36 mV at 1 MHz and tt, against 0.472 mV for the committed column in the supply_ripple row (`signoff sim signoff/jamdel.toml ripple --corner tt`, 22 December 2026), so the table shows where the error comes from and not its present size. In that run the error was not monotonic in frequency. It was largest at 2.5 MHz (0.625 mV) and at 0.5 MHz (0.555 mV), where the ripple sampled at autozero and the ripple read during amplify add nearly in phase. Those frequencies are outside the specification's row and were run at tt alone.

Path breakdown
--------------

Worst error in mV, input-referred, with the 1 MHz ripple on one block's supply. The last column is the first pixel.

.. list-table::
   :header-rows: 1

   * - Rippled supply
     - 0 deg
     - 90 deg
     - 180 deg
     - 270 deg
     - Worst
     - Worst, first pixel
   * - pixels
     - 0.231
     - 0.247
     - 0.221
     - 0.259
     - 0.259
     - 0.446
   * - bias block
     - 0.012
     - 0.014
     - 0.004
     - 0.005
     - 0.014
     - 0.010
   * - amplifier
     - 0.024
     - 0.093
     - 0.034
     - 0.084
     - 0.093
     - 0.060
   * - switch cell
     - 0.066
     - 0.075
     - 0.076
     - 0.065
     - 0.076
     - 0.079
   * - row drivers
     - 0.108
     - 0.064
     - 0.094
     - 0.075
     - 0.108
     - 0.070
   * - all supplies
     - 0.360
     - 0.270
     - 0.345
     - 0.286
     - 0.360
     - 0.534

From `make ripple-paths RIPPLE_JOBS=2` at tt, run on 22 December 2026 (about 30 minutes) on the circuits before the two-clock restore and the write-back compensation, not on the committed column; the last column from the same target on the first pixel and the schematic amplifier, the same day. Those circuits read 0.36 mV with all supplies rippled, against the committed column's 0.472 mV given under the sweep, so the table shows where the error comes from and not its present size. The row of all supplies matches the 1 MHz row of the sweep on the same circuits, which checked the split copies against the column.

On the first pixel the pixels carried 0.446 of the 0.534 mV. The supply reached lineout2 through the drain of the storage follower and, through the junctions and body effect of the write gate's pfets, from their n-wells into the store, about equally. Ripple on lineout2 is sampled at the end of autozero and read again throughout amplify, so the error lies between once and twice its amplitude, depending on the phase. The pixels' pfet wells now hang on avdd through 1 MOhm and 2 pF in the column, which removed the well path. The follower's drain path remains (a longer follower passes nearly as much), and in the table above the row drivers, whose gates couple into a quiet well, are the next largest path.
