set root [pwd]
set directory [file normalize $::env(SIGNOFF_DIR)]
set header [file normalize $::env(SIGNOFF_HEADER)]
set netlist [file normalize $::env(SIGNOFF_NETLIST)]
cd $directory

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# one ngspice run, figures echoed as name = number
proc simulate {name body} {
    global directory header netlist
    set deck [file join $directory $name.sp]
    set output [open $deck w]
    puts $output "jamdel model bench, $name"
    puts $output ".include $header"
    puts $output ".include $netlist"
    puts $output $body
    close $output
    set log [file join $directory $name.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1}]} {
        fail "ngspice stopped on $name.sp, see $log"
    }
    set text [read [set input [open $log]]]
    close $input
    if {[regexp -line {^.*(Error|error:).*$} $text line]} {
        fail "$name.sp: $line"
    }
    set figures [dict create]
    foreach {- figure value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        if {![string is double -strict $value]} {
            fail "$name.sp printed $figure = $value"
        }
        dict set figures $figure $value
    }
    return $figures
}

proc value {figures name} {
    if {![dict exists $figures $name]} {
        fail "no figure $name"
    }
    return [dict get $figures $name]
}

# one pixel with its line sinks
# Each deck sets the inverter inputs (reset_bar, select_bar, write_bar), pd and wline.
set pixel {vdd avdd 0 {vdd}
vrst vrst 0 1.25
iref avdd iref 1u
xinvreset reset_bar 0 0 avdd avdd rst_n sky130_fd_sc_hd__inv_1
xinvselect select_bar 0 0 avdd avdd select sky130_fd_sc_hd__inv_1
xinvwrite write_bar 0 0 avdd avdd write sky130_fd_sc_hd__inv_1
xinvwrite_n write 0 0 avdd avdd write_n sky130_fd_sc_hd__inv_1
xpixel pd lineout1 lineout2 wline rst_n select write write_n vrst avdd 0 avdd jamdel_pixel
xbias iref lineout1 lineout2 ibias avdd 0 jamdel_bias
vibias ibias 0 1.0}

# photodiode node
# The bench photodiode is a kit MIM capacitor, so its capacitance follows the capacitance corner.
set photodiode [simulate photodiode [string map [list @PIXEL@ $pixel] {
@PIXEL@
vreset_bar reset_bar 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vselect_bar select_bar 0 {vdd}
vwrite_bar write_bar 0 {vdd}
ipd pd 0 5.68n
xphotodiode pd 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
vwline wline 0 0.8
.ic v(pd)=1.0 v(xpixel.store)=1.0
.control
set num_threads=1
save v(pd)
tran 10n 30u
meas tran early find v(pd) at=5u
meas tran late find v(pd) at=25u
let slope = (early - late)/20u
let photodiode_capacitance = 5.68n/slope
let reset_level = early + slope*(5u - 1.0005u)
echo "photodiode_capacitance = $&photodiode_capacitance"
echo "reset_level = $&reset_level"
.endc
.end
}]]

# photodiode range at read
# The photodiode reads 325 to 568 pA over the full-rate integration of 2038 clocks, and the step
# bench reads ten times 568 pA over 204 clocks, which lands within 0.2% of the brightest level.
set capacitance [value $photodiode photodiode_capacitance]
set reset [value $photodiode reset_level]
set integration [expr {2038 / 4.096e6}]
set brightest [expr {$reset - 568e-12 * $integration / $capacitance}]
set darkest [expr {$reset - 325e-12 * $integration / $capacitance}]

# followers
# the write line is joined to pd and the write gate is on, so the store follows pd at DC
set followers [simulate followers [string map [list @PIXEL@ $pixel @BRIGHTEST@ $brightest @DARKEST@ $darkest] {
@PIXEL@
vlevel pd 0 1.0
vreset_bar reset_bar 0 0
vselect_bar select_bar 0 0
vwrite_bar write_bar 0 0
vjoin wline pd 0
.control
set num_threads=1
dc vlevel @BRIGHTEST@ @DARKEST@ 0.002
let x = v(pd)
let line1 = v(lineout1)
let line2 = v(lineout2)
let spread = mean(x*x) - mean(x)*mean(x)
let follower1_gain = (mean(x*line1) - mean(x)*mean(line1))/spread
let follower2_gain = (mean(x*line2) - mean(x)*mean(line2))/spread
let follower1_shift = follower1_gain*mean(x) - mean(line1)
let follower2_shift = follower2_gain*mean(x) - mean(line2)
echo "follower1_gain = $&follower1_gain"
echo "follower1_shift = $&follower1_shift"
echo "follower2_gain = $&follower2_gain"
echo "follower2_shift = $&follower2_shift"
.endc
.end
}]]

