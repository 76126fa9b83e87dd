* one row of the column with its column blocks, driven by the sequencer rtl through kit inverters
* the bench sets the model jamdel_sequencer_rtl with rows 0 to 0, the photocurrent ipd0 and the supply vdd

.param clock = {1/4.096e6}
.param reset_level = 1.25

* rails
vrst_source vrst_source 0 {reset_level}
rvrst vrst_source vrst 100
vref_source vref_source 0 0.5
rvref vref_source vref 100
vout_ref_source vout_ref_source 0 0.8
rvout_ref vout_ref_source vout_ref 100
iref avdd iref 1u

* clock and reset, as in the column fixture
vclock clock_in 0 pulse(0 {vdd} {clock-20.1n} 40n 40n {clock-40n} {2*clock})
vreset reset_in 0 pwl(0 0 100n 0 101n {vdd})

* levels at reset
* every phase is off at the operating point, so these nodes hang on leakage alone
.ic v(sum)=0.5 v(cf)=0.8 v(inp)=0.5 v(inn)=0.5 v(xpixel.store)=1.05

* photodiode and adc input
.param photodiode_capacitance = {sw_cap_mim_ca*(19.7+sw_cap_mim_dw*1e6)*(19.7+sw_cap_mim_dw*1e6)}
xphotodiode pd0 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xadc out 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* sequencer and line drivers
xdrive clock_in reset_in rst_n0 select0 write0 write_n0 autozero writeback restore amplify avdd 0
+ jamdel_row_drive

* row 0 with the column's pixel well filter
xpixel pd0 lineout1 lineout2 wline rst_n0 select0 write0 write_n0 vrst avdd 0 pixel_well jamdel_pixel
xwellres avdd pixel_well 0 sky130_fd_pr__res_high_po w=0.35 l=1077
xwellcap pixel_well 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* column blocks
xbias iref lineout1 lineout2 ibias avdd 0 jamdel_bias
xswitches autozero writeback restore amplify inp inn out sum cf wline lineout1 lineout2 vref vout_ref avdd 0 jamdel_switches
xamplifier inp inn out lineout2 sum cf ibias avdd 0 jamdel_amplifier

* other rows and wires as estimated loads
cline1 lineout1 0 250f
cline2 lineout2 0 250f
cwline wline 0 300f
