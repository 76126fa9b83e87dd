jamdel frame bench

.include cells/jamdel_column.spice
.include benches/sequencer_drive.spice
.include benches/column_fixture.spice

.model jamdel_sequencer_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sequencer/jamdel_sequencer.vvp" "+first_row=0" "+last_row=31" "+frame_clocks=2048"]

vdd avdd 0 {vdd}

* photocurrents at full rate, 325 to 568 pA down the column
* each row changes while it is in reset in frame 1, by -1.5% to +1.6% in steps of 0.1%
.param frame = {2048*clock}
ipd0 pd0 0 pwl(0 325.000p {clock+frame+(0*64+35)*clock} 325.000p {clock+frame+(0*64+35)*clock+1n} 320.125p)
ipd1 pd1 0 pwl(0 332.839p {clock+frame+(1*64+35)*clock} 332.839p {clock+frame+(1*64+35)*clock+1n} 328.179p)
ipd2 pd2 0 pwl(0 340.677p {clock+frame+(2*64+35)*clock} 340.677p {clock+frame+(2*64+35)*clock+1n} 336.249p)
ipd3 pd3 0 pwl(0 348.516p {clock+frame+(3*64+35)*clock} 348.516p {clock+frame+(3*64+35)*clock+1n} 344.334p)
ipd4 pd4 0 pwl(0 356.355p {clock+frame+(4*64+35)*clock} 356.355p {clock+frame+(4*64+35)*clock+1n} 352.435p)
ipd5 pd5 0 pwl(0 364.194p {clock+frame+(5*64+35)*clock} 364.194p {clock+frame+(5*64+35)*clock+1n} 360.552p)
ipd6 pd6 0 pwl(0 372.032p {clock+frame+(6*64+35)*clock} 372.032p {clock+frame+(6*64+35)*clock+1n} 368.684p)
ipd7 pd7 0 pwl(0 379.871p {clock+frame+(7*64+35)*clock} 379.871p {clock+frame+(7*64+35)*clock+1n} 376.832p)
ipd8 pd8 0 pwl(0 387.710p {clock+frame+(8*64+35)*clock} 387.710p {clock+frame+(8*64+35)*clock+1n} 384.996p)
ipd9 pd9 0 pwl(0 395.548p {clock+frame+(9*64+35)*clock} 395.548p {clock+frame+(9*64+35)*clock+1n} 393.175p)
ipd10 pd10 0 pwl(0 403.387p {clock+frame+(10*64+35)*clock} 403.387p {clock+frame+(10*64+35)*clock+1n} 401.370p)
ipd11 pd11 0 pwl(0 411.226p {clock+frame+(11*64+35)*clock} 411.226p {clock+frame+(11*64+35)*clock+1n} 409.581p)
ipd12 pd12 0 pwl(0 419.065p {clock+frame+(12*64+35)*clock} 419.065p {clock+frame+(12*64+35)*clock+1n} 417.807p)
ipd13 pd13 0 pwl(0 426.903p {clock+frame+(13*64+35)*clock} 426.903p {clock+frame+(13*64+35)*clock+1n} 426.049p)
ipd14 pd14 0 pwl(0 434.742p {clock+frame+(14*64+35)*clock} 434.742p {clock+frame+(14*64+35)*clock+1n} 434.307p)
ipd15 pd15 0 pwl(0 442.581p {clock+frame+(15*64+35)*clock} 442.581p {clock+frame+(15*64+35)*clock+1n} 442.581p)
ipd16 pd16 0 pwl(0 450.419p {clock+frame+(16*64+35)*clock} 450.419p {clock+frame+(16*64+35)*clock+1n} 450.870p)
ipd17 pd17 0 pwl(0 458.258p {clock+frame+(17*64+35)*clock} 458.258p {clock+frame+(17*64+35)*clock+1n} 459.175p)
ipd18 pd18 0 pwl(0 466.097p {clock+frame+(18*64+35)*clock} 466.097p {clock+frame+(18*64+35)*clock+1n} 467.495p)
ipd19 pd19 0 pwl(0 473.935p {clock+frame+(19*64+35)*clock} 473.935p {clock+frame+(19*64+35)*clock+1n} 475.831p)
ipd20 pd20 0 pwl(0 481.774p {clock+frame+(20*64+35)*clock} 481.774p {clock+frame+(20*64+35)*clock+1n} 484.183p)
ipd21 pd21 0 pwl(0 489.613p {clock+frame+(21*64+35)*clock} 489.613p {clock+frame+(21*64+35)*clock+1n} 492.551p)
ipd22 pd22 0 pwl(0 497.452p {clock+frame+(22*64+35)*clock} 497.452p {clock+frame+(22*64+35)*clock+1n} 500.934p)
ipd23 pd23 0 pwl(0 505.290p {clock+frame+(23*64+35)*clock} 505.290p {clock+frame+(23*64+35)*clock+1n} 509.333p)
ipd24 pd24 0 pwl(0 513.129p {clock+frame+(24*64+35)*clock} 513.129p {clock+frame+(24*64+35)*clock+1n} 517.747p)
ipd25 pd25 0 pwl(0 520.968p {clock+frame+(25*64+35)*clock} 520.968p {clock+frame+(25*64+35)*clock+1n} 526.177p)
ipd26 pd26 0 pwl(0 528.806p {clock+frame+(26*64+35)*clock} 528.806p {clock+frame+(26*64+35)*clock+1n} 534.623p)
ipd27 pd27 0 pwl(0 536.645p {clock+frame+(27*64+35)*clock} 536.645p {clock+frame+(27*64+35)*clock+1n} 543.085p)
ipd28 pd28 0 pwl(0 544.484p {clock+frame+(28*64+35)*clock} 544.484p {clock+frame+(28*64+35)*clock+1n} 551.562p)
ipd29 pd29 0 pwl(0 552.323p {clock+frame+(29*64+35)*clock} 552.323p {clock+frame+(29*64+35)*clock+1n} 560.055p)
ipd30 pd30 0 pwl(0 560.161p {clock+frame+(30*64+35)*clock} 560.161p {clock+frame+(30*64+35)*clock+1n} 568.564p)
ipd31 pd31 0 pwl(0 568.000p {clock+frame+(31*64+35)*clock} 568.000p {clock+frame+(31*64+35)*clock+1n} 577.088p)

