jamdel noise estimate bench

.include cells/jamdel_pixel.spice
.include cells/jamdel_bias.spice
.include cells/jamdel_switches.spice
.include cells/jamdel_amplifier.spice

* This is an estimate and not a periodic noise analysis, which ngspice does not have. Each phase
* is held as a dc configuration, its .noise density is read per device, and the samples that one
* difference holds are combined in the control block with the weight of their spacing.
* Photon shot noise belongs to the signal and is left out.

* The deck holds six circuits, and at some corners their joint operating point fails every
* stepping method. A 1e14 Ohm shunt on every node, 10 fA at 1 V, lets it converge.
.options rshunt=1e14

vdd avdd 0 {vdd}
vrst vrst 0 1.25
vref vref 0 0.5
vout_ref vout_ref 0 0.8
vlevel level 0 1.25

* write-back, store written from pd at the dark level, where the estimate is highest
* The loop runs with out at 2 pF (suffix w) and at its own wiring alone (suffix u), 50 fF to the adc
* input, because a sampling ADC may hold its capacitor off out while a row is written.
iref_w avdd iref_w 1u
vpd_w pd_w 0 dc 1.25 ac 1
xbias_w iref_w lineout1_w lineout2_w ibias_w avdd 0 jamdel_bias
xpixel_w pd_w lineout1_w lineout2_w wline_w avdd avdd avdd 0 vrst avdd 0 avdd jamdel_pixel
xswitches_w 0 avdd 0 0 inp_w inn_w out_w sum_w cf_w wline_w lineout1_w lineout2_w vref vout_ref avdd 0 jamdel_switches
xamplifier_w inp_w inn_w out_w lineout2_w sum_w cf_w ibias_w avdd 0 jamdel_amplifier
* sum and cf float in this phase, held as in the read phases below
rfloat_w sum_w lineout2_w 10g noisy=0
rfloatcf_w cf_w vout_ref 10g noisy=0
cout_w out_w 0 2p

iref_u avdd iref_u 1u
vpd_u pd_u 0 dc 1.25 ac 1
xbias_u iref_u lineout1_u lineout2_u ibias_u avdd 0 jamdel_bias
xpixel_u pd_u lineout1_u lineout2_u wline_u avdd avdd avdd 0 vrst avdd 0 avdd jamdel_pixel
xswitches_u 0 avdd 0 0 inp_u inn_u out_u sum_u cf_u wline_u lineout1_u lineout2_u vref vout_ref avdd 0 jamdel_switches
xamplifier_u inp_u inn_u out_u lineout2_u sum_u cf_u ibias_u avdd 0 jamdel_amplifier
rfloat_u sum_u lineout2_u 10g noisy=0
rfloatcf_u cf_u vout_ref 10g noisy=0
cout_u out_u 0 50f

* other rows as estimated loads
cline1_w lineout1_w 0 250f
cline2_w lineout2_w 0 250f
cwline_w wline_w 0 300f
cline1_u lineout1_u 0 250f
cline2_u lineout2_u 0 250f
cwline_u wline_u 0 300f

* read phases
* One circuit holds autozero, restore and amplify in turn. The write gate is held on from a bench
* level so that the store has a dc level, and its noise is left out, because the store is frozen
* while these phases run. Probes read the charge of the summing node and of the inverting input.
* Neither node has a dc path in every phase, so noiseless 10 GOhm bench resistors set their levels.
* They hold the junction leakage at 70 C to millivolts, and their 160 Hz corner on C_f lies below
* the band that the double sample passes.
iref avdd iref 1u
vautozero autozero 0 {vdd}
vrestore restore 0 0
vamplify amplify 0 0
xbias iref lineout1 lineout2 ibias avdd 0 jamdel_bias
xpixel level lineout1 lineout2 level avdd avdd avdd 0 vrst avdd 0 avdd jamdel_pixel
xswitches autozero 0 restore amplify inp inn out sum cf wline lineout1 lineout2 vref vout_ref avdd 0 jamdel_switches
xamplifier inp gate out lineout2 island cf ibias avdd 0 jamdel_amplifier
vsum sum island 0
hsum charge_sum 0 vsum 1
vinn inn gate 0
hinn charge_inn 0 vinn 1
rfloat island cf 10g noisy=0
rfloatcf cf vout_ref 10g noisy=0
cout out 0 2p
cline1 lineout1 0 250f
cline2 lineout2 0 250f
cwline wline 0 300f

