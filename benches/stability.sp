jamdel amplifier stability bench

.include cells/jamdel_amplifier.spice
.include cells/jamdel_bias.spice
.include cells/jamdel_pixel.spice
.include cells/jamdel_switches.spice

vdd avdd 0 {vdd}
vref vref 0 0.5
vout_ref vout_ref 0 0.8
vrst vrst 0 1.25
vleak vleak 0 0.7
vopen vopen 0 0.3

* loop probes
* each loop is broken by a series voltage probe (vprobe*, forward side first) with a shunt current
* probe beside it, and the loop gain is combined from the two runs (Tian). A probe's dc value
* sets the output level where the loop has no dc feedback of its own.
* every loop runs through the switch cell, as in the column

* autozero, unity gain on vref into 2 pF
* the copies at higher output levels read the open-loop dc gain, with the output moved by the probe
iref_az1 avdd iref_az1 1u
vlineout_az1 lineout_az1 0 0.4
xbias_az1 iref_az1 lineout_az1 lineout_az1 ibias_az1 avdd 0 jamdel_bias
xamp_az1 inp_az1 inn_az1 out_az1 lineout_az1 sum_az1 cf_az1 ibias_az1 avdd 0 jamdel_amplifier
xswitches_az1 avdd 0 0 0 inp_az1 inn_az1 forward_az1 sum_az1 cf_az1 wline_az1 lineout_az1 lineout_az1 vref vout_ref avdd 0 jamdel_switches
vprobe_az1 forward_az1 out_az1 dc 0.00 ac 1
iprobe_az1 0 forward_az1 dc 0 ac 0
cload_az1 out_az1 0 2p
cwline_az1 wline_az1 0 240f

iref_az2 avdd iref_az2 1u
vlineout_az2 lineout_az2 0 0.4
xbias_az2 iref_az2 lineout_az2 lineout_az2 ibias_az2 avdd 0 jamdel_bias
xamp_az2 inp_az2 inn_az2 out_az2 lineout_az2 sum_az2 cf_az2 ibias_az2 avdd 0 jamdel_amplifier
xswitches_az2 avdd 0 0 0 inp_az2 inn_az2 forward_az2 sum_az2 cf_az2 wline_az2 lineout_az2 lineout_az2 vref vout_ref avdd 0 jamdel_switches
vprobe_az2 forward_az2 out_az2 dc -0.30 ac 1
iprobe_az2 0 forward_az2 dc 0 ac 0
cload_az2 out_az2 0 2p
cwline_az2 wline_az2 0 240f

iref_az3 avdd iref_az3 1u
vlineout_az3 lineout_az3 0 0.4
xbias_az3 iref_az3 lineout_az3 lineout_az3 ibias_az3 avdd 0 jamdel_bias
xamp_az3 inp_az3 inn_az3 out_az3 lineout_az3 sum_az3 cf_az3 ibias_az3 avdd 0 jamdel_amplifier
xswitches_az3 avdd 0 0 0 inp_az3 inn_az3 forward_az3 sum_az3 cf_az3 wline_az3 lineout_az3 lineout_az3 vref vout_ref avdd 0 jamdel_switches
vprobe_az3 forward_az3 out_az3 dc -0.60 ac 1
iprobe_az3 0 forward_az3 dc 0 ac 0
cload_az3 out_az3 0 2p
cwline_az3 wline_az3 0 240f

iref_az4 avdd iref_az4 1u
vlineout_az4 lineout_az4 0 0.4
xbias_az4 iref_az4 lineout_az4 lineout_az4 ibias_az4 avdd 0 jamdel_bias
xamp_az4 inp_az4 inn_az4 out_az4 lineout_az4 sum_az4 cf_az4 ibias_az4 avdd 0 jamdel_amplifier
xswitches_az4 avdd 0 0 0 inp_az4 inn_az4 forward_az4 sum_az4 cf_az4 wline_az4 lineout_az4 lineout_az4 vref vout_ref avdd 0 jamdel_switches
vprobe_az4 forward_az4 out_az4 dc -0.78 ac 1
iprobe_az4 0 forward_az4 dc 0 ac 0
cload_az4 out_az4 0 2p
cwline_az4 wline_az4 0 240f

