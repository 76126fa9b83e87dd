* whole column driven by the sequencer rtl through kit inverters
* the bench sets the model jamdel_sequencer_rtl, the photocurrents ipd0 to ipd31 and the supply vdd
* a bench at another rate gives clock again after this file, and ngspice keeps the last value

.param clock = {1/4.096e6}
.param reset_level = 1.25

* KLU halves the factor and solve time of the whole column and gives the same figures
.options klu

* rails
vrst_source vrst_source 0 {reset_level}
rvrst vrst_source vrst 100
vref_source vref_source 0 0.5
rvref vref_source vref 100
vout_ref_source vout_ref_source 0 0.8
rvout_ref vout_ref_source vout_ref 100
iref avdd iref 1u

* clock and reset, first clock edge one clock period in
* Both edges of this clock at half the sequencer rate clock the sequencer. Its 40 ns edges cross
* mid-supply 0.1 ns before the sequencer's clock grid, and the bridge's 100 ps delay puts each
* edge on it. An event-driven clock runs faster, but ngspice then rejects analog steps that the
* Icarus image has already passed, and the shim reports a time reversal error.
vclock clock_in 0 pulse(0 {vdd} {clock-20.1n} 40n 40n {clock-40n} {2*clock})
vreset reset_in 0 pwl(0 0 100n 0 101n {vdd})

* levels at reset
* The sequencer holds every phase off in reset, so the summing node, the feedback plate, both
* amplifier inputs and every store hang on junction leakage alone at gmin=1e-15, and the operating
* point needed gmin stepping or the transient fallback. They start from these levels instead, and
* the first autozero and write-back of each row set them. A bench that measures against its first
* frame gives its rows' stores their written levels again after this file.
.ic v(xcolumn.sum)=0.5 v(xcolumn.cf)=0.8 v(xcolumn.inp)=0.5 v(xcolumn.inn)=0.5
.ic v(xcolumn.xpixel0.store)=1.05 v(xcolumn.xpixel1.store)=1.05 v(xcolumn.xpixel2.store)=1.05 v(xcolumn.xpixel3.store)=1.05 v(xcolumn.xpixel4.store)=1.05 v(xcolumn.xpixel5.store)=1.05 v(xcolumn.xpixel6.store)=1.05 v(xcolumn.xpixel7.store)=1.05
.ic v(xcolumn.xpixel8.store)=1.05 v(xcolumn.xpixel9.store)=1.05 v(xcolumn.xpixel10.store)=1.05 v(xcolumn.xpixel11.store)=1.05 v(xcolumn.xpixel12.store)=1.05 v(xcolumn.xpixel13.store)=1.05 v(xcolumn.xpixel14.store)=1.05 v(xcolumn.xpixel15.store)=1.05
.ic v(xcolumn.xpixel16.store)=1.05 v(xcolumn.xpixel17.store)=1.05 v(xcolumn.xpixel18.store)=1.05 v(xcolumn.xpixel19.store)=1.05 v(xcolumn.xpixel20.store)=1.05 v(xcolumn.xpixel21.store)=1.05 v(xcolumn.xpixel22.store)=1.05 v(xcolumn.xpixel23.store)=1.05
.ic v(xcolumn.xpixel24.store)=1.05 v(xcolumn.xpixel25.store)=1.05 v(xcolumn.xpixel26.store)=1.05 v(xcolumn.xpixel27.store)=1.05 v(xcolumn.xpixel28.store)=1.05 v(xcolumn.xpixel29.store)=1.05 v(xcolumn.xpixel30.store)=1.05 v(xcolumn.xpixel31.store)=1.05

* photodiodes
* kit capacitance of each, which follows the capacitance corner
.param photodiode_capacitance = {sw_cap_mim_ca*(19.7+sw_cap_mim_dw*1e6)*(19.7+sw_cap_mim_dw*1e6)}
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

* sequencer and line drivers
xdrive clock_in reset_in
+ rst_n0 rst_n1 rst_n2 rst_n3 rst_n4 rst_n5 rst_n6 rst_n7 rst_n8 rst_n9 rst_n10 rst_n11 rst_n12 rst_n13 rst_n14 rst_n15
+ rst_n16 rst_n17 rst_n18 rst_n19 rst_n20 rst_n21 rst_n22 rst_n23 rst_n24 rst_n25 rst_n26 rst_n27 rst_n28 rst_n29 rst_n30 rst_n31
+ select0 select1 select2 select3 select4 select5 select6 select7 select8 select9 select10 select11 select12 select13 select14 select15
+ select16 select17 select18 select19 select20 select21 select22 select23 select24 select25 select26 select27 select28 select29 select30 select31
+ write0 write1 write2 write3 write4 write5 write6 write7 write8 write9 write10 write11 write12 write13 write14 write15
+ write16 write17 write18 write19 write20 write21 write22 write23 write24 write25 write26 write27 write28 write29 write30 write31
+ write_n0 write_n1 write_n2 write_n3 write_n4 write_n5 write_n6 write_n7 write_n8 write_n9 write_n10 write_n11 write_n12 write_n13 write_n14 write_n15
+ write_n16 write_n17 write_n18 write_n19 write_n20 write_n21 write_n22 write_n23 write_n24 write_n25 write_n26 write_n27 write_n28 write_n29 write_n30 write_n31
+ autozero writeback restore amplify
+ avdd 0 jamdel_drive

* column
xcolumn avdd 0 vrst vref vout_ref iref
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ pd16 pd17 pd18 pd19 pd20 pd21 pd22 pd23 pd24 pd25 pd26 pd27 pd28 pd29 pd30 pd31
+ rst_n0 rst_n1 rst_n2 rst_n3 rst_n4 rst_n5 rst_n6 rst_n7 rst_n8 rst_n9 rst_n10 rst_n11 rst_n12 rst_n13 rst_n14 rst_n15
+ rst_n16 rst_n17 rst_n18 rst_n19 rst_n20 rst_n21 rst_n22 rst_n23 rst_n24 rst_n25 rst_n26 rst_n27 rst_n28 rst_n29 rst_n30 rst_n31
+ select0 select1 select2 select3 select4 select5 select6 select7 select8 select9 select10 select11 select12 select13 select14 select15
+ select16 select17 select18 select19 select20 select21 select22 select23 select24 select25 select26 select27 select28 select29 select30 select31
+ write0 write1 write2 write3 write4 write5 write6 write7 write8 write9 write10 write11 write12 write13 write14 write15
+ write16 write17 write18 write19 write20 write21 write22 write23 write24 write25 write26 write27 write28 write29 write30 write31
+ write_n0 write_n1 write_n2 write_n3 write_n4 write_n5 write_n6 write_n7 write_n8 write_n9 write_n10 write_n11 write_n12 write_n13 write_n14 write_n15
+ write_n16 write_n17 write_n18 write_n19 write_n20 write_n21 write_n22 write_n23 write_n24 write_n25 write_n26 write_n27 write_n28 write_n29 write_n30 write_n31
+ autozero writeback restore amplify out lineout1 lineout2 wline
+ jamdel_column
