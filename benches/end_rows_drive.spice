* row and phase drive of the column for windows within rows 31 and 0, from the sequencer rtl
* A deck includes this file or the sequencer drive. Rows 31 and 0 and the phases go through kit
* inverters as there. Such a window holds rows 1 to 30 in reset, so their lines are tied to the
* rails at their inverters' levels. The 120 inverters left out took about 40% of a step run.

.subckt jamdel_drive clock_in reset_in rst_n0 rst_n1 rst_n2 rst_n3 rst_n4 rst_n5 rst_n6 rst_n7 rst_n8
+ rst_n9 rst_n10 rst_n11 rst_n12 rst_n13 rst_n14 rst_n15 rst_n16 rst_n17 rst_n18 rst_n19 rst_n20
+ rst_n21 rst_n22 rst_n23 rst_n24 rst_n25 rst_n26 rst_n27 rst_n28 rst_n29 rst_n30 rst_n31 select0
+ select1 select2 select3 select4 select5 select6 select7 select8 select9 select10 select11 select12
+ select13 select14 select15 select16 select17 select18 select19 select20 select21 select22 select23
+ select24 select25 select26 select27 select28 select29 select30 select31 write0 write1 write2
+ write3 write4 write5 write6 write7 write8 write9 write10 write11 write12 write13 write14 write15
+ write16 write17 write18 write19 write20 write21 write22 write23 write24 write25 write26 write27
+ write28 write29 write30 write31 write_n0 write_n1 write_n2 write_n3 write_n4 write_n5 write_n6
+ write_n7 write_n8 write_n9 write_n10 write_n11 write_n12 write_n13 write_n14 write_n15 write_n16
+ write_n17 write_n18 write_n19 write_n20 write_n21 write_n22 write_n23 write_n24 write_n25
+ write_n26 write_n27 write_n28 write_n29 write_n30 write_n31 autozero writeback restore amplify
+ avdd avss

* clock and reset
abridge [clock_in reset_in] [clk reset_n] drive_input
.model drive_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* sequencer
asequencer [reset_n clk] [rst_n31_logic rst_n30_logic rst_n29_logic rst_n28_logic rst_n27_logic
+ rst_n26_logic rst_n25_logic rst_n24_logic rst_n23_logic rst_n22_logic rst_n21_logic rst_n20_logic
+ rst_n19_logic rst_n18_logic rst_n17_logic rst_n16_logic rst_n15_logic rst_n14_logic rst_n13_logic
+ rst_n12_logic rst_n11_logic rst_n10_logic rst_n9_logic rst_n8_logic rst_n7_logic rst_n6_logic
+ rst_n5_logic rst_n4_logic rst_n3_logic rst_n2_logic rst_n1_logic rst_n0_logic select31_logic
+ select30_logic select29_logic select28_logic select27_logic select26_logic select25_logic
+ select24_logic select23_logic select22_logic select21_logic select20_logic select19_logic
+ select18_logic select17_logic select16_logic select15_logic select14_logic select13_logic
+ select12_logic select11_logic select10_logic select9_logic select8_logic select7_logic
+ select6_logic select5_logic select4_logic select3_logic select2_logic select1_logic select0_logic
+ write31_logic write30_logic write29_logic write28_logic write27_logic write26_logic write25_logic
+ write24_logic write23_logic write22_logic write21_logic write20_logic write19_logic write18_logic
+ write17_logic write16_logic write15_logic write14_logic write13_logic write12_logic write11_logic
+ write10_logic write9_logic write8_logic write7_logic write6_logic write5_logic write4_logic
+ write3_logic write2_logic write1_logic write0_logic write_n31_inverted write_n30_inverted
+ write_n29_inverted write_n28_inverted write_n27_inverted write_n26_inverted write_n25_inverted
+ write_n24_inverted write_n23_inverted write_n22_inverted write_n21_inverted write_n20_inverted
+ write_n19_inverted write_n18_inverted write_n17_inverted write_n16_inverted write_n15_inverted
+ write_n14_inverted write_n13_inverted write_n12_inverted write_n11_inverted write_n10_inverted
+ write_n9_inverted write_n8_inverted write_n7_inverted write_n6_inverted write_n5_inverted
+ write_n4_inverted write_n3_inverted write_n2_inverted write_n1_inverted write_n0_inverted
+ autozero_logic writeback_logic restore_logic amplify_logic]
+ jamdel_sequencer_rtl

