jamdel step bench

.include cells/jamdel_column.spice
.include benches/end_rows_drive.spice
.include benches/column_fixture.spice

.model jamdel_sequencer_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sequencer/jamdel_sequencer.vvp" "+first_row=0" "+last_row=0" "+frame_clocks=214"]

* held output, from the start of row 0's slot
.param hold_start = 9.6u
.param hold_end = 14.3u

.include benches/step_fixture.spice
.end
