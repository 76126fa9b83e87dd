.subckt jamdel_pixel pd lineout1 lineout2 wline rst_n select write write_n vrst avdd avss

* reset
xreset pd rst_n vrst avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size keeps the p+ junction on pd small, and 8 ns into 788 fF is still fast

* photodiode follower
xfollow1 avdd pd source1 avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
xselect1 source1 select lineout1 avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ps=8.58
* wide select drops under 2 mV at 3 uA, because its gate rides on avdd

* storage follower
xfollow2 avdd store source2 avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
xselect2 source2 select lineout2 avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ps=8.58

* storage node
xstore store avss sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7

* write gate
xwriten wline write store avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwritep wline write_n store avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt pair stays under 6 kOhm from 0.86 to 1.28 V at ss_cold, where standard devices are off
* the narrow nfet halves the n+ junction on store, which leaks 0.9 pA at 70 C with a 4 um device and its dummy

* half-size dummies
xdummyn store write_n store avss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xdummyp store write store avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p+ on store leaks the other way and cancels part of the n+ current

.ends