* amplify, gain 8 with cf on out through the feedback switch
* the open autozero switch is the only dc path to sum, so a bench device from sum to cf, its gate
* held just below threshold, outweighs junction leakage. The probe's -0.3 V then puts out at
* vout_ref with sum at vref.
iref_amp avdd iref_amp 1u
vlineout_amp lineout_amp 0 0.4
xbias_amp iref_amp lineout_amp lineout_amp ibias_amp avdd 0 jamdel_bias
xamp_amp inp_amp inn_amp out_amp lineout_amp sum_amp cf_amp ibias_amp avdd 0 jamdel_amplifier
xswitches_amp 0 0 0 avdd inp_amp inn_amp forward_amp sum_amp cf_amp wline_amp lineout_amp lineout_amp vref vout_ref avdd 0 jamdel_switches
xopen_amp sum_amp vleak cf_amp 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
vprobe_amp forward_amp out_amp dc -0.3 ac 1
iprobe_amp 0 forward_amp dc 0 ac 0
cload_amp out_amp 0 2p
cwline_amp wline_amp 0 240f

* write-back, store near 0.9 V
* pd is held by a bench source, and the store settles about one follower mismatch from it
* the open summing switch stays off here, so sum floats on C_in as in the phase
* line loads estimate the wire and the 31 unselected rows
iref_wb1 avdd iref_wb1 1u
vpd_wb1 pd_wb1 0 0.9
xbias_wb1 iref_wb1 lineout1_wb1 lineout2_wb1 ibias_wb1 avdd 0 jamdel_bias
xamp_wb1 inp_wb1 inn_wb1 out_wb1 lineout2_wb1 sum_wb1 cf_wb1 ibias_wb1 avdd 0 jamdel_amplifier
xswitches_wb1 0 avdd 0 0 inp_wb1 inn_wb1 forward_wb1 sum_wb1 cf_wb1 wline_wb1 lineout1_wb1 lineout2_wb1 vref vout_ref avdd 0 jamdel_switches
xopencf_wb1 cf_wb1 vopen vout_ref 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xopen_wb1 sum_wb1 vopen lineout2_wb1 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
vprobe_wb1 forward_wb1 out_wb1 dc 0 ac 1
iprobe_wb1 0 forward_wb1 dc 0 ac 0
cload_wb1 forward_wb1 0 2p
cline1_wb1 lineout1_wb1 0 100f
cline2_wb1 lineout2_wb1 0 100f
cwline_wb1 wline_wb1 0 240f
xpixel_wb1 pd_wb1 lineout1_wb1 lineout2_wb1 wline_wb1 avdd avdd avdd 0 vrst avdd 0 avdd jamdel_pixel

* write-back, store near 1.25 V
* pd is held by a bench source, and the store settles about one follower mismatch from it
* line loads estimate the wire and the 31 unselected rows
iref_wb2 avdd iref_wb2 1u
vpd_wb2 pd_wb2 0 1.25
xbias_wb2 iref_wb2 lineout1_wb2 lineout2_wb2 ibias_wb2 avdd 0 jamdel_bias
xamp_wb2 inp_wb2 inn_wb2 out_wb2 lineout2_wb2 sum_wb2 cf_wb2 ibias_wb2 avdd 0 jamdel_amplifier
xswitches_wb2 0 avdd 0 0 inp_wb2 inn_wb2 forward_wb2 sum_wb2 cf_wb2 wline_wb2 lineout1_wb2 lineout2_wb2 vref vout_ref avdd 0 jamdel_switches
xopencf_wb2 cf_wb2 vopen vout_ref 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xopen_wb2 sum_wb2 vopen lineout2_wb2 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
vprobe_wb2 forward_wb2 out_wb2 dc 0 ac 1
iprobe_wb2 0 forward_wb2 dc 0 ac 0
cload_wb2 forward_wb2 0 2p
cline1_wb2 lineout1_wb2 0 100f
cline2_wb2 lineout2_wb2 0 100f
cwline_wb2 wline_wb2 0 240f
xpixel_wb2 pd_wb2 lineout1_wb2 lineout2_wb2 wline_wb2 avdd avdd avdd 0 vrst avdd 0 avdd jamdel_pixel