* storage and photodiode nodes
iref_s avdd iref_s 1u
vpd_s pd_s 0 dc 1.25 ac 1
vwline_s wline_s 0 dc 1.25 ac 1
xbias_s iref_s lineout1_s lineout2_s ibias_s avdd 0 jamdel_bias
xpixel_s pd_s lineout1_s lineout2_s wline_s avdd avdd avdd 0 vrst avdd 0 avdd jamdel_pixel
xphotodiode_s pd_s 0 sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
cline1_s lineout1_s 0 250f
cline2_s lineout2_s 0 250f
iref_o avdd iref_o 1u
vwline_o wline_o 0 dc 1.25 ac 1
xbias_o iref_o lineout1_o lineout2_o ibias_o avdd 0 jamdel_bias
xpixel_o level lineout1_o lineout2_o wline_o avdd avdd 0 avdd vrst avdd 0 avdd jamdel_pixel
cline1_o lineout1_o 0 250f
cline2_o lineout2_o 0 250f

* summing node, inverting input and capacitor array, with out held by a bench source
iref_c avdd iref_c 1u
vsum_c sum_c 0 dc 0.5 ac 1
vinn_c inn_c 0 dc 0.5 ac 1
vcin_c cin_c 0 0.4
vcf_c cf_c 0 0.8
vout_c out_c 0 0.8
xbias_c iref_c cin_c cin_c ibias_c avdd 0 jamdel_bias
xswitches_c 0 0 0 0 vref inn_c out_c sum_c cf_c wline_c cin_c cin_c vref vout_ref avdd 0 jamdel_switches
xamplifier_c vref inn_c out_c cin_c sum_c cf_c ibias_c avdd 0 jamdel_amplifier

btemp kelvin 0 v = temper + 273.15

.control
set num_threads=1
set prefix = "."
set spectrum = ".onoise_spectrum"

* operating point
op
let kt = 1.380649e-23*v(kelvin)
let supply = v(avdd)
let settled = abs(v(lineout2_w) - v(lineout1_w))
set kt = "$&kt"
set supply = "$&supply"
set settled = "$&settled"

* follower gains and node capacitances
* The store is read as the wline current with the write gate on less the current with it off.
ac dec 1 1k 100k
let w = 2*pi*100k
let a1 = abs(v(lineout1_w)[0])
let a2 = abs(v(lineout2_w)[0]/v(xpixel_w.store)[0])
let c_photodiode = abs(imag(i(vpd_s)[2]))/w
let c_store = abs(imag(i(vwline_s)[2]))/w - abs(imag(i(vwline_o)[2]))/w
let c_in = abs(imag(i(vcin_c)[2]))/w
let c_f = abs(imag(i(vcf_c)[2]))/w
let c_sum = abs(imag(i(vsum_c)[2]))/w
let c_inn = abs(imag(i(vinn_c)[2]))/w
let gain = c_in/c_f
set a1 = "$&a1"
set a2 = "$&a2"
set c_photodiode = "$&c_photodiode"
set c_store = "$&c_store"
set c_in = "$&c_in"
set c_sum = "$&c_sum"
set c_inn = "$&c_inn"
set gain = "$&gain"
set clock = 244.140625e-9

