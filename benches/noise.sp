jamdel amplifier noise bench

.include cells/jamdel_amplifier.spice
.include cells/jamdel_bias.spice

vdd avdd 0 {vdd}
vref vref 0 0.5
vleak vleak 0 0.7
iref avdd iref 1u

* amplify, gain 8 into 2 pF
* lineout2 comes from a bench source, so the pixel followers are left out of the .noise figure
vlineout2 lineout2 0 dc 0.4 ac 1
xbias iref lineout2 lineout2 ibias avdd 0 jamdel_bias
xamp vref sum out lineout2 sum out ibias avdd 0 jamdel_amplifier
cload out 0 2p

* open autozero switch
* its gate is held just below threshold so that it, not junction leakage, sets the dc level of sum
* while its noise corner stays far below the band
xopen sum vleak out 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15

* corner temperature
btemp kelvin 0 v = temper + 273.15

.control
set num_threads=1
op
let boltzmann = 1.380649e-23
let kt = boltzmann*v(kelvin)

* amplifier, referred to the input by the gain of 8
* the band starts at 1 kHz because autozero and amplify lie 6 us apart and cancel slower noise
noise v(out) vlineout2 dec 20 1k 100meg
setplot noise2
let amplifier_uv = 1e6*onoise_total/8

* sampled terms, this is an estimate and not a periodic noise analysis
let kt = op1.kt
let reset_uv = 1e6*sqrt(2*kt/788f)
let store_uv = 1e6*sqrt(2*kt/788f)
let input_cap_uv = 1e6*sqrt(2*kt/800f)
let noise_uv = sqrt(amplifier_uv^2 + reset_uv^2 + store_uv^2 + input_cap_uv^2)
print amplifier_uv reset_uv store_uv input_cap_uv noise_uv
.endc
.end
