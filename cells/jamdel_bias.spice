.subckt jamdel_bias iref lineout1 lineout2 ibias avdd avss

* reference, wide-swing cascode
xrefc iref vcascode nref avss sky130_fd_pr__nfet_01v8 w=2 l=1
xref nref iref avss avss sky130_fd_pr__nfet_01v8 w=1 l=5
* 1/5 puts the reference in strong inversion at the line sinks' current density, so that it and
* the sinks it feeds make about half the noise current of weak-inversion devices
* the bottom gate hangs on the cascode's drain, so its drain sits near the lines' level

* pmos reference
xpref pgate iref avss avss sky130_fd_pr__nfet_01v8 w=1 l=5
* no cascode here, because one biased from vcascode would close a loop with a zero-current state
xpdiode pgate pgate avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2

* cascode gate
xpcascode vcascode pgate avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2
xcascode vcascode vcascode avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=8
* long narrow diode holds the reference's drain near 0.3 V, above its 0.19 V saturation voltage

* line sinks, 3 uA, three reference units each
xsink1a lineout1 iref avss avss sky130_fd_pr__nfet_01v8 w=1 l=5
xsink1b lineout1 iref avss avss sky130_fd_pr__nfet_01v8 w=1 l=5
xsink1c lineout1 iref avss avss sky130_fd_pr__nfet_01v8 w=1 l=5
xsink2a lineout2 iref avss avss sky130_fd_pr__nfet_01v8 w=1 l=5
xsink2b lineout2 iref avss avss sky130_fd_pr__nfet_01v8 w=1 l=5
xsink2c lineout2 iref avss avss sky130_fd_pr__nfet_01v8 w=1 l=5
* long uncascoded units in strong inversion have half the transconductance, and so half the noise
* current, of weak-inversion sinks, and stay saturated down to the 0.23 V line level at ss_cold

* amplifier bias, 9 uA, nine reference units
xampc ibias vcascode namp avss sky130_fd_pr__nfet_01v8 w=10 l=1
xamp1 namp iref avss avss sky130_fd_pr__nfet_01v8 w=1 l=5
xamp2 namp iref avss avss sky130_fd_pr__nfet_01v8 w=1 l=5
xamp3 namp iref avss avss sky130_fd_pr__nfet_01v8 w=1 l=5
xamp4 namp iref avss avss sky130_fd_pr__nfet_01v8 w=1 l=5
xamp5 namp iref avss avss sky130_fd_pr__nfet_01v8 w=1 l=5
xamp6 namp iref avss avss sky130_fd_pr__nfet_01v8 w=1 l=5
xamp7 namp iref avss avss sky130_fd_pr__nfet_01v8 w=1 l=5
xamp8 namp iref avss avss sky130_fd_pr__nfet_01v8 w=1 l=5
xamp9 namp iref avss avss sky130_fd_pr__nfet_01v8 w=1 l=5
* Every mirror device is a copy of the 1/5 reference, because a wider device falls in another of
* the kit's model bins, and a 7/5 device gave 9.1 uA instead of 7. Nine units give the input pair
* a third more transconductance at ff_hot than the 6 uA bias did, which settles amplify to 0.2%
* within 0.9 us there.

.ends