* write-back
* The store keeps the loop's noise at write fall, referred to lineout2 by follower 2. The two
* writes lie one frame (2048 clocks) apart, so the density is weighted by 4 sin^2(pi f T) from
* 1 Hz, where that weight is already 1e-5, to 10 GHz, far above the write-back loop. The write
* gate's own noise is the store's kT/C term. The worse of the two loads is taken.
set write_worst = 0
foreach load w u
  noise v(xpixel_{$load}.store) vpd_{$load} dec 40 1 10g 1
  setplot previous

* followers, selects and line sinks against the amplifier, bias chain and switches
  let density = onoise_spectrum^2
  let pixel = 0*density
  foreach device xfollow1.msky130_fd_pr__nfet_01v8_lvt xselect1.msky130_fd_pr__nfet_01v8_lvt xfollow2.msky130_fd_pr__nfet_01v8_lvt xselect2.msky130_fd_pr__nfet_01v8_lvt xreset.msky130_fd_pr__pfet_01v8
    let pixel = pixel + v("onoise.m.xpixel_{$load}.{$device}")^2
  end
  foreach device xsink1a xsink1b xsink1c xsink2a xsink2b xsink2c
    let pixel = pixel + v("onoise.m.xbias_{$load}.{$device}.msky130_fd_pr__nfet_01v8")^2
  end
  let gate = v("onoise.m.xpixel_{$load}.xwriten.msky130_fd_pr__nfet_01v8_lvt")^2 + v("onoise.m.xpixel_{$load}.xwritep.msky130_fd_pr__pfet_01v8_lvt")^2
  let other = density - pixel - gate
  let other = (other + abs(other))/2

* The weight turns many times between two points at high frequency, so it is integrated exactly
* over each interval, with the density taken as linear in frequency there.
  let n = length(frequency)
  let fa = frequency[0,n-2]
  let fb = frequency[1,n-1]
  let omega = 2*pi*2048*$clock
  let write_both = 0
  foreach group pixel other
    let p = $a2^2*$group
    let pa = p[0,n-2]
    let pb = p[1,n-1]
    let flat = mean((pa + pb)*(fb - fa)/2)*(n - 1)
    let cosine = mean((pb*sin(omega*fb) - pa*sin(omega*fa))/omega + (pb - pa)/(fb - fa)*(cos(omega*fb) - cos(omega*fa))/omega^2)*(n - 1)
    let write_$group = 2*flat - 2*cosine
    let write_both = write_both + write_$group
  end
  set write_{$load} = "$&write_both"
  if write_both gt $write_worst
    set write_worst = "$&write_both"
    set write_pixel = "$&write_pixel"
    set write_other = "$&write_other"
  end
end

* autozero, restore and read
* The difference holds the summing node's charge at autozero fall (12 clocks), the inverting
* input's charge at restore fall (31 clocks) and the output at the end of amplify (59 clocks).
* Each device's input-referred densities in the three phases are combined with the cosine of
* each spacing, from 2 kHz, where the weight is about 0.02, to 10 GHz. .noise gives magnitudes
* alone, so a device reaches the restore sample with the sign that cancels its density at 2 kHz,
* as its slow noise must. The switch that opens to end a phase is its island's kT/C term.
noise v(charge_sum) vpd_w dec 40 2k 10g 1
setplot previous
set autozero_plot = $curplot
alter vautozero dc = 0
alter vrestore dc = $supply
noise v(charge_inn) vpd_w dec 40 2k 10g 1
setplot previous
set restore_plot = $curplot
alter vrestore dc = 0
alter vamplify dc = $supply
op
let held = v(out)
set held = "$&held"
noise v(out) vpd_w dec 40 2k 10g 1
setplot previous
let to_input = 1/(2*pi*frequency*$c_in)
let n = length(frequency)
let fa = frequency[0,n-2]
let fb = frequency[1,n-1]
let omega1 = 2*pi*(59 - 12)*$clock
let omega2 = 2*pi*(59 - 31)*$clock
let omega3 = 2*pi*(31 - 12)*$clock

