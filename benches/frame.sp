jamdel frame bench

.include cells/jamdel_column.spice
.include benches/sequencer_drive.spice
.include benches/column_fixture.spice

.model jamdel_sequencer_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sequencer/jamdel_sequencer.vvp" "+first_row=0" "+last_row=31" "+frame_clocks=2048"]

vdd avdd 0 {vdd}

* photocurrents at full rate, 325 to 568 pA down the column
* each row changes while it is in reset in frame 0, by -1.5% to +1.6% in steps of 0.1%
.param frame = {2048*clock}
ipd0 pd0 0 pwl(0 325.000p {clock+(0*64+35)*clock} 325.000p {clock+(0*64+35)*clock+1n} 320.125p)
ipd1 pd1 0 pwl(0 332.839p {clock+(1*64+35)*clock} 332.839p {clock+(1*64+35)*clock+1n} 328.179p)
ipd2 pd2 0 pwl(0 340.677p {clock+(2*64+35)*clock} 340.677p {clock+(2*64+35)*clock+1n} 336.249p)
ipd3 pd3 0 pwl(0 348.516p {clock+(3*64+35)*clock} 348.516p {clock+(3*64+35)*clock+1n} 344.334p)
ipd4 pd4 0 pwl(0 356.355p {clock+(4*64+35)*clock} 356.355p {clock+(4*64+35)*clock+1n} 352.435p)
ipd5 pd5 0 pwl(0 364.194p {clock+(5*64+35)*clock} 364.194p {clock+(5*64+35)*clock+1n} 360.552p)
ipd6 pd6 0 pwl(0 372.032p {clock+(6*64+35)*clock} 372.032p {clock+(6*64+35)*clock+1n} 368.684p)
ipd7 pd7 0 pwl(0 379.871p {clock+(7*64+35)*clock} 379.871p {clock+(7*64+35)*clock+1n} 376.832p)
ipd8 pd8 0 pwl(0 387.710p {clock+(8*64+35)*clock} 387.710p {clock+(8*64+35)*clock+1n} 384.996p)
ipd9 pd9 0 pwl(0 395.548p {clock+(9*64+35)*clock} 395.548p {clock+(9*64+35)*clock+1n} 393.175p)
ipd10 pd10 0 pwl(0 403.387p {clock+(10*64+35)*clock} 403.387p {clock+(10*64+35)*clock+1n} 401.370p)
ipd11 pd11 0 pwl(0 411.226p {clock+(11*64+35)*clock} 411.226p {clock+(11*64+35)*clock+1n} 409.581p)
ipd12 pd12 0 pwl(0 419.065p {clock+(12*64+35)*clock} 419.065p {clock+(12*64+35)*clock+1n} 417.807p)
ipd13 pd13 0 pwl(0 426.903p {clock+(13*64+35)*clock} 426.903p {clock+(13*64+35)*clock+1n} 426.049p)
ipd14 pd14 0 pwl(0 434.742p {clock+(14*64+35)*clock} 434.742p {clock+(14*64+35)*clock+1n} 434.307p)
ipd15 pd15 0 pwl(0 442.581p {clock+(15*64+35)*clock} 442.581p {clock+(15*64+35)*clock+1n} 442.581p)
ipd16 pd16 0 pwl(0 450.419p {clock+(16*64+35)*clock} 450.419p {clock+(16*64+35)*clock+1n} 450.870p)
ipd17 pd17 0 pwl(0 458.258p {clock+(17*64+35)*clock} 458.258p {clock+(17*64+35)*clock+1n} 459.175p)
ipd18 pd18 0 pwl(0 466.097p {clock+(18*64+35)*clock} 466.097p {clock+(18*64+35)*clock+1n} 467.495p)
ipd19 pd19 0 pwl(0 473.935p {clock+(19*64+35)*clock} 473.935p {clock+(19*64+35)*clock+1n} 475.831p)
ipd20 pd20 0 pwl(0 481.774p {clock+(20*64+35)*clock} 481.774p {clock+(20*64+35)*clock+1n} 484.183p)
ipd21 pd21 0 pwl(0 489.613p {clock+(21*64+35)*clock} 489.613p {clock+(21*64+35)*clock+1n} 492.551p)
ipd22 pd22 0 pwl(0 497.452p {clock+(22*64+35)*clock} 497.452p {clock+(22*64+35)*clock+1n} 500.934p)
ipd23 pd23 0 pwl(0 505.290p {clock+(23*64+35)*clock} 505.290p {clock+(23*64+35)*clock+1n} 509.333p)
ipd24 pd24 0 pwl(0 513.129p {clock+(24*64+35)*clock} 513.129p {clock+(24*64+35)*clock+1n} 517.747p)
ipd25 pd25 0 pwl(0 520.968p {clock+(25*64+35)*clock} 520.968p {clock+(25*64+35)*clock+1n} 526.177p)
ipd26 pd26 0 pwl(0 528.806p {clock+(26*64+35)*clock} 528.806p {clock+(26*64+35)*clock+1n} 534.623p)
ipd27 pd27 0 pwl(0 536.645p {clock+(27*64+35)*clock} 536.645p {clock+(27*64+35)*clock+1n} 543.085p)
ipd28 pd28 0 pwl(0 544.484p {clock+(28*64+35)*clock} 544.484p {clock+(28*64+35)*clock+1n} 551.562p)
ipd29 pd29 0 pwl(0 552.323p {clock+(29*64+35)*clock} 552.323p {clock+(29*64+35)*clock+1n} 560.055p)
ipd30 pd30 0 pwl(0 560.161p {clock+(30*64+35)*clock} 560.161p {clock+(30*64+35)*clock+1n} 568.564p)
ipd31 pd31 0 pwl(0 568.000p {clock+(31*64+35)*clock} 568.000p {clock+(31*64+35)*clock+1n} 577.088p)

