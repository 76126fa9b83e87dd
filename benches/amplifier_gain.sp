jamdel amplifier gain bench

.include cells/jamdel_amplifier.spice

.param cycle = 8u

vdd avdd 0 {vdd}
vref_source vref_source 0 0.5
rvref vref_source vref 100
vout_ref_source vout_ref_source 0 0.8
rvout_ref vout_ref_source vout_ref 100
ibias ibias 0 5u

* reset for the first 2 us of each cycle
vreset_bar reset_bar 0 pulse({vdd} 0 100n 1n 1n {2u-100n} {cycle})
xinvreset reset_bar 0 0 avdd avdd reset sky130_fd_sc_hd__inv_1
xinvreset_n reset 0 0 avdd avdd reset_n sky130_fd_sc_hd__inv_1
xresetsum sum reset vref 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetoutn out reset vout_ref 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xresetoutp out reset_n vout_ref avdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* out is held on vout_ref with the summing node, because the open-loop OTA would otherwise run
* to a rail and leave its charge on C_f

* input steps of 1, 2, 3 and 4 mV at 4 us, back to the base level during the next reset
vcin_source cin_source 0 pwl(0 0.45
+ {4u} 0.45 {4u+20n} 0.451 {9u} 0.451 {9u+20n} 0.45
+ {cycle+4u} 0.45 {cycle+4u+20n} 0.452 {cycle+9u} 0.452 {cycle+9u+20n} 0.45
+ {2*cycle+4u} 0.45 {2*cycle+4u+20n} 0.453 {2*cycle+9u} 0.453 {2*cycle+9u+20n} 0.45
+ {3*cycle+4u} 0.45 {3*cycle+4u+20n} 0.454)
rcin cin_source cin 1k

* amplifier in gain 8, inn on the summing node and C_f across the output
xamplifier vref sum out cin sum out ibias avdd 0 jamdel_amplifier
xadc out 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.control
set num_threads=1
save v(out) v(vout_ref) v(cin)
tran 5n 32u
let cycle = 8u
let difference = v(vout_ref) - v(out)

* difference and input before and after each step
* A failed measure keeps its old value, so each starts from a value that no run can give.
let k = 0
while k < 4
  let tbefore = k*cycle + 3.5u
  let tafter = k*cycle + 7.5u
  let difference_before_$&k = 1e30
  let difference_after_$&k = 1e30
  let input_before_$&k = 1e30
  let input_after_$&k = 1e30
  meas tran difference_before_$&k find difference at=$&tbefore
  meas tran difference_after_$&k find difference at=$&tafter
  meas tran input_before_$&k find v(cin) at=$&tbefore
  meas tran input_after_$&k find v(cin) at=$&tafter
  let k = k + 1
end

* least-squares slope of the difference change against the input step
let missing = 0
let n = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 0
while k < 4
  let x = input_after_$&k - input_before_$&k
  let y = difference_after_$&k - difference_before_$&k
  let missing = missing + (abs(input_before_$&k) gt 1e29) + (abs(input_after_$&k) gt 1e29)
  let missing = missing + (abs(difference_before_$&k) gt 1e29) + (abs(difference_after_$&k) gt 1e29)
  let n = n + 1
  let sx = sx + x
  let sy = sy + y
  let sxx = sxx + x*x
  let sxy = sxy + x*y
  let k = k + 1
end
if missing = 0
  let gain = (n*sxy - sx*sy)/(n*sxx - sx*sx)
  echo "gain = $&gain"
else
  echo "error: $&missing measurements failed, no gain"
end
.endc
.end