* first release of rows 0 and 31, as in the sequencer drive
aone one drive_one
.model drive_one d_pullup
.model drive_selected d_dff clk_delay={clock/2} rise_delay=1e-12 fall_delay=1e-12 ic=0
.model drive_release d_and rise_delay=1e-12 fall_delay=1e-12
aselected0 one select0_logic NULL NULL selected0 NULL drive_selected
aselected31 one select31_logic NULL NULL selected31 NULL drive_selected
arelease0 [rst_n0_logic selected0] rst_n0_released drive_release
arelease31 [rst_n31_logic selected31] rst_n31_released drive_release

* inverter inputs
adac_low [rst_n0_released rst_n31_released select0_logic select31_logic write0_logic write31_logic
+ autozero_logic writeback_logic restore_logic amplify_logic]
+ [rst_n0_bar rst_n31_bar select0_bar select31_bar write0_bar write31_bar autozero_bar writeback_bar
+ restore_bar amplify_bar] drive_inverting
adac_high [write_n0_inverted write_n31_inverted] [write_n0_bar write_n31_bar] drive_direct
.model drive_inverting dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=1n t_fall=1n
.model drive_direct dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* line drivers
xinv_rst_n0 rst_n0_bar avss avss avdd avdd rst_n0 sky130_fd_sc_hd__inv_1
xinv_rst_n31 rst_n31_bar avss avss avdd avdd rst_n31 sky130_fd_sc_hd__inv_1
xinv_select0 select0_bar avss avss avdd avdd select0 sky130_fd_sc_hd__inv_1
xinv_select31 select31_bar avss avss avdd avdd select31 sky130_fd_sc_hd__inv_1
xinv_write0 write0_bar avss avss avdd avdd write0 sky130_fd_sc_hd__inv_1
xinv_write31 write31_bar avss avss avdd avdd write31 sky130_fd_sc_hd__inv_1
xinv_write_n0 write_n0_bar avss avss avdd avdd write_n0 sky130_fd_sc_hd__inv_1
xinv_write_n31 write_n31_bar avss avss avdd avdd write_n31 sky130_fd_sc_hd__inv_1
xinv_autozero autozero_bar avss avss avdd avdd autozero sky130_fd_sc_hd__inv_1
xinv_writeback writeback_bar avss avss avdd avdd writeback sky130_fd_sc_hd__inv_1
xinv_restore restore_bar avss avss avdd avdd restore sky130_fd_sc_hd__inv_1
xinv_amplify amplify_bar avss avss avdd avdd amplify sky130_fd_sc_hd__inv_1

