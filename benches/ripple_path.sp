jamdel ripple path bench

.include build/ripple/jamdel_column_split.spice
.include benches/sequencer_drive.spice
.include build/ripple/column_fixture_split.spice

.model jamdel_sequencer_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sequencer/jamdel_sequencer.vvp" "+first_row=0" "+last_row=0" "+frame_clocks=214"]

* rippled supply: 0 all, 1 pixels, 2 bias, 3 amplifier, 4 switches, 5 row drivers
.param ripple_path = 0
.param ripple_frequency = 1meg
.param ripple_phase = 0
.param frame_length = {214*clock}

* The ripple starts on a rising zero crossing within the first period of frame 3, timed to reach
* ripple_phase (degrees) at the start of frame 4, so frame 2 stays clean as the reference.
.subckt ripple_supply supply amplitude=0
vsupply supply 0 sin({vdd} {amplitude} {ripple_frequency}
+ {clock + 4*frame_length - (ripple_phase/360 + floor(ripple_frequency*frame_length - ripple_phase/360))/ripple_frequency})
.ends

* block supplies
xpixel_supply avdd_pixel ripple_supply amplitude={ripple_path == 0 || ripple_path == 1 ? 0.02 : 0}
xbias_supply avdd_bias ripple_supply amplitude={ripple_path == 0 || ripple_path == 2 ? 0.02 : 0}
xamplifier_supply avdd_amplifier ripple_supply amplitude={ripple_path == 0 || ripple_path == 3 ? 0.02 : 0}
xswitches_supply avdd_switches ripple_supply amplitude={ripple_path == 0 || ripple_path == 4 ? 0.02 : 0}
xdrive_supply avdd_drive ripple_supply amplitude={ripple_path == 0 || ripple_path == 5 ? 0.02 : 0}

* photocurrents, ten times 568 pA
ipd0 pd0 0 5.68n
ipd1 pd1 0 5.68n
ipd2 pd2 0 5.68n
ipd3 pd3 0 5.68n
ipd4 pd4 0 5.68n
ipd5 pd5 0 5.68n
ipd6 pd6 0 5.68n
ipd7 pd7 0 5.68n
ipd8 pd8 0 5.68n
ipd9 pd9 0 5.68n
ipd10 pd10 0 5.68n
ipd11 pd11 0 5.68n
ipd12 pd12 0 5.68n
ipd13 pd13 0 5.68n
ipd14 pd14 0 5.68n
ipd15 pd15 0 5.68n
ipd16 pd16 0 5.68n
ipd17 pd17 0 5.68n
ipd18 pd18 0 5.68n
ipd19 pd19 0 5.68n
ipd20 pd20 0 5.68n
ipd21 pd21 0 5.68n
ipd22 pd22 0 5.68n
ipd23 pd23 0 5.68n
ipd24 pd24 0 5.68n
ipd25 pd25 0 5.68n
ipd26 pd26 0 5.68n
ipd27 pd27 0 5.68n
ipd28 pd28 0 5.68n
ipd29 pd29 0 5.68n
ipd30 pd30 0 5.68n
ipd31 pd31 0 5.68n

.ic v(pd0)=1.25

.control
set num_threads=1
save v(out) v(vout_ref)
tran 50n 225u
let diff = v(vout_ref) - v(out)
write ripple.raw diff
.endc
.end
