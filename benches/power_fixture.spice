* whole column with the routed sequencer in transistors, 64 clocks a row and 2048 a frame
* the bench sets the frame rate (.param frame_rate)

.include cells/jamdel_column.spice
.include build/sequencer/jamdel_sequencer_final.spice

.param clock = {1/(2048*frame_rate)}
.param start = 5u
.csparam clock = {clock}
.csparam start = {start}
.csparam clock_high = {dvdd}

* supplies
* the sequencer's supply node is vccd, because in hsa mode a node named dvdd on a line with
* braces is read as the parameter dvdd
vdd avdd 0 {vdd}
vsequencer vccd 0 {dvdd}

* rails
vrst_source vrst_source 0 1.25
rvrst vrst_source vrst 100
vref_source vref_source 0 0.5
rvref vref_source vref 100
vout_ref_source vout_ref_source 0 0.8
rvout_ref vout_ref_source vout_ref 100
iref avdd iref 1u

* photodiodes at full rate, the same charge a frame at every frame rate
ipd0 pd0 0 {325.000p*frame_rate/2000}
ipd1 pd1 0 {332.839p*frame_rate/2000}
ipd2 pd2 0 {340.677p*frame_rate/2000}
ipd3 pd3 0 {348.516p*frame_rate/2000}
ipd4 pd4 0 {356.355p*frame_rate/2000}
ipd5 pd5 0 {364.194p*frame_rate/2000}
ipd6 pd6 0 {372.032p*frame_rate/2000}
ipd7 pd7 0 {379.871p*frame_rate/2000}
ipd8 pd8 0 {387.710p*frame_rate/2000}
ipd9 pd9 0 {395.548p*frame_rate/2000}
ipd10 pd10 0 {403.387p*frame_rate/2000}
ipd11 pd11 0 {411.226p*frame_rate/2000}
ipd12 pd12 0 {419.065p*frame_rate/2000}
ipd13 pd13 0 {426.903p*frame_rate/2000}
ipd14 pd14 0 {434.742p*frame_rate/2000}
ipd15 pd15 0 {442.581p*frame_rate/2000}
ipd16 pd16 0 {450.419p*frame_rate/2000}
ipd17 pd17 0 {458.258p*frame_rate/2000}
ipd18 pd18 0 {466.097p*frame_rate/2000}
ipd19 pd19 0 {473.935p*frame_rate/2000}
ipd20 pd20 0 {481.774p*frame_rate/2000}
ipd21 pd21 0 {489.613p*frame_rate/2000}
ipd22 pd22 0 {497.452p*frame_rate/2000}
ipd23 pd23 0 {505.290p*frame_rate/2000}
ipd24 pd24 0 {513.129p*frame_rate/2000}
ipd25 pd25 0 {520.968p*frame_rate/2000}
ipd26 pd26 0 {528.806p*frame_rate/2000}
ipd27 pd27 0 {536.645p*frame_rate/2000}
ipd28 pd28 0 {544.484p*frame_rate/2000}
ipd29 pd29 0 {552.323p*frame_rate/2000}
ipd30 pd30 0 {560.161p*frame_rate/2000}
ipd31 pd31 0 {568.000p*frame_rate/2000}
xphotodiode0 pd0 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode1 pd1 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode2 pd2 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode3 pd3 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode4 pd4 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode5 pd5 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode6 pd6 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode7 pd7 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode8 pd8 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode9 pd9 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode10 pd10 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode11 pd11 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode12 pd12 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode13 pd13 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode14 pd14 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode15 pd15 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode16 pd16 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode17 pd17 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode18 pd18 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode19 pd19 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode20 pd20 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode21 pd21 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode22 pd22 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode23 pd23 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode24 pd24 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode25 pd25 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode26 pd26 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode27 pd27 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode28 pd28 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode29 pd29 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode30 pd30 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xphotodiode31 pd31 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7

* adc input
xadc out 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* clock and reset
* The clock stays low and the sequencer in reset for 5 us, so the column settles while the
* simulator takes long steps. The first rising edge is clock 0 of row 0.
* The control block writes the clock's corners into vclock, with 100 ps edges, and two kit
* inverters on their own supply drive the sequencer's clock tree from it. Every flip-flop then
* switches just after a corner, where ngspice restarts with short steps. A clock that crosses its
* threshold between corners, as a slow ramp squared by inverters does, is taken in one long step
* and miscounts, and a pulse source now and then skips its repeated corners (Design failures,
* section "Clock edges between breakpoints in the power bench").
vclock clock_source 0 pwl(0 0 1 0)
vclock_supply clock_supply 0 {dvdd}
xclockin clock_source 0 0 clock_supply clock_supply clock_bar sky130_fd_sc_hd__inv_1
xclockout clock_bar 0 0 clock_supply clock_supply clk sky130_fd_sc_hd__inv_1
vreset reset_n 0 pwl(0 0 {start-clock/2} 0 {start-clock/2+1n} {dvdd})