* A sampling ADC holds its capacitor off out while it converts, which overlaps write-back, so the
* loop runs again with out at its own wiring (50 fF to the adc input).
* write-back, store near 0.9 V, out at its own wiring
* pd is held by a bench source, and the store settles about one follower mismatch from it
* the open summing switch stays off here, so sum floats on C_in as in the phase
* line loads estimate the wire and the 31 unselected rows
iref_wb3 avdd iref_wb3 1u
vpd_wb3 pd_wb3 0 0.9
xbias_wb3 iref_wb3 lineout1_wb3 lineout2_wb3 ibias_wb3 avdd 0 jamdel_bias
xamp_wb3 inp_wb3 inn_wb3 out_wb3 lineout2_wb3 sum_wb3 cf_wb3 ibias_wb3 avdd 0 jamdel_amplifier
xswitches_wb3 0 avdd 0 0 inp_wb3 inn_wb3 forward_wb3 sum_wb3 cf_wb3 wline_wb3 lineout1_wb3 lineout2_wb3 vref vout_ref avdd 0 jamdel_switches
xopencf_wb3 cf_wb3 vopen vout_ref 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xopen_wb3 sum_wb3 vopen lineout2_wb3 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
vprobe_wb3 forward_wb3 out_wb3 dc 0 ac 1
iprobe_wb3 0 forward_wb3 dc 0 ac 0
cload_wb3 forward_wb3 0 50f
cline1_wb3 lineout1_wb3 0 100f
cline2_wb3 lineout2_wb3 0 100f
cwline_wb3 wline_wb3 0 240f
xpixel_wb3 pd_wb3 lineout1_wb3 lineout2_wb3 wline_wb3 avdd avdd avdd 0 vrst avdd 0 avdd jamdel_pixel

* write-back, store near 1.25 V, out at its own wiring
* pd is held by a bench source, and the store settles about one follower mismatch from it
* line loads estimate the wire and the 31 unselected rows
iref_wb4 avdd iref_wb4 1u
vpd_wb4 pd_wb4 0 1.25
xbias_wb4 iref_wb4 lineout1_wb4 lineout2_wb4 ibias_wb4 avdd 0 jamdel_bias
xamp_wb4 inp_wb4 inn_wb4 out_wb4 lineout2_wb4 sum_wb4 cf_wb4 ibias_wb4 avdd 0 jamdel_amplifier
xswitches_wb4 0 avdd 0 0 inp_wb4 inn_wb4 forward_wb4 sum_wb4 cf_wb4 wline_wb4 lineout1_wb4 lineout2_wb4 vref vout_ref avdd 0 jamdel_switches
xopencf_wb4 cf_wb4 vopen vout_ref 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xopen_wb4 sum_wb4 vopen lineout2_wb4 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
vprobe_wb4 forward_wb4 out_wb4 dc 0 ac 1
iprobe_wb4 0 forward_wb4 dc 0 ac 0
cload_wb4 forward_wb4 0 50f
cline1_wb4 lineout1_wb4 0 100f
cline2_wb4 lineout2_wb4 0 100f
cwline_wb4 wline_wb4 0 240f
xpixel_wb4 pd_wb4 lineout1_wb4 lineout2_wb4 wline_wb4 avdd avdd avdd 0 vrst avdd 0 avdd jamdel_pixel

* write gate on its own, store at 0.9 V
iref_gate avdd iref_gate 1u
xbias_gate iref_gate lineout1_gate lineout2_gate ibias_gate avdd 0 jamdel_bias
vwline_gate wline_gate 0 dc 0.9 ac 1
xpixel_gate pd_gate lineout1_gate lineout2_gate wline_gate 0 avdd avdd 0 vrst avdd 0 avdd jamdel_pixel
vibias_gate ibias_gate 0 1.0

.control
set num_threads=1

