* 1% step of row 0 after an identical frame, for the step benches at both frame rates
* the bench sets hold_start and hold_end from the slot start, clock if not 4.096 MHz, and the model
* jamdel_sequencer_rtl with rows 0 to 0 and 214 clocks a frame

vdd avdd 0 {vdd}

* photocurrents, ten times 568 pA, row 0 up 1% while it is in reset in frame 0
ipd0 pd0 0 pwl(0 5.68n {36*clock} 5.68n {36*clock+1n} 5.7368n)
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
* Row 0 first leaves reset half a clock into its slot, so it integrates 26.5 clocks to its first
* write. This pulse adds the charge of the other 177.5 clocks of a frame in clocks 1 and 2, and
* frame 0 is then a full frame. The store starts near its written level.
icharge0 pd0 0 pulse(0 {5.68n*177.5/2} {2*clock} 1n 1n {2*clock-1n} 1)
.ic v(pd0)={reset_level} v(xcolumn.xpixel0.store)={reset_level-5.68n*204*clock/photodiode_capacitance}

.csparam clock = {clock}
.csparam hold_start = {hold_start}
.csparam hold_end = {hold_end}
.csparam reset_level = {reset_level}

.control
set num_threads=1
let frame = 214*clock
let start = clock
let stop = start + frame + hold_end + 1e-6
let print_step = 0.4096*clock
save v(out) v(vout_ref) v(lineout1) v(lineout2) v(pd0) v(autozero) v(writeback) v(restore) v(amplify)
tran $&print_step $&stop
let difference = v(vout_ref) - v(out)

* stored levels at write fall, frames 0 and 1
let twrite0 = start + 27*clock
let twrite1 = start + frame + 27*clock
meas tran line1_frame0 find v(lineout1) at=$&twrite0
meas tran line1_frame1 find v(lineout1) at=$&twrite1
meas tran pd_frame0 find v(pd0) at=$&twrite0

* held output of frame 1
let thold = start + frame + hold_start
let tend = start + frame + hold_end
meas tran difference_high max difference from=$&thold to=$&tend
meas tran difference_low min difference from=$&thold to=$&tend

let change = line1_frame1 - line1_frame0
let error_high = abs(difference_high/8 - change)
let error_low = abs(difference_low/8 - change)
let error_mv = 1e3*max(error_high, error_low)
let change_mv = 1e3*change
let pd_swing_mv = 1e3*(reset_level - pd_frame0)
echo "error_mv = $&error_mv"
echo "change_mv = $&change_mv"
echo "pd_swing_mv = $&pd_swing_mv"
echo "difference_high = $&difference_high"
echo "difference_low = $&difference_low"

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
