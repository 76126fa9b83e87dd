.subckt jamdel_amplifier inp inn out cin sum cf ibias avdd avss

* bias reference
xbias ibias ibias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt keeps ibias near 0.78 V at ss_cold, where a standard diode leaves the sink under 0.35 V

* tail, four units
xtail1 tail ibias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2 tail ibias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail3 tail ibias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail4 tail ibias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair
xinp fold1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1.25 ad=17.4 as=17.4 pd=120.58 ps=120.58
xinn fold2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1.25 ad=17.4 as=17.4 pd=120.58 ps=120.58
* wide for 150 uS at 12 uA in moderate inversion, and 1.25 um long because its output conductance
* sets the folding node, at the cost of 220 fF on sum

* folding sinks, five half units a side
xsink1a fold1 vbn avss avss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink1b fold1 vbn avss avss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink1c fold1 vbn avss avss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink1d fold1 vbn avss avss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink1e fold1 vbn avss avss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink2a fold2 vbn avss avss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink2b fold2 vbn avss avss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink2c fold2 vbn avss avss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink2d fold2 vbn avss avss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink2e fold2 vbn avss avss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 15 uA a side leaves 3 uA in the cascode branch, so the top mirror sees a quarter of its
* conductance at 6 uA and the gain holds at 1.28 V, while slewing still gets 15 uA

* nmos cascodes
xcasn1 mirror vcn fold1 avss sky130_fd_pr__nfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcasn2 out vcn fold2 avss sky130_fd_pr__nfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* small to keep the folding pole high, and long enough for gain at out = 0.5 V

* cascoded pmos mirror
xtop1 top1 mirror avdd avdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtop2 top2 mirror avdd avdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcasp1 mirror vcp top1 avdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcasp2 out vcp top2 avdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* standard devices, because pfet_01v8_lvt of this size has about four times the output conductance
* short 12/1 devices keep the mirror pole well above the autozero crossover
* wide cascodes need little headroom, which holds 70 dB with out at 1.28 V at ss_hot

* sink gate, cascoded diode, 6 uA
xbiasp1 vbn ibias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbiasn1c vbn vcn nbiasc avss sky130_fd_pr__nfet_01v8 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbiasn1 nbiasc vbn avss avss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* cascoded so that the reference drain sits at the folding node's level

* nmos cascode gate, 3 uA
xbiasp2 vcn ibias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiasn2c vcn vcn ncas avss sky130_fd_pr__nfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbiasn2 ncas vcn avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the narrow bottom device runs in triode and puts the folding node near 0.18 V, which leaves
* room for out = 0.35 V and keeps the sinks saturated

* pmos cascode gate, 3 uA
xbiasn3 vcp vbn avss avss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbiasp3c vcp vcp pcas avdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbiasp3 pcas vcp avdd avdd sky130_fd_pr__pfet_01v8 w=1.75 l=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
* sets 0.15 V across the mirror devices, the most that still lets out reach 1.28 V at 1.62 V

* input capacitor, eight units
xcin1 sum cin sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin2 sum cin sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin3 sum cin sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin4 sum cin sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin5 sum cin sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin6 sum cin sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin7 sum cin sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin8 sum cin sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* feedback capacitor
xcf sum cf sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* 100 fF units, with top plates on sum because the bottom plate carries the larger parasitic

* dummy ring
xdummy1 avss avss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdummy2 avss avss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdummy3 avss avss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdummy4 avss avss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdummy5 avss avss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdummy6 avss avss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdummy7 avss avss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdummy8 avss avss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdummy9 avss avss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdummy10 avss avss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdummy11 avss avss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdummy12 avss avss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdummy13 avss avss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdummy14 avss avss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdummy15 avss avss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdummy16 avss avss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.ends