* line devices (group 1), amplifier and bias chain (group 2)
* cross1 pairs the read with autozero, cross2 the read with restore, cross3 autozero with restore.
* The reference devices of jamdel_bias reach the line sink and the amplifier's tail with opposite
* signs, so each schematic device gets its own sign. The amplifier, the switches and the rest of
* the pixel share one sign, which cancels their slow noise to within a few percent.
set line_devices = ( onoise.m.xpixel.xfollow2.msky130_fd_pr__nfet_01v8_lvt onoise.m.xpixel.xselect2.msky130_fd_pr__nfet_01v8_lvt onoise.m.xbias.xsink2a.msky130_fd_pr__nfet_01v8 onoise.m.xbias.xsink2b.msky130_fd_pr__nfet_01v8 onoise.m.xbias.xsink2c.msky130_fd_pr__nfet_01v8 )
set bias_devices = ( onoise.m.xbias.xrefc.msky130_fd_pr__nfet_01v8 onoise.m.xbias.xref.msky130_fd_pr__nfet_01v8 onoise.m.xbias.xpref.msky130_fd_pr__nfet_01v8 onoise.m.xbias.xpdiode.msky130_fd_pr__pfet_01v8 onoise.m.xbias.xpcascode.msky130_fd_pr__pfet_01v8 onoise.m.xbias.xcascode.msky130_fd_pr__nfet_01v8 onoise.m.xbias.xampc.msky130_fd_pr__nfet_01v8 onoise.m.xbias.xamp1.msky130_fd_pr__nfet_01v8 onoise.m.xbias.xamp2.msky130_fd_pr__nfet_01v8 onoise.m.xbias.xamp3.msky130_fd_pr__nfet_01v8 onoise.m.xbias.xamp4.msky130_fd_pr__nfet_01v8 onoise.m.xbias.xamp5.msky130_fd_pr__nfet_01v8 onoise.m.xbias.xamp6.msky130_fd_pr__nfet_01v8 onoise.m.xbias.xamp7.msky130_fd_pr__nfet_01v8 onoise.m.xbias.xamp8.msky130_fd_pr__nfet_01v8 onoise.m.xbias.xamp9.msky130_fd_pr__nfet_01v8 onoise.m.xbias.xsink1a.msky130_fd_pr__nfet_01v8 onoise.m.xbias.xsink1b.msky130_fd_pr__nfet_01v8 onoise.m.xbias.xsink1c.msky130_fd_pr__nfet_01v8 )
let listed_autozero = 0*frequency
let listed_restore = 0*frequency
let listed_read = 0*frequency
foreach group 1 2
  if $group = 1
    set devices = ( $line_devices )
  else
    set devices = ( $bias_devices )
  end
  let flat$group = 0*frequency
  let cross1$group = 0*frequency
  let cross2$group = 0*frequency
  let cross3$group = 0*frequency
  foreach device $devices
    let autozero = v("$autozero_plot$prefix$device")*to_input
    let restore = v("$restore_plot$prefix$device")*to_input
    let read = v("$device")/$gain
    let sign = 1
    if abs(read[0] - abs(autozero[0] - restore[0])) lt abs(read[0] - autozero[0] - restore[0])
      let sign = -1
    end
    let polarity = 1
    if autozero[0] + sign*restore[0] lt 0
      let polarity = -1
    end
    let flat$group = flat$group + read^2 + autozero^2 + restore^2
    let cross1$group = cross1$group - 2*polarity*read*autozero
    let cross2$group = cross2$group - 2*polarity*sign*read*restore
    let cross3$group = cross3$group + 2*sign*autozero*restore
    let listed_autozero = listed_autozero + autozero^2
    let listed_restore = listed_restore + restore^2
    let listed_read = listed_read + read^2
  end
