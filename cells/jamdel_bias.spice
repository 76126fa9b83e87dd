.subckt jamdel_bias iref lineout1 lineout2 ibias avdd avss

* reference, wide-swing cascode
xrefc iref vcascode nref avss sky130_fd_pr__nfet_01v8 w=2 l=1
xref nref iref avss avss sky130_fd_pr__nfet_01v8 w=2 l=2
* the bottom gate hangs on the cascode's drain, so its drain sits as low as the sinks' do

* pmos reference
xpref pgate iref avss avss sky130_fd_pr__nfet_01v8 w=2 l=2
* no cascode here, because one biased from vcascode would close a loop with a zero-current state
xpdiode pgate pgate avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2

* cascode gate
xpcascode vcascode pgate avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2
xcascode vcascode vcascode avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=4
* long narrow diode sets the cascode gate about 0.15 V above the sinks' own gate-source voltage

* line sinks, 3 uA
xsink1c lineout1 vcascode nsink1 avss sky130_fd_pr__nfet_01v8 w=6 l=1
xsink1 nsink1 iref avss avss sky130_fd_pr__nfet_01v8 w=6 l=2
xsink2c lineout2 vcascode nsink2 avss sky130_fd_pr__nfet_01v8 w=6 l=1
xsink2 nsink2 iref avss avss sky130_fd_pr__nfet_01v8 w=6 l=2

* amplifier bias, 5 uA
xampc ibias vcascode namp avss sky130_fd_pr__nfet_01v8 w=10 l=1
xamp namp iref avss avss sky130_fd_pr__nfet_01v8 w=10 l=2

.ends
