jamdel gain bench

.include cells/jamdel_pixel.spice
.include cells/jamdel_bias.spice
.include cells/jamdel_switches.spice
.include cells/jamdel_amplifier.spice
.include benches/slot_fixture.spice

* photodiode level, stepping by 1, 2, 3 and 4 mV from slot 2 on
vpd_source pd_source 0 pwl(0 1.0 {2*slot} 1.0 {2*slot+1n} 1.001 {3*slot} 1.001 {3*slot+1n} 1.003
+ {4*slot} 1.003 {4*slot+1n} 1.006 {5*slot} 1.006 {5*slot+1n} 1.010)

.control
set num_threads=1
save v(out) v(vout_ref) v(lineout1)
tran 10n 94u
let clock = 1/4.096e6
let slot = 64*clock
let difference = v(vout_ref) - v(out)

* stored level and held output of each slot
let k = 1
while k < 6
  let twrite = k*slot + 27*clock
  let tread = k*slot + 57*clock
  meas tran line1_$&k find v(lineout1) at=$&twrite
  meas tran difference_$&k find difference at=$&tread
  let k = k + 1
end

* least-squares slope of the difference output against the lineout1 change
let n = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 2
while k < 6
  let km = k - 1
  let x = line1_$&k - line1_$&km
  let y = difference_$&k
  let n = n + 1
  let sx = sx + x
  let sy = sy + y
  let sxx = sxx + x*x
  let sxy = sxy + x*y
  let k = k + 1
end
let gain = (n*sxy - sx*sy)/(n*sxx - sx*sx)
echo "gain = $&gain"
.endc
.end
