jamdel power bench

.include cells/jamdel_column.spice
.include build/sequencer/jamdel_sequencer_mapped.spice

.param clock = {1/4.096e6}
.param start = 1u

* supplies
* the sequencer's supply node is vccd, because in hsa mode a node named dvdd on a line with
* braces is read as the parameter dvdd
vdd avdd 0 pwl(0 0 100n {vdd})
vsequencer vccd 0 pwl(0 0 100n {dvdd})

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
* the clock stays low while the column settles, and its first rising edge is clock 0 of row 0
vclock clock_in 0 pulse(0 {dvdd} {start} 1n 1n {clock/2-1n} {clock})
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
* The transient starts from a supply ramp and these levels, because the operating point of the
* logic takes minutes of gmin stepping.
.ic v(pd0)=1.25 v(pd1)=1.25 v(pd2)=1.25 v(pd3)=1.25 v(pd4)=1.25 v(pd5)=1.25 v(pd6)=1.25 v(pd7)=1.25 v(pd8)=1.25 v(pd9)=1.25 v(pd10)=1.25 v(pd11)=1.25 v(pd12)=1.25 v(pd13)=1.25 v(pd14)=1.25 v(pd15)=1.25
.ic v(pd16)=1.25 v(pd17)=1.25 v(pd18)=1.25 v(pd19)=1.25 v(pd20)=1.25 v(pd21)=1.25 v(pd22)=1.25 v(pd23)=1.25 v(pd24)=1.25 v(pd25)=1.25 v(pd26)=1.25 v(pd27)=1.25 v(pd28)=1.25 v(pd29)=1.25 v(pd30)=1.25 v(pd31)=1.25
.ic v(xcolumn.xpixel0.store)=1.05 v(xcolumn.xpixel1.store)=1.05 v(xcolumn.xpixel2.store)=1.05 v(xcolumn.xpixel3.store)=1.05 v(xcolumn.xpixel4.store)=1.05 v(xcolumn.xpixel5.store)=1.05 v(xcolumn.xpixel6.store)=1.05 v(xcolumn.xpixel7.store)=1.05 v(xcolumn.xpixel8.store)=1.05 v(xcolumn.xpixel9.store)=1.05 v(xcolumn.xpixel10.store)=1.05 v(xcolumn.xpixel11.store)=1.05 v(xcolumn.xpixel12.store)=1.05 v(xcolumn.xpixel13.store)=1.05 v(xcolumn.xpixel14.store)=1.05 v(xcolumn.xpixel15.store)=1.05
.ic v(xcolumn.xpixel16.store)=1.05 v(xcolumn.xpixel17.store)=1.05 v(xcolumn.xpixel18.store)=1.05 v(xcolumn.xpixel19.store)=1.05 v(xcolumn.xpixel20.store)=1.05 v(xcolumn.xpixel21.store)=1.05 v(xcolumn.xpixel22.store)=1.05 v(xcolumn.xpixel23.store)=1.05 v(xcolumn.xpixel24.store)=1.05 v(xcolumn.xpixel25.store)=1.05 v(xcolumn.xpixel26.store)=1.05 v(xcolumn.xpixel27.store)=1.05 v(xcolumn.xpixel28.store)=1.05 v(xcolumn.xpixel29.store)=1.05 v(xcolumn.xpixel30.store)=1.05 v(xcolumn.xpixel31.store)=1.05

* reltol=3e-3 and the 100 ns step moved the total by 0.3% against the defaults, over a 3 us window
.options klu bypass=1 reltol=3e-3

.control
set num_threads=1
save avdd vccd i(vdd) i(vsequencer)
tran 10n 32.3u 0 100n uic
let clock = 1/4.096e6
let from = 1e-6 - clock/4
let to = from + 128*clock
let column = -v(avdd)*i(vdd)
let sequencer = -v(vccd)*i(vsequencer)
meas tran column_w avg column from=$&from to=$&to
meas tran sequencer_w avg sequencer from=$&from to=$&to
let column_uw = 1e6*column_w
let sequencer_uw = 1e6*sequencer_w
let power_uw = column_uw + sequencer_uw
echo "column_uw = $&column_uw"
echo "sequencer_uw = $&sequencer_uw"
echo "power_uw = $&power_uw"
.endc
.end