end
let excluded_autozero = 0*frequency
let excluded_restore = 0*frequency
let excluded_read = 0*frequency
foreach device onoise.m.xpixel.xwriten.msky130_fd_pr__nfet_01v8_lvt onoise.m.xpixel.xwritep.msky130_fd_pr__pfet_01v8_lvt onoise.m.xswitches.xautozero.msky130_fd_pr__nfet_01v8 onoise.m.xswitches.xrestore.msky130_fd_pr__nfet_01v8
  let excluded_autozero = excluded_autozero + (v("$autozero_plot$prefix$device")*to_input)^2
  let excluded_restore = excluded_restore + (v("$restore_plot$prefix$device")*to_input)^2
  let excluded_read = excluded_read + (v("$device")/$gain)^2
end
let autozero = (v("$autozero_plot$spectrum")*to_input)^2 - listed_autozero - excluded_autozero
let restore = (v("$restore_plot$spectrum")*to_input)^2 - listed_restore - excluded_restore
let read = (onoise_spectrum/$gain)^2 - listed_read - excluded_read
let autozero = sqrt((autozero + abs(autozero))/2)
let restore = sqrt((restore + abs(restore))/2)
let read = sqrt((read + abs(read))/2)
let flat2 = flat2 + read^2 + autozero^2 + restore^2
let cross12 = cross12 - 2*read*autozero
let cross22 = cross22 - 2*read*restore
let cross32 = cross32 + 2*autozero*restore

* integrals
foreach group 1 2
  let p = flat$group
  let pa = p[0,n-2]
  let pb = p[1,n-1]
  let sampled$group = mean((pa + pb)*(fb - fa)/2)*(n - 1)
  foreach term 1 2 3
    let p = cross$term$group
    let omega = omega$term
    let pa = p[0,n-2]
    let pb = p[1,n-1]
    let sampled$group = sampled$group + mean((pb*sin(omega*fb) - pa*sin(omega*fa))/omega + (pb - pa)/(fb - fa)*(cos(omega*fb) - cos(omega*fa))/omega^2)*(n - 1)
  end
end

* terms in uV rms, input-referred
* Each kT/C term holds the whole band of a switch that opens onto its node: the reset and the
* store once in each of the two frames, the summing node at autozero fall and the inverting input
* at restore fall.
let write_pixel_uv = 1e6*sqrt($write_pixel)
let write_amplifier_uv = 1e6*sqrt($write_other)
let read_uv = 1e6*sqrt(sampled1)
let amplifier_uv = 1e6*sqrt(sampled2)
let reset_uv = 1e6*$a1*sqrt(2*$kt/$c_photodiode)
let store_uv = 1e6*$a2*sqrt(2*$kt/$c_store)
let input_cap_uv = 1e6*sqrt($kt*$c_sum)/$c_in
let restore_uv = 1e6*sqrt($kt*$c_inn)/$c_in
let noise_uv = sqrt(write_pixel_uv^2 + write_amplifier_uv^2 + read_uv^2 + amplifier_uv^2 + reset_uv^2 + store_uv^2 + input_cap_uv^2 + restore_uv^2)
print write_pixel_uv write_amplifier_uv read_uv amplifier_uv reset_uv store_uv input_cap_uv restore_uv

* write-back at each load
let write_loaded_uv = 1e6*sqrt($write_w)
let write_unloaded_uv = 1e6*sqrt($write_u)
print write_loaded_uv write_unloaded_uv

* the total is printed only from a write loop that has settled and an amplifier inside its range
if $settled lt 1e-3 & $held gt 0.35 & $held lt 1.3
  print noise_uv
else
  echo "operating point out of range, lineout2 - lineout1 $settled V, out in amplify $held V"
end

* capacitances and gains behind the kT/C terms
let photodiode_ff = 1e15*$c_photodiode
let store_ff = 1e15*$c_store
let summing_ff = 1e15*$c_sum
let inverting_ff = 1e15*$c_inn
let follower1_gain = $a1
let follower2_gain = $a2
let amplifier_gain = $gain
print photodiode_ff store_ff summing_ff inverting_ff follower1_gain follower2_gain amplifier_gain
.endc
.end
