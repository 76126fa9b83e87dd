jamdel offset bench

.include cells/jamdel_pixel.spice
.include cells/jamdel_bias.spice
.include cells/jamdel_switches.spice
.include cells/jamdel_amplifier.spice
.include benches/sequencer_drive.spice
.include benches/row_fixture.spice

* frame of one row slot, 64 clocks
.model jamdel_sequencer_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sequencer/jamdel_sequencer.vvp" "+first_row=0" "+last_row=0" "+frame_clocks=64"]

* The default reltol leaves timestep noise from the charge that the switches inject in the held
* output. At 1e-4 every sample tried lies within 2 uV of its value at 1e-6.
.options reltol=1e-4

vdd avdd 0 {vdd}

* photocurrent over the 54-clock integration, to the step bench's level
ipd0 pd0 0 21.458n

* reference frame
* Row 0 first leaves reset half a clock into its slot and integrates 26.5 clocks to its first
* write. This pulse adds the charge of the other 27.5 clocks of a frame in clocks 1 and 2, and
* frame 0 is then a full frame. The store starts near its written level.
icharge0 pd0 0 pulse(0 {21.458n*27.5/2} {2*clock} 1n 1n {2*clock-1n} 1)
.ic v(pd0)={reset_level} v(xpixel.store)={reset_level-21.458n*54*clock/photodiode_capacitance}

.control
set num_threads=1
save v(out) v(vout_ref) v(lineout1)
tran 100n 31u
let clock = 1/4.096e6
let frame = 64*clock
let start = clock
let difference = v(vout_ref) - v(out)

* frame 1 against frame 0
let twrite0 = start + 27*clock
let twrite1 = start + frame + 27*clock
meas tran line1_frame0 find v(lineout1) at=$&twrite0
meas tran line1_frame1 find v(lineout1) at=$&twrite1
let thold = start + frame + 9.6e-6
let tend = start + frame + 14.3e-6
meas tran difference_held avg difference from=$&thold to=$&tend

let offset_mv = 1e3*(difference_held/8 - (line1_frame1 - line1_frame0))
echo "offset_mv = $&offset_mv"
.endc
.end