# amplifier with its switches
# Slots 2 to 5 step pd by 1 to 4 mV as in the gain bench, and slot 6 by -60 mV for settling. They
# start from the brightest level, where the step bench reads, because the output offset moves with
# the stored level (-0.04 mV at pd = 1.0 V and -0.75 mV at 0.84 V, ff_hot).
set amplifier [simulate amplifier [string map [list @ROOT@ $root @LEVEL@ $brightest] {
.include @ROOT@/benches/slot_fixture.spice
.param level = @LEVEL@
vpd_source pd_source 0 pwl(0 {level} {2*slot} {level} {2*slot+1n} {level+0.001} {3*slot} {level+0.001}
+ {3*slot+1n} {level+0.003} {4*slot} {level+0.003} {4*slot+1n} {level+0.006} {5*slot} {level+0.006}
+ {5*slot+1n} {level+0.010} {6*slot} {level+0.010} {6*slot+1n} {level-0.050})
.control
set num_threads=1
save v(out) v(vout_ref) v(lineout1) v(lineout2)
tran 10n 109.5u
let clock = 1/4.096e6
let slot = 64*clock
let difference = v(vout_ref) - v(out)
let residue = v(lineout2) - v(lineout1)

let k = 1
while k < 7
  let twrite = k*slot + 27*clock
  let tread = k*slot + 57*clock
  meas tran line1_$&k find v(lineout1) at=$&twrite
  meas tran residue_$&k find residue at=$&twrite
  meas tran difference_$&k find difference at=$&tread
  let k = k + 1
end

* gain and intercept over slots 2 to 5
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 2
while k < 6
  let km = k - 1
  let x = line1_$&k - line1_$&km
  let y = difference_$&k
  let sx = sx + x
  let sy = sy + y
  let sxx = sxx + x*x
  let sxy = sxy + x*y
  let k = k + 1
end
let amplifier_gain = (4*sxy - sx*sy)/(4*sxx - sx*sx)
let output_offset = (amplifier_gain*sx - sy)/4
let writeback_residue = (residue_2 + residue_3 + residue_4 + residue_5)/4

* settling of slot 6 from the start of amplify
let tstart = 6*slot + 31*clock
let tend = 6*slot + 58*clock
meas tran final find v(out) at=$&tend
meas tran initial find v(out) at=$&tstart
let step = final - initial
let level10 = final - 0.1*step
let level1 = final - 0.01*step
meas tran t10 when v(out)=$&level10 rise=last from=$&tstart to=$&tend
meas tran t1 when v(out)=$&level1 rise=last from=$&tstart to=$&tend
let settling_time_constant = (t1 - t10)/ln(10)
let rate = deriv(v(out))
meas tran slew_rate max rate from=$&tstart to=$&tend
echo "amplifier_gain = $&amplifier_gain"
echo "output_offset = $&output_offset"
echo "writeback_residue = $&writeback_residue"
echo "settling_time_constant = $&settling_time_constant"
echo "slew_rate = $&slew_rate"
echo "output_step = $&step"
.endc
.end
}]]

# held store
# written to the brightest level, then held with the write line parked on vout_ref
set droop [simulate droop [string map [list @PIXEL@ $pixel @LEVEL@ $brightest] {
@PIXEL@
vwline wline_source 0 pwl(0 @LEVEL@ 3.5u @LEVEL@ 3.6u 0.8)
rwline wline_source wline 1k
vwrite_bar write_bar 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 3u 0 3.001u {vdd})
vselect_bar select_bar 0 {vdd}
vreset_bar reset_bar 0 {vdd}
cpd pd 0 788f
.ic v(xpixel.store)=0.8
.control
set num_threads=1
save v(xpixel.store)
tran 20n 220u
meas tran early find v(xpixel.store) at=20u
meas tran late find v(xpixel.store) at=220u
let droop_rate = (late - early)/200u
echo "droop_rate = $&droop_rate"
.endc
.end
}]]

# parameters
set parameters [dict merge $photodiode $followers $droop]
foreach name {amplifier_gain output_offset writeback_residue settling_time_constant slew_rate} {
    dict set parameters $name [value $amplifier $name]
}
set file [open [file join $directory parameters.txt] w]
dict for {name number} $parameters {
    puts $file "$name $number"
}
close $file

# transistor step, from the step bench's own deck
set input [open [file join $root benches step.sp]]
set deck [read $input]
close $input
set deck [join [lrange [split $deck "\n"] 1 end] "\n"]
set deck [string map [list ".include cells/" ".include $root/cells/" ".include benches/" ".include $root/benches/" "\$ROOT" $root] $deck]
set transistors [simulate step $deck]

# model on the same stimulus
set image [file join $root build sequencer jamdel_column_step_tb.vvp]
if {[catch {exec make -s -C $root $image >@ stdout 2>@ stderr}]} {
    fail "the model's step testbench does not build"
}
if {[catch {exec vvp -n $image +parameters=[file join $directory parameters.txt] 2>@1} log]} {
    fail "the model's step testbench stopped: $log"
}
set model [dict create]
foreach {- figure number} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
    dict set model $figure $number
}

# agreement on the held difference output
set held_model [expr {([value $model difference_high] + [value $model difference_low]) / 2}]
set held_transistors [expr {([value $transistors difference_high] + [value $transistors difference_low]) / 2}]
if {$held_transistors == 0} {
    fail "the transistor step holds no difference"
}
puts "error_pct = [expr {100 * abs($held_model - $held_transistors) / abs($held_transistors)}]"
puts "difference_model_mv = [expr {1e3 * $held_model}]"
puts "difference_transistors_mv = [expr {1e3 * $held_transistors}]"
puts "photodiode_capacitance_ff = [expr {1e15 * [value $parameters photodiode_capacitance]}]"
puts "reset_level_v = [value $parameters reset_level]"
foreach name {follower1_gain follower2_gain amplifier_gain} {
    puts "$name = [value $parameters $name]"
}
foreach name {follower1_shift follower2_shift output_offset writeback_residue} {
    puts "${name}_mv = [expr {1e3 * [value $parameters $name]}]"
}
puts "settling_time_constant_ns = [expr {1e9 * [value $parameters settling_time_constant]}]"
puts "slew_rate_v_per_us = [expr {1e-6 * [value $parameters slew_rate]}]"
puts "droop_rate_mv_per_ms = [expr {[value $parameters droop_rate]}]"