* reference frame
* Each row first leaves reset half a clock into its slot and integrates 26.5 clocks to its first
* write. These pulses add the charge of the other 2011.5 clocks of a frame in clocks 1 and 2 of
* the row's slot, and frame 0 is then a full frame. The stores start near their written levels.
icharge0 pd0 0 pulse(0 {325.000p*2011.5/2} {(0*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge1 pd1 0 pulse(0 {332.839p*2011.5/2} {(1*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge2 pd2 0 pulse(0 {340.677p*2011.5/2} {(2*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge3 pd3 0 pulse(0 {348.516p*2011.5/2} {(3*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge4 pd4 0 pulse(0 {356.355p*2011.5/2} {(4*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge5 pd5 0 pulse(0 {364.194p*2011.5/2} {(5*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge6 pd6 0 pulse(0 {372.032p*2011.5/2} {(6*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge7 pd7 0 pulse(0 {379.871p*2011.5/2} {(7*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge8 pd8 0 pulse(0 {387.710p*2011.5/2} {(8*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge9 pd9 0 pulse(0 {395.548p*2011.5/2} {(9*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge10 pd10 0 pulse(0 {403.387p*2011.5/2} {(10*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge11 pd11 0 pulse(0 {411.226p*2011.5/2} {(11*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge12 pd12 0 pulse(0 {419.065p*2011.5/2} {(12*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge13 pd13 0 pulse(0 {426.903p*2011.5/2} {(13*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge14 pd14 0 pulse(0 {434.742p*2011.5/2} {(14*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge15 pd15 0 pulse(0 {442.581p*2011.5/2} {(15*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge16 pd16 0 pulse(0 {450.419p*2011.5/2} {(16*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge17 pd17 0 pulse(0 {458.258p*2011.5/2} {(17*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge18 pd18 0 pulse(0 {466.097p*2011.5/2} {(18*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge19 pd19 0 pulse(0 {473.935p*2011.5/2} {(19*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge20 pd20 0 pulse(0 {481.774p*2011.5/2} {(20*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge21 pd21 0 pulse(0 {489.613p*2011.5/2} {(21*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge22 pd22 0 pulse(0 {497.452p*2011.5/2} {(22*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge23 pd23 0 pulse(0 {505.290p*2011.5/2} {(23*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge24 pd24 0 pulse(0 {513.129p*2011.5/2} {(24*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge25 pd25 0 pulse(0 {520.968p*2011.5/2} {(25*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge26 pd26 0 pulse(0 {528.806p*2011.5/2} {(26*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge27 pd27 0 pulse(0 {536.645p*2011.5/2} {(27*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge28 pd28 0 pulse(0 {544.484p*2011.5/2} {(28*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge29 pd29 0 pulse(0 {552.323p*2011.5/2} {(29*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge30 pd30 0 pulse(0 {560.161p*2011.5/2} {(30*64+2)*clock} 1n 1n {2*clock-1n} 1)
icharge31 pd31 0 pulse(0 {568.000p*2011.5/2} {(31*64+2)*clock} 1n 1n {2*clock-1n} 1)
.ic v(pd0)={reset_level} v(pd1)={reset_level} v(pd2)={reset_level} v(pd3)={reset_level} v(pd4)={reset_level} v(pd5)={reset_level} v(pd6)={reset_level} v(pd7)={reset_level} v(pd8)={reset_level} v(pd9)={reset_level} v(pd10)={reset_level} v(pd11)={reset_level} v(pd12)={reset_level} v(pd13)={reset_level} v(pd14)={reset_level} v(pd15)={reset_level}
.ic v(pd16)={reset_level} v(pd17)={reset_level} v(pd18)={reset_level} v(pd19)={reset_level} v(pd20)={reset_level} v(pd21)={reset_level} v(pd22)={reset_level} v(pd23)={reset_level} v(pd24)={reset_level} v(pd25)={reset_level} v(pd26)={reset_level} v(pd27)={reset_level} v(pd28)={reset_level} v(pd29)={reset_level} v(pd30)={reset_level} v(pd31)={reset_level}
.ic v(xcolumn.xpixel0.store)={reset_level-325.000p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel1.store)={reset_level-332.839p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel2.store)={reset_level-340.677p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel3.store)={reset_level-348.516p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel4.store)={reset_level-356.355p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel5.store)={reset_level-364.194p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel6.store)={reset_level-372.032p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel7.store)={reset_level-379.871p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel8.store)={reset_level-387.710p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel9.store)={reset_level-395.548p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel10.store)={reset_level-403.387p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel11.store)={reset_level-411.226p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel12.store)={reset_level-419.065p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel13.store)={reset_level-426.903p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel14.store)={reset_level-434.742p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel15.store)={reset_level-442.581p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel16.store)={reset_level-450.419p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel17.store)={reset_level-458.258p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel18.store)={reset_level-466.097p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel19.store)={reset_level-473.935p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel20.store)={reset_level-481.774p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel21.store)={reset_level-489.613p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel22.store)={reset_level-497.452p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel23.store)={reset_level-505.290p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel24.store)={reset_level-513.129p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel25.store)={reset_level-520.968p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel26.store)={reset_level-528.806p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel27.store)={reset_level-536.645p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel28.store)={reset_level-544.484p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel29.store)={reset_level-552.323p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel30.store)={reset_level-560.161p*2038*clock/photodiode_capacitance}
.ic v(xcolumn.xpixel31.store)={reset_level-568.000p*2038*clock/photodiode_capacitance}

.control
set num_threads=1
save v(out) v(vout_ref) v(lineout1)
tran 100n 1m
let clock = 1/4.096e6
let frame = 2048*clock
let start = clock
let difference = v(vout_ref) - v(out)

* each row in its own slot, frame 1 against frame 0
let error_mv = 0
let worst_row = 0
let row = 0
while row < 32
  let twrite1 = start + row*64*clock + 27*clock
  let twrite2 = start + frame + row*64*clock + 27*clock
  meas tran line1_first_$&row find v(lineout1) at=$&twrite1
  meas tran line1_second_$&row find v(lineout1) at=$&twrite2
  let thold = start + frame + row*64*clock + 9.6e-6
  let tend = start + frame + row*64*clock + 14.3e-6
  meas tran high_$&row max difference from=$&thold to=$&tend
  meas tran low_$&row min difference from=$&thold to=$&tend
  let change = line1_second_$&row - line1_first_$&row
  let error_row = 1e3*max(abs(high_$&row/8 - change), abs(low_$&row/8 - change))
  if error_row > error_mv
    let error_mv = error_row
    let worst_row = row
  end
  let row = row + 1
end
echo "error_mv = $&error_mv"
echo "worst_row = $&worst_row"
.endc
.end
