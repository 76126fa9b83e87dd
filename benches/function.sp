jamdel function bench

.include cells/jamdel_column.spice
.include benches/end_rows_drive.spice
.include benches/column_fixture.spice

.model jamdel_sequencer_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sequencer/jamdel_sequencer.vvp" "+first_row=31" "+last_row=0" "+frame_clocks=214"]

vdd avdd 0 {vdd}

* photocurrents at ten times 568 pA (row 0) and 325 pA (row 31)
* each row steps 1% in frame 1 and back in frame 2, in opposite directions, while it is in reset
.param frame = {214*clock}
.param change0 = {clock+(64+35)*clock}
.param change31 = {clock+35*clock}
ipd0 pd0 0 pwl(0 5.68n {change0} 5.68n {change0+1n} 5.7368n {change0+frame} 5.7368n {change0+frame+1n} 5.68n)
ipd31 pd31 0 pwl(0 3.25n {change31} 3.25n {change31+1n} 3.2175n {change31+frame} 3.2175n {change31+frame+1n} 3.25n)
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

* reference frame
* Each row first leaves reset half a clock into its slot and integrates 26.5 clocks to its first
* write. These pulses add the charge of the other 177.5 clocks of a frame in clocks 1 and 2 of the
* row's slot, and frame 0 is then a full frame. The stores start near their written levels.
icharge31 pd31 0 pulse(0 {3.25n*177.5/2} {2*clock} 1n 1n {2*clock-1n} 1)
icharge0 pd0 0 pulse(0 {5.68n*177.5/2} {66*clock} 1n 1n {2*clock-1n} 1)
.ic v(pd0)={reset_level} v(pd31)={reset_level}
.ic v(xcolumn.xpixel0.store)={reset_level-5.68n*204*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel31.store)={reset_level-3.25n*204*clock/photodiode_capacitance}

.control
set num_threads=1
save v(out) v(vout_ref) v(lineout1) v(pd0) v(pd31)
tran 100n 188u
let clock = 1/4.096e6
let frame = 214*clock
let start = clock
let difference = v(vout_ref) - v(out)

* stored level at write fall, row 31 in slot 0 and row 0 in slot 1
let k = 0
while k < 4
  let slot = 0
  while slot < 2
    let index = 10*k + slot
    let twrite = start + k*frame + slot*64*clock + 27*clock
    meas tran line1_$&index find v(lineout1) at=$&twrite
    let slot = slot + 1
  end
  let k = k + 1
end
let twrite = start + 27*clock
meas tran pd31_frame0 find v(pd31) at=$&twrite
let twrite = start + 91*clock
meas tran pd0_frame0 find v(pd0) at=$&twrite

* held output against the lineout1 change, frames 1 to 3
let error_mv = 0
let k = 1
while k < 4
  let slot = 0
  while slot < 2
    let index = 10*k + slot
    let previous = index - 10
    let thold = start + k*frame + slot*64*clock + 9.6e-6
    let tend = start + k*frame + slot*64*clock + 14.3e-6
    meas tran high_$&index max difference from=$&thold to=$&tend
    meas tran low_$&index min difference from=$&thold to=$&tend
    let change = line1_$&index - line1_$&previous
    let error_high = 1e3*abs(high_$&index/8 - change)
    let error_low = 1e3*abs(low_$&index/8 - change)
    let error_mv = max(error_mv, max(error_high, error_low))
    let slot = slot + 1
  end
  let k = k + 1
end
* identical-frame offset of the darkest (row 31) and brightest (row 0) stored level, frame 3
let offset_dark_mv = 1e3*((high_30 + low_30)/16 - (line1_30 - line1_20))
let offset_bright_mv = 1e3*((high_31 + low_31)/16 - (line1_31 - line1_21))
echo "offset_dark_mv = $&offset_dark_mv"
echo "offset_bright_mv = $&offset_bright_mv"

let pd_swing_row0_mv = 1e3*(1.25 - pd0_frame0)
let pd_swing_row31_mv = 1e3*(1.25 - pd31_frame0)
echo "error_mv = $&error_mv"
echo "pd_swing_row0_mv = $&pd_swing_row0_mv"
echo "pd_swing_row31_mv = $&pd_swing_row31_mv"
.endc
.end