* operating levels
op
let store_low_v = v(xpixel_wb1.store)
let store_high_v = v(xpixel_wb2.store)
let wline_low_v = v(wline_wb1)
let wline_high_v = v(wline_wb2)
let amp_out_v = v(out_amp)
print store_low_v store_high_v wline_low_v wline_high_v amp_out_v

* voltage injection
ac dec 20 10 1g
let tv_az1 = -v(out_az1)/v(forward_az1)
let tv_az2 = -v(out_az2)/v(forward_az2)
let tv_az3 = -v(out_az3)/v(forward_az3)
let tv_az4 = -v(out_az4)/v(forward_az4)
let tv_amp = -v(out_amp)/v(forward_amp)
let tv_wb1 = -v(out_wb1)/v(forward_wb1)
let tv_wb2 = -v(out_wb2)/v(forward_wb2)
let tv_wb3 = -v(out_wb3)/v(forward_wb3)
let tv_wb4 = -v(out_wb4)/v(forward_wb4)

* current injection
alter vprobe_az1 acmag = 0
alter iprobe_az1 acmag = 1
alter vprobe_az2 acmag = 0
alter iprobe_az2 acmag = 1
alter vprobe_az3 acmag = 0
alter iprobe_az3 acmag = 1
alter vprobe_az4 acmag = 0
alter iprobe_az4 acmag = 1
alter vprobe_amp acmag = 0
alter iprobe_amp acmag = 1
alter vprobe_wb1 acmag = 0
alter iprobe_wb1 acmag = 1
alter vprobe_wb2 acmag = 0
alter iprobe_wb2 acmag = 1
alter vprobe_wb3 acmag = 0
alter iprobe_wb3 acmag = 1
alter vprobe_wb4 acmag = 0
alter iprobe_wb4 acmag = 1
ac dec 20 10 1g
let ti_az1 = i(vprobe_az1)/(1 - i(vprobe_az1))
let t_az1 = (ac1.tv_az1*ti_az1 - 1)/(ac1.tv_az1 + ti_az1 + 2)
let mag_az1 = db(t_az1)
let ph_az1 = 180 + 180*cph(t_az1)/pi
meas ac gain_az1 find mag_az1 at=10
meas ac ugf_az1 when mag_az1=0
meas ac pm_az1 find ph_az1 when mag_az1=0
let ti_az2 = i(vprobe_az2)/(1 - i(vprobe_az2))
let t_az2 = (ac1.tv_az2*ti_az2 - 1)/(ac1.tv_az2 + ti_az2 + 2)
let mag_az2 = db(t_az2)
let ph_az2 = 180 + 180*cph(t_az2)/pi
meas ac gain_az2 find mag_az2 at=10
meas ac ugf_az2 when mag_az2=0
meas ac pm_az2 find ph_az2 when mag_az2=0
let ti_az3 = i(vprobe_az3)/(1 - i(vprobe_az3))
let t_az3 = (ac1.tv_az3*ti_az3 - 1)/(ac1.tv_az3 + ti_az3 + 2)
let mag_az3 = db(t_az3)
let ph_az3 = 180 + 180*cph(t_az3)/pi
meas ac gain_az3 find mag_az3 at=10
meas ac ugf_az3 when mag_az3=0
meas ac pm_az3 find ph_az3 when mag_az3=0
let ti_az4 = i(vprobe_az4)/(1 - i(vprobe_az4))
let t_az4 = (ac1.tv_az4*ti_az4 - 1)/(ac1.tv_az4 + ti_az4 + 2)
let mag_az4 = db(t_az4)
let ph_az4 = 180 + 180*cph(t_az4)/pi
meas ac gain_az4 find mag_az4 at=10
meas ac ugf_az4 when mag_az4=0
meas ac pm_az4 find ph_az4 when mag_az4=0
let ti_amp = i(vprobe_amp)/(1 - i(vprobe_amp))
let t_amp = (ac1.tv_amp*ti_amp - 1)/(ac1.tv_amp + ti_amp + 2)
let mag_amp = db(t_amp)
let ph_amp = 180 + 180*cph(t_amp)/pi
meas ac gain_amp find mag_amp at=10
meas ac ugf_amp when mag_amp=0
meas ac pm_amp find ph_amp when mag_amp=0
let ti_wb1 = i(vprobe_wb1)/(1 - i(vprobe_wb1))
let t_wb1 = (ac1.tv_wb1*ti_wb1 - 1)/(ac1.tv_wb1 + ti_wb1 + 2)
let mag_wb1 = db(t_wb1)
let ph_wb1 = 180 + 180*cph(t_wb1)/pi
meas ac gain_wb1 find mag_wb1 at=10
meas ac ugf_wb1 when mag_wb1=0
meas ac pm_wb1 find ph_wb1 when mag_wb1=0
let ti_wb2 = i(vprobe_wb2)/(1 - i(vprobe_wb2))
let t_wb2 = (ac1.tv_wb2*ti_wb2 - 1)/(ac1.tv_wb2 + ti_wb2 + 2)
let mag_wb2 = db(t_wb2)
let ph_wb2 = 180 + 180*cph(t_wb2)/pi
meas ac gain_wb2 find mag_wb2 at=10
meas ac ugf_wb2 when mag_wb2=0
meas ac pm_wb2 find ph_wb2 when mag_wb2=0
let ti_wb3 = i(vprobe_wb3)/(1 - i(vprobe_wb3))
let t_wb3 = (ac1.tv_wb3*ti_wb3 - 1)/(ac1.tv_wb3 + ti_wb3 + 2)
let mag_wb3 = db(t_wb3)
let ph_wb3 = 180 + 180*cph(t_wb3)/pi
meas ac gain_wb3 find mag_wb3 at=10
meas ac ugf_wb3 when mag_wb3=0
meas ac pm_wb3 find ph_wb3 when mag_wb3=0
let ti_wb4 = i(vprobe_wb4)/(1 - i(vprobe_wb4))
let t_wb4 = (ac1.tv_wb4*ti_wb4 - 1)/(ac1.tv_wb4 + ti_wb4 + 2)
let mag_wb4 = db(t_wb4)
let ph_wb4 = 180 + 180*cph(t_wb4)/pi
meas ac gain_wb4 find mag_wb4 at=10
meas ac ugf_wb4 when mag_wb4=0
meas ac pm_wb4 find ph_wb4 when mag_wb4=0

