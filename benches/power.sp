jamdel power bench

.include cells/jamdel_column.spice
.include build/sequencer/jamdel_sequencer_mapped.spice

.param clock = {1/4.096e6}
.param start = 5u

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

* photodiodes at full rate
ipd0 pd0 0 325.000p
ipd1 pd1 0 332.839p
ipd2 pd2 0 340.677p
ipd3 pd3 0 348.516p
ipd4 pd4 0 356.355p
ipd5 pd5 0 364.194p
ipd6 pd6 0 372.032p
ipd7 pd7 0 379.871p
ipd8 pd8 0 387.710p
ipd9 pd9 0 395.548p
ipd10 pd10 0 403.387p
ipd11 pd11 0 411.226p
ipd12 pd12 0 419.065p
ipd13 pd13 0 426.903p
ipd14 pd14 0 434.742p
ipd15 pd15 0 442.581p
ipd16 pd16 0 450.419p
ipd17 pd17 0 458.258p
ipd18 pd18 0 466.097p
ipd19 pd19 0 473.935p
ipd20 pd20 0 481.774p
ipd21 pd21 0 489.613p
ipd22 pd22 0 497.452p
ipd23 pd23 0 505.290p
ipd24 pd24 0 513.129p
ipd25 pd25 0 520.968p
ipd26 pd26 0 528.806p
ipd27 pd27 0 536.645p
ipd28 pd28 0 544.484p
ipd29 pd29 0 552.323p
ipd30 pd30 0 560.161p
ipd31 pd31 0 568.000p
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
* The clock source has 20 ns edges and is squared by two kit inverters on their own supply. With
* 1 ns edges ngspice 45 now and then steps across an edge of the long pulse train without stopping
* at its corner, and a flip-flop of the sequencer then latches a wrong count.
vclock clock_source 0 pulse(0 {dvdd} {start-10n} 20n 20n {clock/2-20n} {clock})
vclock_supply clock_supply 0 {dvdd}
xclockin clock_source 0 0 clock_supply clock_supply clock_bar sky130_fd_sc_hd__inv_1
xclockout clock_bar 0 0 clock_supply clock_supply clock_in sky130_fd_sc_hd__inv_1
xclock clock_in 0 0 vccd vccd clk sky130_fd_sc_hd__clkbuf_4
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

* KLU alone, because device bypass or a loose reltol lets a flip-flop of the sequencer latch a
* wrong count
.options klu

.control
set num_threads=1
save avdd vccd i(vdd) i(vsequencer) select0 select1 autozero writeback restore amplify
tran 10n 37u 0 100n uic
let clock = 1/4.096e6
let column = -v(avdd)*i(vdd)
let sequencer = -v(vccd)*i(vsequencer)

* slot length and select widths from the counter, and the clocks that each phase is on
meas tran first_select when v(select0)=0.9 rise=1
meas tran first_release when v(select0)=0.9 fall=1
meas tran second_select when v(select1)=0.9 rise=1
meas tran second_release when v(select1)=0.9 fall=1
let count_error = abs((second_select - first_select)/clock - 64)
let count_error = max(count_error, abs((first_release - first_select)/clock - 61))
let count_error = max(count_error, abs((second_release - second_select)/clock - 61))
let phase_error = 0
let autozero_on = v(autozero) gt 0.9
let writeback_on = v(writeback) gt 0.9
let restore_on = v(restore) gt 0.9
let amplify_on = v(amplify) gt 0.9
let slot = 0
while slot lt 2
  let from = 5e-6 - clock/2 + slot*64*clock
  let to = from + 64*clock
  meas tran autozero_time integ autozero_on from=$&from to=$&to
  meas tran writeback_time integ writeback_on from=$&from to=$&to
  meas tran restore_time integ restore_on from=$&from to=$&to
  meas tran amplify_time integ amplify_on from=$&from to=$&to
  let phase_error = max(phase_error, abs(autozero_time/clock - 8))
  let phase_error = max(phase_error, abs(writeback_time/clock - 15))
  let phase_error = max(phase_error, abs(restore_time/clock - 1))
  let phase_error = max(phase_error, abs(amplify_time/clock - 28))
  let slot = slot + 1
end

* two whole row slots
let from = 5e-6 - clock/4
let middle = from + 64*clock
let to = middle + 64*clock
meas tran first_column_w avg column from=$&from to=$&middle
meas tran second_column_w avg column from=$&middle to=$&to
meas tran first_sequencer_w avg sequencer from=$&from to=$&middle
meas tran second_sequencer_w avg sequencer from=$&middle to=$&to
let first_slot_uw = 1e6*(first_column_w + first_sequencer_w)
let second_slot_uw = 1e6*(second_column_w + second_sequencer_w)
let column_uw = 1e6*(first_column_w + second_column_w)/2
let sequencer_uw = 1e6*(first_sequencer_w + second_sequencer_w)/2
let power_uw = column_uw + sequencer_uw
let count_error_clocks = count_error
let phase_error_clocks = phase_error
print count_error_clocks phase_error_clocks first_slot_uw second_slot_uw column_uw sequencer_uw

* The power is printed only while the sequencer counts 64-clock slots, so that a miscounting
* sequencer cannot stand in for the column's activity.
if count_error lt 0.1
  print power_uw
else
  echo "sequencer slots off 64 clocks by $&count_error clocks"
end
.endc
.end
