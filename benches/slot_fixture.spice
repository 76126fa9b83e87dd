* one pixel read slot after slot, 64 clocks each, with its column blocks
* the bench sets the photodiode level with vpd_source

.param clock = {1/4.096e6}
.param slot = {64*clock}

* The default reltol leaves up to 0.2 mV, input-referred, of timestep noise in a held output, which
* a slope over 1 to 4 mV turns into several percent of gain. At 1e-5 the gain moves by under 0.01%
* against 1e-6.
.options reltol=1e-5

vdd avdd 0 {vdd}
vrst vrst 0 1.25
vref_source vref_source 0 0.5
rvref vref_source vref 100
vout_ref_source vout_ref_source 0 0.8
rvout_ref vout_ref_source vout_ref 100
iref avdd iref 1u

* phases, as inverted pulses into kit inverters
vselect_bar select_bar 0 pulse({vdd} 0 {0*clock} 1n 1n {61*clock-1n} {slot})
vwrite_bar write_bar 0 pulse({vdd} 0 {13*clock} 1n 1n {14*clock-1n} {slot})
vautozero_bar autozero_bar 0 pulse({vdd} 0 {4*clock} 1n 1n {8*clock-1n} {slot})
vwriteback_bar writeback_bar 0 pulse({vdd} 0 {13*clock} 1n 1n {15*clock-1n} {slot})
vrestore_bar restore_bar 0 pulse({vdd} 0 {29*clock} 1n 1n {2*clock-1n} {slot})
vamplify_bar amplify_bar 0 pulse({vdd} 0 {31*clock} 1n 1n {28*clock-1n} {slot})
xinvselect select_bar 0 0 avdd avdd select sky130_fd_sc_hd__inv_1
xinvwrite write_bar 0 0 avdd avdd write sky130_fd_sc_hd__inv_1
xinvwrite_n write 0 0 avdd avdd write_n sky130_fd_sc_hd__inv_1
xinvautozero autozero_bar 0 0 avdd avdd autozero sky130_fd_sc_hd__inv_1
xinvwriteback writeback_bar 0 0 avdd avdd writeback sky130_fd_sc_hd__inv_1
xinvrestore restore_bar 0 0 avdd avdd restore sky130_fd_sc_hd__inv_1
xinvamplify amplify_bar 0 0 avdd avdd amplify sky130_fd_sc_hd__inv_1

* levels at reset
* every phase is off at the operating point, so these nodes hang on leakage alone
.ic v(sum)=0.5 v(cf)=0.8 v(inp)=0.5 v(inn)=0.5 v(xpixel.store)=1.0

* pixel, photodiode node held by the bench
rpd pd_source pd 10k
cpd pd 0 788f
vrst_n rst_n 0 {vdd}
xpixel pd lineout1 lineout2 wline rst_n select write write_n vrst avdd 0 avdd jamdel_pixel

* column blocks
xbias iref lineout1 lineout2 ibias avdd 0 jamdel_bias
xswitches autozero writeback restore amplify inp inn out sum cf wline lineout1 lineout2 vref vout_ref avdd 0 jamdel_switches
xamplifier inp inn out lineout2 sum cf ibias avdd 0 jamdel_amplifier
cout out 0 2p

* other rows as estimated loads
cline1 lineout1 0 250f
cline2 lineout2 0 250f
cwline wline 0 300f

* sum to inn route, as in the column
cwiresum sum 0 6.5f
cwireinn inn 0 6.5f