* write gate resistance
let zgate = -v(wline_gate)/i(vwline_gate)
let rgate = real(zgate)
meas ac rgate_ohm find rgate at=1e6

* figures
let pm_amp_loops = vector(2)
let pm_amp_loops[0] = pm_az1
let pm_amp_loops[1] = pm_amp
let amp_pm_deg = vecmin(pm_amp_loops)
let pm_write_loops = vector(4)
let pm_write_loops[0] = pm_wb1
let pm_write_loops[1] = pm_wb2
let pm_write_loops[2] = pm_wb3
let pm_write_loops[3] = pm_wb4
let write_pm_deg = vecmin(pm_write_loops)
let gains = vector(4)
let gains[0] = gain_az1
let gains[1] = gain_az2
let gains[2] = gain_az3
let gains[3] = gain_az4
let dc_gain_db = vecmin(gains)
let gate_kohm = rgate_ohm/1000
let autozero_ugf_mhz = ugf_az1/1e6
let amplify_ugf_mhz = ugf_amp/1e6
let write_low_ugf_mhz = ugf_wb1/1e6
let write_high_ugf_mhz = ugf_wb2/1e6
let write_low_unloaded_ugf_mhz = ugf_wb3/1e6
let write_high_unloaded_ugf_mhz = ugf_wb4/1e6
let second_pole_mhz = autozero_ugf_mhz*tan(pi*pm_az1/180)
print amp_pm_deg write_pm_deg dc_gain_db gate_kohm
print autozero_ugf_mhz amplify_ugf_mhz write_low_ugf_mhz write_high_ugf_mhz write_low_unloaded_ugf_mhz write_high_unloaded_ugf_mhz second_pole_mhz
.endc
.end
