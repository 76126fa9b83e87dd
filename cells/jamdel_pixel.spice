.subckt jamdel_pixel pd lineout1 lineout2 wline rst_n select write write_n vrst avdd avss well

* reset
xreset pd rst_n vrst well sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
xwritep wline write_n store well sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt pair stays under 6.5 kOhm from 0.86 to 1.28 V at ss_cold, where standard devices are off
* At 1.62 V the off pfet has only 0.34 V of reverse gate drive from a 1.28 V store or wline, so it
* is 0.5 um long, which keeps its leakage near 3.5 pA at 70 C in the kit's fs corner.
* the narrow nfet keeps the n+ junction on store, the main leakage at 70 C, small

* half-size dummies
xdummyn store write_n store avss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xdummyp store write_late store well sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* p+ on store leaks the other way and cancels part of the n+ current

* late phase for the p dummy
xlaten write_late write_n avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xlatep write_late write_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* Write can fall before write_n has risen through the larger pfet gate, and a dummy on write would
* then take its charge while the switch still conducts. This inverter turns it on after the switch
* is off.

.ends
