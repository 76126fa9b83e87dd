jamdel ripple bench

.include cells/jamdel_column.spice
.include benches/end_rows_drive.spice
.include benches/column_fixture.spice

.model jamdel_sequencer_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sequencer/jamdel_sequencer.vvp" "+first_row=0" "+last_row=0" "+frame_clocks=214"]

* 20 mV at 1 MHz from 37 us before frame 2, after the held output of frame 1
* a frame is 52.246 us, so the ripple phase moves by 89 degrees from one frame to the next
* The start lies a whole number of periods before frame 2, so frames 3 to 6 see the phases that
* frames 4 to 7 saw when the ripple started with frame 3, and the pixel well filter has settled
* before the first write under ripple.
vdd avdd 0 sin({vdd} 0.02 1meg {clock+2*214*clock-37u})

* photocurrents, ten times 568 pA
ipd0 pd0 0 5.68n
ipd1 pd1 0 5.68n
ipd2 pd2 0 5.68n
ipd3 pd3 0 5.68n
ipd4 pd4 0 5.68n
ipd5 pd5 0 5.68n
ipd6 pd6 0 5.68n
ipd7 pd7 0 5.68n
ipd8 pd8 0 5.68n
ipd9 pd9 0 5.68n
ipd10 pd10 0 5.68n
ipd11 pd11 0 5.68n
ipd12 pd12 0 5.68n
ipd13 pd13 0 5.68n
ipd14 pd14 0 5.68n
ipd15 pd15 0 5.68n
ipd16 pd16 0 5.68n
ipd17 pd17 0 5.68n
ipd18 pd18 0 5.68n
ipd19 pd19 0 5.68n
ipd20 pd20 0 5.68n
ipd21 pd21 0 5.68n
ipd22 pd22 0 5.68n
ipd23 pd23 0 5.68n
ipd24 pd24 0 5.68n
ipd25 pd25 0 5.68n
ipd26 pd26 0 5.68n
ipd27 pd27 0 5.68n
ipd28 pd28 0 5.68n
ipd29 pd29 0 5.68n
ipd30 pd30 0 5.68n
ipd31 pd31 0 5.68n

* reference frame
* Row 0 first leaves reset half a clock into its slot and integrates 26.5 clocks to its first
* write. This pulse adds the charge of the other 177.5 clocks of a frame in clocks 1 and 2, and
* frame 0 is then a full frame. The store starts near its written level.
icharge0 pd0 0 pulse(0 {5.68n*177.5/2} {2*clock} 1n 1n {2*clock-1n} 1)
.ic v(pd0)={reset_level} v(xcolumn.xpixel0.store)={reset_level-5.68n*204*clock/photodiode_capacitance}

.control
set num_threads=1
save v(out) v(vout_ref)
tran 50n 329u
let diff = v(vout_ref) - v(out)
write ripple.raw diff
.endc
.end