* rows 1 to 30 in reset
vhold_rst_n1 rst_n1 avss 0
vhold_rst_n2 rst_n2 avss 0
vhold_rst_n3 rst_n3 avss 0
vhold_rst_n4 rst_n4 avss 0
vhold_rst_n5 rst_n5 avss 0
vhold_rst_n6 rst_n6 avss 0
vhold_rst_n7 rst_n7 avss 0
vhold_rst_n8 rst_n8 avss 0
vhold_rst_n9 rst_n9 avss 0
vhold_rst_n10 rst_n10 avss 0
vhold_rst_n11 rst_n11 avss 0
vhold_rst_n12 rst_n12 avss 0
vhold_rst_n13 rst_n13 avss 0
vhold_rst_n14 rst_n14 avss 0
vhold_rst_n15 rst_n15 avss 0
vhold_rst_n16 rst_n16 avss 0
vhold_rst_n17 rst_n17 avss 0
vhold_rst_n18 rst_n18 avss 0
vhold_rst_n19 rst_n19 avss 0
vhold_rst_n20 rst_n20 avss 0
vhold_rst_n21 rst_n21 avss 0
vhold_rst_n22 rst_n22 avss 0
vhold_rst_n23 rst_n23 avss 0
vhold_rst_n24 rst_n24 avss 0
vhold_rst_n25 rst_n25 avss 0
vhold_rst_n26 rst_n26 avss 0
vhold_rst_n27 rst_n27 avss 0
vhold_rst_n28 rst_n28 avss 0
vhold_rst_n29 rst_n29 avss 0
vhold_rst_n30 rst_n30 avss 0
vhold_select1 select1 avss 0
vhold_select2 select2 avss 0
vhold_select3 select3 avss 0
vhold_select4 select4 avss 0
vhold_select5 select5 avss 0
vhold_select6 select6 avss 0
vhold_select7 select7 avss 0
vhold_select8 select8 avss 0
vhold_select9 select9 avss 0
vhold_select10 select10 avss 0
vhold_select11 select11 avss 0
vhold_select12 select12 avss 0
vhold_select13 select13 avss 0
vhold_select14 select14 avss 0
vhold_select15 select15 avss 0
vhold_select16 select16 avss 0
vhold_select17 select17 avss 0
vhold_select18 select18 avss 0
vhold_select19 select19 avss 0
vhold_select20 select20 avss 0
vhold_select21 select21 avss 0
vhold_select22 select22 avss 0
vhold_select23 select23 avss 0
vhold_select24 select24 avss 0
vhold_select25 select25 avss 0
vhold_select26 select26 avss 0
vhold_select27 select27 avss 0
vhold_select28 select28 avss 0
vhold_select29 select29 avss 0
vhold_select30 select30 avss 0
vhold_write1 write1 avss 0
vhold_write2 write2 avss 0
vhold_write3 write3 avss 0
vhold_write4 write4 avss 0
vhold_write5 write5 avss 0
vhold_write6 write6 avss 0
vhold_write7 write7 avss 0
vhold_write8 write8 avss 0
vhold_write9 write9 avss 0
vhold_write10 write10 avss 0
vhold_write11 write11 avss 0
vhold_write12 write12 avss 0
vhold_write13 write13 avss 0
vhold_write14 write14 avss 0
vhold_write15 write15 avss 0
vhold_write16 write16 avss 0
vhold_write17 write17 avss 0
vhold_write18 write18 avss 0
vhold_write19 write19 avss 0
vhold_write20 write20 avss 0
vhold_write21 write21 avss 0
vhold_write22 write22 avss 0
vhold_write23 write23 avss 0
vhold_write24 write24 avss 0
vhold_write25 write25 avss 0
vhold_write26 write26 avss 0
vhold_write27 write27 avss 0
vhold_write28 write28 avss 0
vhold_write29 write29 avss 0
vhold_write30 write30 avss 0
vhold_write_n1 write_n1 avdd 0
vhold_write_n2 write_n2 avdd 0
vhold_write_n3 write_n3 avdd 0
vhold_write_n4 write_n4 avdd 0
vhold_write_n5 write_n5 avdd 0
vhold_write_n6 write_n6 avdd 0
vhold_write_n7 write_n7 avdd 0
vhold_write_n8 write_n8 avdd 0
vhold_write_n9 write_n9 avdd 0
vhold_write_n10 write_n10 avdd 0
vhold_write_n11 write_n11 avdd 0
vhold_write_n12 write_n12 avdd 0
vhold_write_n13 write_n13 avdd 0
vhold_write_n14 write_n14 avdd 0
vhold_write_n15 write_n15 avdd 0
vhold_write_n16 write_n16 avdd 0
vhold_write_n17 write_n17 avdd 0
vhold_write_n18 write_n18 avdd 0
vhold_write_n19 write_n19 avdd 0
vhold_write_n20 write_n20 avdd 0
vhold_write_n21 write_n21 avdd 0
vhold_write_n22 write_n22 avdd 0
vhold_write_n23 write_n23 avdd 0
vhold_write_n24 write_n24 avdd 0
vhold_write_n25 write_n25 avdd 0
vhold_write_n26 write_n26 avdd 0
vhold_write_n27 write_n27 avdd 0
vhold_write_n28 write_n28 avdd 0
vhold_write_n29 write_n29 avdd 0
vhold_write_n30 write_n30 avdd 0

.ends
