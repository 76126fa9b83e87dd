jamdel function bench

.include cells/jamdel_column.spice
.include benches/sequencer_drive.spice
.include benches/column_fixture.spice

.model jamdel_sequencer_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sequencer/jamdel_sequencer.vvp" "+first_row=31" "+last_row=0" "+frame_clocks=214"]

vdd avdd 0 {vdd}

* photocurrents at ten times 568 pA (row 0) and 325 pA (row 31)
* each row steps 1% in frame 2 and back in frame 3, in opposite directions, while it is in reset
.param frame = {214*clock}
.param change0 = {clock+(64+35)*clock}
.param change31 = {clock+35*clock}
ipd0 pd0 0 pwl(0 5.68n {change0+frame} 5.68n {change0+frame+1n} 5.7368n {change0+2*frame} 5.7368n {change0+2*frame+1n} 5.68n)
ipd31 pd31 0 pwl(0 3.25n {change31+frame} 3.25n {change31+frame+1n} 3.2175n {change31+2*frame} 3.2175n {change31+2*frame+1n} 3.25n)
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

.ic v(pd0)=1.25 v(pd31)=1.25

.control
set num_threads=1
save v(out) v(vout_ref) v(lineout1) v(pd0) v(pd31)
tran 100n 279u
let clock = 1/4.096e6
let frame = 214*clock
let start = clock
let difference = v(vout_ref) - v(out)

* stored level at write fall, row 31 in slot 0 and row 0 in slot 1
let k = 1
while k < 5
  let slot = 0
  while slot < 2
    let index = 10*k + slot
    let twrite = start + k*frame + slot*64*clock + 27*clock
    meas tran line1_$&index find v(lineout1) at=$&twrite
    let slot = slot + 1
  end
  let k = k + 1
end
let twrite = start + frame + 27*clock
meas tran pd31_frame1 find v(pd31) at=$&twrite
let twrite = start + frame + 91*clock
meas tran pd0_frame1 find v(pd0) at=$&twrite

* held output against the lineout1 change, frames 2 to 4
let error_mv = 0
let k = 2
while k < 5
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
let pd_swing_row0_mv = 1e3*(1.25 - pd0_frame1)
let pd_swing_row31_mv = 1e3*(1.25 - pd31_frame1)
echo "error_mv = $&error_mv"
echo "pd_swing_row0_mv = $&pd_swing_row0_mv"
echo "pd_swing_row31_mv = $&pd_swing_row31_mv"
.endc
.end