.ic v(pd0)=1.25 v(pd1)=1.25 v(pd2)=1.25 v(pd3)=1.25 v(pd4)=1.25 v(pd5)=1.25 v(pd6)=1.25 v(pd7)=1.25 v(pd8)=1.25 v(pd9)=1.25 v(pd10)=1.25 v(pd11)=1.25 v(pd12)=1.25 v(pd13)=1.25 v(pd14)=1.25 v(pd15)=1.25
.ic v(pd16)=1.25 v(pd17)=1.25 v(pd18)=1.25 v(pd19)=1.25 v(pd20)=1.25 v(pd21)=1.25 v(pd22)=1.25 v(pd23)=1.25 v(pd24)=1.25 v(pd25)=1.25 v(pd26)=1.25 v(pd27)=1.25 v(pd28)=1.25 v(pd29)=1.25 v(pd30)=1.25 v(pd31)=1.25

.control
set num_threads=1
save v(out) v(vout_ref) v(lineout1)
tran 100n 1.5m
let clock = 1/4.096e6
let frame = 2048*clock
let start = clock
let difference = v(vout_ref) - v(out)

* each row in its own slot, frame 2 against frame 1
let error_mv = 0
let worst_row = 0
let row = 0
while row < 32
  let twrite1 = start + frame + row*64*clock + 27*clock
  let twrite2 = start + 2*frame + row*64*clock + 27*clock
  meas tran line1_first_$&row find v(lineout1) at=$&twrite1
  meas tran line1_second_$&row find v(lineout1) at=$&twrite2
  let thold = start + 2*frame + row*64*clock + 9.6e-6
  let tend = start + 2*frame + row*64*clock + 14.3e-6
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
