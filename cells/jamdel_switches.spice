.subckt jamdel_switches autozero writeback restore amplify inp inn out sum cf wline lineout1 lineout2 vref vout_ref avdd avss

* phase inverters
xautozeron autozero avss avss avdd avdd autozero_n sky130_fd_sc_hd__inv_1
xautozerod autozero_n avss avss avdd avdd autozero_d sky130_fd_sc_hd__inv_1
xwritebackn writeback avss avss avdd avdd writeback_n sky130_fd_sc_hd__inv_1
xwritebackd writeback_n avss avss avdd avdd writeback_d sky130_fd_sc_hd__inv_1
xrestoren restore avss avss avdd avdd restore_n sky130_fd_sc_hd__inv_1
xamplifyn amplify avss avss avdd avdd amplify_n sky130_fd_sc_hd__inv_1
xamplifyd amplify_n avss avss avdd avdd amplify_d sky130_fd_sc_hd__inv_1
* a switch that must open before its neighbour takes the earlier of the two copies of its phase

* reference to the non-inverting input
xvrefautozero inp autozero vref avss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xvrefrestore inp restore vref avss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xvrefamplify inp amplify_d vref avss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* inp floats through the gap after write-back, on lineout1 as inn does on lineout2, so the output does not run to the rail before restore

* autozero
xunity inn autozero out avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xautozero inn autozero sum avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xautozerodummy sum autozero_n sum avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the dummy turns on one inverter after the switch opens, so it draws its channel from the floating sum
xresetn cf autozero_d vout_ref avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xresetp cf autozero_n vout_ref avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
* feedback plate opens after the summing node, so its charge never reaches sum

* write-back
xline1 inp writeback_d lineout1 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xline2 inn writeback_d lineout2 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xwlinen out writeback_d wline avss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
xwlinep out writeback_n wline avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
* wide lvt pair, so its pole with the compensation gates lies well above the 1.5 MHz crossover
xpark wline writeback_n vout_ref avss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* wline is parked on vout_ref between writes, because a floating wline drifts to avdd through the open lvt gate and the pixels' gates then leak into every store

* write-back compensation
* About 15 pF of inverted nfet gates on wline sets the write-back loop near 1.5 MHz whether or not
* the ADC's 2 pF hangs on out, which keeps the loop's noise down at both loads. A MOS gate gives
* four times the capacitance of a MIM of the same area, and wline never falls below 0.8 V, so the
* channels stay inverted.
xcompensation1 avss wline avss avss sky130_fd_pr__nfet_01v8 w=16 l=16
xcompensation2 avss wline avss avss sky130_fd_pr__nfet_01v8 w=16 l=16
xcompensation3 avss wline avss avss sky130_fd_pr__nfet_01v8 w=16 l=16
xcompensation4 avss wline avss avss sky130_fd_pr__nfet_01v8 w=16 l=16
xcompensation5 avss wline avss avss sky130_fd_pr__nfet_01v8 w=16 l=16
xcompensation6 avss wline avss avss sky130_fd_pr__nfet_01v8 w=16 l=16
xcompensation7 avss wline avss avss sky130_fd_pr__nfet_01v8 w=16 l=16
xcompensation8 avss wline avss avss sky130_fd_pr__nfet_01v8 w=16 l=16

* restore
xrestore inn restore out avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrestoredummy inn restore_n inn avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* amplify
xamplify inn amplify_d sum avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xamplifydummy inn amplify_n inn avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* full-size dummy on inn, charged at the restore level, gives back the channel that the switch takes when amplify starts
xfeedbackn cf amplify_d out avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xfeedbackp cf amplify_n out avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35

.ends
