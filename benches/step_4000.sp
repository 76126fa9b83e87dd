jamdel step bench at 4000 frames/s

.include cells/jamdel_column.spice
.include benches/end_rows_drive.spice
.include benches/column_fixture.spice

.model jamdel_sequencer_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sequencer/jamdel_sequencer.vvp" "+first_row=0" "+last_row=0" "+frame_clocks=214"]

* twice the clock, so every phase and the frame take half as long
.param clock = {1/8.192e6}

* held output, from the start of row 0's slot
* The step bench's window at this clock would open 1 us into amplify, where the output is still
* settling by up to 50 uV, input-referred. It opens 1.6 us in, and closes with the scaled window.
.param hold_start = 5.4u
.param hold_end = 7.15u

.include benches/step_fixture.spice
.end