* sequencer, all 32 rows in a 2048-clock frame
xsequencer clk reset_n
+ 0 0 0 0 0
+ vccd vccd vccd vccd vccd
+ vccd 0 0 0 0 0 0 0 0 0 0 0
+ rst_n31 rst_n30 rst_n29 rst_n28 rst_n27 rst_n26 rst_n25 rst_n24 rst_n23 rst_n22 rst_n21 rst_n20 rst_n19 rst_n18 rst_n17 rst_n16 rst_n15 rst_n14 rst_n13 rst_n12 rst_n11 rst_n10 rst_n9 rst_n8 rst_n7 rst_n6 rst_n5 rst_n4 rst_n3 rst_n2 rst_n1 rst_n0
+ select31 select30 select29 select28 select27 select26 select25 select24 select23 select22 select21 select20 select19 select18 select17 select16 select15 select14 select13 select12 select11 select10 select9 select8 select7 select6 select5 select4 select3 select2 select1 select0
+ write31 write30 write29 write28 write27 write26 write25 write24 write23 write22 write21 write20 write19 write18 write17 write16 write15 write14 write13 write12 write11 write10 write9 write8 write7 write6 write5 write4 write3 write2 write1 write0
+ write_n31 write_n30 write_n29 write_n28 write_n27 write_n26 write_n25 write_n24 write_n23 write_n22 write_n21 write_n20 write_n19 write_n18 write_n17 write_n16 write_n15 write_n14 write_n13 write_n12 write_n11 write_n10 write_n9 write_n8 write_n7 write_n6 write_n5 write_n4 write_n3 write_n2 write_n1 write_n0
+ autozero writeback restore amplify vccd 0 jamdel_sequencer

* column
xcolumn avdd 0 vrst vref vout_ref iref
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17 pd18 pd19 pd20 pd21 pd22 pd23 pd24 pd25 pd26 pd27 pd28 pd29 pd30 pd31
+ rst_n0 rst_n1 rst_n2 rst_n3 rst_n4 rst_n5 rst_n6 rst_n7 rst_n8 rst_n9 rst_n10 rst_n11 rst_n12 rst_n13 rst_n14 rst_n15 rst_n16 rst_n17 rst_n18 rst_n19 rst_n20 rst_n21 rst_n22 rst_n23 rst_n24 rst_n25 rst_n26 rst_n27 rst_n28 rst_n29 rst_n30 rst_n31
+ select0 select1 select2 select3 select4 select5 select6 select7 select8 select9 select10 select11 select12 select13 select14 select15 select16 select17 select18 select19 select20 select21 select22 select23 select24 select25 select26 select27 select28 select29 select30 select31
+ write0 write1 write2 write3 write4 write5 write6 write7 write8 write9 write10 write11 write12 write13 write14 write15 write16 write17 write18 write19 write20 write21 write22 write23 write24 write25 write26 write27 write28 write29 write30 write31
+ write_n0 write_n1 write_n2 write_n3 write_n4 write_n5 write_n6 write_n7 write_n8 write_n9 write_n10 write_n11 write_n12 write_n13 write_n14 write_n15 write_n16 write_n17 write_n18 write_n19 write_n20 write_n21 write_n22 write_n23 write_n24 write_n25 write_n26 write_n27 write_n28 write_n29 write_n30 write_n31
+ autozero writeback restore amplify out lineout1 lineout2 wline
+ jamdel_column

* starting state
* The transient starts at full supply from these levels (uic), because the operating point of the
* logic takes minutes of gmin stepping. Every store starts near the level that rows 0 to 2 write in
* the first frame, so each read sees a change of a few tens of millivolts, as at a nearly fixed
* scene, and the output stays inside its range. wline starts with the stores, because the write
* gates conduct until the sequencer's outputs come up.
.ic v(pd0)=1.25 v(pd1)=1.25 v(pd2)=1.25 v(pd3)=1.25 v(pd4)=1.25 v(pd5)=1.25 v(pd6)=1.25 v(pd7)=1.25 v(pd8)=1.25 v(pd9)=1.25 v(pd10)=1.25 v(pd11)=1.25 v(pd12)=1.25 v(pd13)=1.25 v(pd14)=1.25 v(pd15)=1.25
.ic v(pd16)=1.25 v(pd17)=1.25 v(pd18)=1.25 v(pd19)=1.25 v(pd20)=1.25 v(pd21)=1.25 v(pd22)=1.25 v(pd23)=1.25 v(pd24)=1.25 v(pd25)=1.25 v(pd26)=1.25 v(pd27)=1.25 v(pd28)=1.25 v(pd29)=1.25 v(pd30)=1.25 v(pd31)=1.25
.ic v(xcolumn.xpixel0.store)=1.24 v(xcolumn.xpixel1.store)=1.24 v(xcolumn.xpixel2.store)=1.24 v(xcolumn.xpixel3.store)=1.24 v(xcolumn.xpixel4.store)=1.24 v(xcolumn.xpixel5.store)=1.24 v(xcolumn.xpixel6.store)=1.24 v(xcolumn.xpixel7.store)=1.24 v(xcolumn.xpixel8.store)=1.24 v(xcolumn.xpixel9.store)=1.24 v(xcolumn.xpixel10.store)=1.24 v(xcolumn.xpixel11.store)=1.24 v(xcolumn.xpixel12.store)=1.24 v(xcolumn.xpixel13.store)=1.24 v(xcolumn.xpixel14.store)=1.24 v(xcolumn.xpixel15.store)=1.24
.ic v(xcolumn.xpixel16.store)=1.24 v(xcolumn.xpixel17.store)=1.24 v(xcolumn.xpixel18.store)=1.24 v(xcolumn.xpixel19.store)=1.24 v(xcolumn.xpixel20.store)=1.24 v(xcolumn.xpixel21.store)=1.24 v(xcolumn.xpixel22.store)=1.24 v(xcolumn.xpixel23.store)=1.24 v(xcolumn.xpixel24.store)=1.24 v(xcolumn.xpixel25.store)=1.24 v(xcolumn.xpixel26.store)=1.24 v(xcolumn.xpixel27.store)=1.24 v(xcolumn.xpixel28.store)=1.24 v(xcolumn.xpixel29.store)=1.24 v(xcolumn.xpixel30.store)=1.24 v(xcolumn.xpixel31.store)=1.24
.ic v(wline)=1.24

