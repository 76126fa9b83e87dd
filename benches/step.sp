jamdel step bench

.include cells/jamdel_column.spice
.include benches/sequencer_drive.spice
.include benches/column_fixture.spice

.model jamdel_sequencer_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sequencer/jamdel_sequencer.vvp" "+first_row=0" "+last_row=0" "+frame_clocks=214"]

vdd avdd 0 {vdd}

* photocurrents, ten times 568 pA, row 0 up 1% while it is in reset in frame 1
ipd0 pd0 0 pwl(0 5.68n {clock+(214+35)*clock} 5.68n {clock+(214+35)*clock+1n} 5.7368n)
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

.ic v(pd0)=1.25

.control
set num_threads=1
save v(out) v(vout_ref) v(lineout1) v(lineout2) v(pd0) v(autozero) v(writeback) v(restore) v(amplify)
tran 100n 120u
let clock = 1/4.096e6
let frame = 214*clock
let start = clock
let difference = v(vout_ref) - v(out)

* stored levels at write fall, frames 1 and 2
let twrite1 = start + frame + 27*clock
let twrite2 = start + 2*frame + 27*clock
meas tran line1_frame1 find v(lineout1) at=$&twrite1
meas tran line1_frame2 find v(lineout1) at=$&twrite2
meas tran pd_frame1 find v(pd0) at=$&twrite1

* held output of frame 2
let thold = start + 2*frame + 9.6e-6
let tend = start + 2*frame + 14.3e-6
meas tran difference_high max difference from=$&thold to=$&tend
meas tran difference_low min difference from=$&thold to=$&tend

let change = line1_frame2 - line1_frame1
let error_high = abs(difference_high/8 - change)
let error_low = abs(difference_low/8 - change)
let error_mv = 1e3*max(error_high, error_low)
let change_mv = 1e3*change
let pd_swing_mv = 1e3*(1.25 - pd_frame1)
echo "error_mv = $&error_mv"
echo "change_mv = $&change_mv"
echo "pd_swing_mv = $&pd_swing_mv"

* waveforms for the datasheet
let out = v(out)
let lineout1 = v(lineout1)
let lineout2 = v(lineout2)
let autozero = v(autozero)
let writeback = v(writeback)
let restore = v(restore)
let amplify = v(amplify)
write step.raw difference out lineout1 lineout2 autozero writeback restore amplify
.endc
.end
