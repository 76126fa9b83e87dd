# Measurements

The droop, ripple and settle benches write their transient results with the ngspice `write` command, and a post script in this folder turns each record into figures. Every script prints its figures as `name = number` lines on standard output. The signoff flow runs it from the project root with `SIGNOFF_DIR` set to the run folder, and a record name on the command line is taken relative to that folder (the current folder when `SIGNOFF_DIR` is unset).

Options are given as `--name value` or `--name=value`. Times are in seconds.

## Record reader

The three scripts share one reader, `rawfile.tcl`. It accepts both ngspice raw formats, binary (the default, little-endian doubles after the `Binary:` line) and ascii (after `Values:`), as produced by the `write` command (ngspice User's Manual, command "write"). Only real transient records are read, and `time` must be the first variable. A vector can be named with or without the `v()` that ngspice puts around voltage-typed vectors made with `let`, so `store_row3` finds `v(store_row3)`.

A script stops with a one-line message on standard error and a non-zero exit, and prints no figure, when:

- the record is missing,
- it holds fewer points than its `No. Points` line declares, or its binary block is short,
- its header or numbers cannot be parsed, a value is not finite, or time runs backwards,
- it holds complex data,
- a vector that the measurement needs is absent,
- the window of the measurement is not covered by the record.

ngspice can end a run a rounding step short of the stop time (a 10 us run ends at 9.999999999999999e-06 s), so a window edge that overshoots the record by less than a part per billion of the window length is moved onto the last point instead of being refused.

## Droop

`tclsh meas/droop.tcl [--raw droop.raw] [--start 0] [--hold 500e-6]`

The record holds `time` and one or more vectors whose names begin with `store` (for example `store` and `store_row3`). The hold window opens on the first time point at or after `--start` and closes `--hold` later. The droop of each store vector is its value at the close (linearly interpolated) less its value at the opening, and the worst magnitude over the vectors is reported. When two vectors have the same magnitude, the falling one is reported.

| Figure | Unit | Meaning |
| --- | --- | --- |
| `droop_mv` | mV | worst droop magnitude |
| `droop_signed_mv` | mV | droop of that vector, with its sign |

## Supply ripple

`tclsh meas/ripple.tcl --frame T --reference K --measured K1,K2,... --window T1,T2 [--raw ripple.raw] [--start 0] [--gain 8] [--grid 10e-9]`

The record holds `time` and `diff`, the difference output (vout_ref - out) in volts. The run is a sequence of row slots of length `--frame`, and slot k covers start + k frame up to start + (k + 1) frame. The reference slot is recorded without supply ripple and the measured slots with it. Within the hold window (`--window`, measured from the slot start), the error of a measured slot is

error(t) = (diff(slot start + t) - diff(reference start + t)) / gain

sampled every `--grid` (or slightly less, so that both window edges are sampled) with both traces linearly interpolated. The slot error is the worst |error(t)| over the whole window, because the window spans several ripple periods and a single read instant would flatter the result. Slots can be listed in any order, and the per-slot lines are printed in ascending slot order.

| Figure | Unit | Meaning |
| --- | --- | --- |
| `error_mv` | mV | worst slot error, input-referred |
| `error_slot<K>_mv` | mV | error of measured slot K |

The window must lie inside the slot, the reference slot must not be listed as measured, and the window of every slot, the reference included, must lie inside the record.

## Settling

`tclsh meas/settle.tcl --step T [--end T] [--tolerance 0.002] [--raw settle.raw]`

The record holds `time` and `out` in volts. The output step starts at `--step`, and the settling window ends at `--end` (the last point by default).

| Quantity | Definition |
| --- | --- |
| initial | `out` at the last point before the step |
| final | mean of `out` over the 100 ns before the end, to average numerical noise |
| band | tolerance x abs(final - initial) |
| settling time | last instant between step and end where abs(out - final) exceeds the band, with the crossing interpolated, less the step time |

| Figure | Unit | Meaning |
| --- | --- | --- |
| `settle_us` | us | settling time into the band |
| `step_v` | V | final - initial, with its sign |

The script refuses a step smaller than 1 mV, an output that is still outside the band at the end, and an output that is already inside the band at `--step` (the step time is then late).

## Tests

`make test-meas` (or `tclsh tests/run.tcl`) runs every measurement test and ends with a line `N passed, M failed`. It exits non-zero when any test fails.

The test records in `tests/cases` are written by `tests/cases/make_cases.tcl` (`make meas-cases`) in ngspice's own formats, with known ramps, first-order steps and sinusoids, together with truncated and damaged copies. The files `ngspice_rc_*` were written by ngspice from the deck `ngspice_rc.sp` in the same folder, and the reader must reproduce ngspice's own `print` listing of them (`ngspice_rc_print.txt`) to 1e-14 relative.