* With every clock edge on a corner, device bypass moves the power by 0.03% and the phase edges
* by under 0.001 clock, and takes a quarter off the run. A loose reltol is still not used.
.options klu bypass=1

.control
set num_threads=1
save avdd vccd i(vdd) i(vsequencer) select0 select1 write0 write1 write_n0 write_n1 autozero writeback restore amplify

* clock corners, from clock 0 into the second row slot
let edge = 100p
let periods = 64 + 3
let corners = vector(8*periods)
let period = 0
while period lt periods
  let rise = start + period*clock - edge/2
  let fall = rise + clock/2
  let corners[8*period] = rise
  let corners[8*period+1] = 0
  let corners[8*period+2] = rise + edge
  let corners[8*period+3] = clock_high
  let corners[8*period+4] = fall
  let corners[8*period+5] = clock_high
  let corners[8*period+6] = fall + edge
  let corners[8*period+7] = 0
  let period = period + 1
end
alter @vclock[pwl] = corners

let stop = start + 66*clock
tran 10n $&stop 0 100n uic

* clocks that each line is on, against the slot table
* The window runs from half a clock before row 0's slot to the end of the run, so it holds the
* whole slot and the first two clocks of row 1's select. Each line is integrated over its own
* clocks and over the rest of the window, and its rising edges are counted. A second pulse counts
* as a whole clock off, because a dropout of write-back while write is on stores the park level.
let points = length(time)
let interval = time[1,points-1] - time[0,points-2]
let middle = (time[1,points-1] + time[0,points-2])/2
let window = (middle ge start - clock/2) * (middle lt stop)
set lines = ( select0 select1 write0 write_n0 write1 write_n1 autozero writeback restore amplify )
compose first values 0 64 13 13 0 0 4 13 29 31
compose last values 60 65 26 26 0 0 11 27 30 58
compose active_low values 0 0 0 1 0 1 0 0 0 0
compose expected values 1 1 1 1 0 0 1 1 1 1
let count_error = 0
let phase_error = 0
let index = 0
foreach line $lines
  let on = (v($line) gt 0.9) * (1 - active_low[index]) + (v($line) lt 0.9) * active_low[index]
  let level = (on[1,points-1] + on[0,points-2])/2
  let rises = on[1,points-1] gt on[0,points-2]
  let total = mean(level*interval*window)*(points-1)/clock
  let pulses = mean(rises*window)*(points-1)
  let error = max(total, pulses)
  if expected[index]
    let inside = window * (middle ge start + first[index]*clock)
    let inside = inside * (middle lt start + (last[index] + 1)*clock)
    let within = mean(level*interval*inside)*(points-1)/clock
    let error = max(abs(within - (last[index] - first[index] + 1)), total - within)
    let error = max(error, abs(pulses - 1))
  end
  if error gt 0.1
    echo "$line off the table by $&error clocks, $&pulses pulses"
  end
  if index lt 2
    let count_error = max(count_error, error)
  else
    let phase_error = max(phase_error, error)
  end
  let index = index + 1
end

* one whole row slot
let from = start - clock/4
let to = from + 64*clock
let column = -v(avdd)*i(vdd)
let sequencer = -v(vccd)*i(vsequencer)
meas tran column_w avg column from=$&from to=$&to
meas tran sequencer_w avg sequencer from=$&from to=$&to
let column_uw = 1e6*column_w
let sequencer_uw = 1e6*sequencer_w
let power_uw = column_uw + sequencer_uw
let count_error_clocks = count_error
let phase_error_clocks = phase_error
print count_error_clocks phase_error_clocks column_uw sequencer_uw

* The power is printed only while the sequencer runs its slot table, so that a miscounting
* sequencer cannot stand in for the column's activity.
if count_error lt 0.1 and phase_error lt 0.1
  print power_uw
else
  echo "sequencer off its slot table by $&count_error clocks in the slot count and $&phase_error in the phases"
end
.endc
