* row and phase drive of the column, from the sequencer rtl through kit inverters
* jamdel_row_drive drives row 0 and the phases alone, for benches of one row
* the bench defines the model jamdel_sequencer_rtl (d_cosim, ivlng) with the image and its plusargs
* the image runs once in an ngspice process, so a deck that uses it holds exactly one analysis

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

* first release of each row
* A row leaves reset for its first frame half a clock after its select first rises, when its first
* follower's source has settled on the line. Released with the first clock edge, the source would
* fall from where it floats in reset and couple about 1.3 mV into pd that a regular frame never
* sees. The row then integrates like any frame from a release with its select on, and a bench can
* use its first write as a reference. Later frames pass the sequencer's rst_n unchanged.
aone one drive_one
.model drive_one d_pullup
.model drive_selected d_dff clk_delay={clock/2} rise_delay=1e-12 fall_delay=1e-12 ic=0
.model drive_release d_and rise_delay=1e-12 fall_delay=1e-12
aselected0 one select0_logic NULL NULL selected0 NULL drive_selected
aselected1 one select1_logic NULL NULL selected1 NULL drive_selected
aselected2 one select2_logic NULL NULL selected2 NULL drive_selected
aselected3 one select3_logic NULL NULL selected3 NULL drive_selected
aselected4 one select4_logic NULL NULL selected4 NULL drive_selected
aselected5 one select5_logic NULL NULL selected5 NULL drive_selected
aselected6 one select6_logic NULL NULL selected6 NULL drive_selected
aselected7 one select7_logic NULL NULL selected7 NULL drive_selected
aselected8 one select8_logic NULL NULL selected8 NULL drive_selected
aselected9 one select9_logic NULL NULL selected9 NULL drive_selected
aselected10 one select10_logic NULL NULL selected10 NULL drive_selected
aselected11 one select11_logic NULL NULL selected11 NULL drive_selected
aselected12 one select12_logic NULL NULL selected12 NULL drive_selected
aselected13 one select13_logic NULL NULL selected13 NULL drive_selected
aselected14 one select14_logic NULL NULL selected14 NULL drive_selected
aselected15 one select15_logic NULL NULL selected15 NULL drive_selected
aselected16 one select16_logic NULL NULL selected16 NULL drive_selected
aselected17 one select17_logic NULL NULL selected17 NULL drive_selected
aselected18 one select18_logic NULL NULL selected18 NULL drive_selected
aselected19 one select19_logic NULL NULL selected19 NULL drive_selected
aselected20 one select20_logic NULL NULL selected20 NULL drive_selected
aselected21 one select21_logic NULL NULL selected21 NULL drive_selected
aselected22 one select22_logic NULL NULL selected22 NULL drive_selected
aselected23 one select23_logic NULL NULL selected23 NULL drive_selected
aselected24 one select24_logic NULL NULL selected24 NULL drive_selected
aselected25 one select25_logic NULL NULL selected25 NULL drive_selected
aselected26 one select26_logic NULL NULL selected26 NULL drive_selected
aselected27 one select27_logic NULL NULL selected27 NULL drive_selected
aselected28 one select28_logic NULL NULL selected28 NULL drive_selected
aselected29 one select29_logic NULL NULL selected29 NULL drive_selected
aselected30 one select30_logic NULL NULL selected30 NULL drive_selected
aselected31 one select31_logic NULL NULL selected31 NULL drive_selected
arelease0 [rst_n0_logic selected0] rst_n0_released drive_release
arelease1 [rst_n1_logic selected1] rst_n1_released drive_release
arelease2 [rst_n2_logic selected2] rst_n2_released drive_release
arelease3 [rst_n3_logic selected3] rst_n3_released drive_release
arelease4 [rst_n4_logic selected4] rst_n4_released drive_release
arelease5 [rst_n5_logic selected5] rst_n5_released drive_release
arelease6 [rst_n6_logic selected6] rst_n6_released drive_release
arelease7 [rst_n7_logic selected7] rst_n7_released drive_release
arelease8 [rst_n8_logic selected8] rst_n8_released drive_release
arelease9 [rst_n9_logic selected9] rst_n9_released drive_release
arelease10 [rst_n10_logic selected10] rst_n10_released drive_release
arelease11 [rst_n11_logic selected11] rst_n11_released drive_release
arelease12 [rst_n12_logic selected12] rst_n12_released drive_release
arelease13 [rst_n13_logic selected13] rst_n13_released drive_release
arelease14 [rst_n14_logic selected14] rst_n14_released drive_release
arelease15 [rst_n15_logic selected15] rst_n15_released drive_release
arelease16 [rst_n16_logic selected16] rst_n16_released drive_release
arelease17 [rst_n17_logic selected17] rst_n17_released drive_release
arelease18 [rst_n18_logic selected18] rst_n18_released drive_release
arelease19 [rst_n19_logic selected19] rst_n19_released drive_release
arelease20 [rst_n20_logic selected20] rst_n20_released drive_release
arelease21 [rst_n21_logic selected21] rst_n21_released drive_release
arelease22 [rst_n22_logic selected22] rst_n22_released drive_release
arelease23 [rst_n23_logic selected23] rst_n23_released drive_release
arelease24 [rst_n24_logic selected24] rst_n24_released drive_release
arelease25 [rst_n25_logic selected25] rst_n25_released drive_release
arelease26 [rst_n26_logic selected26] rst_n26_released drive_release
arelease27 [rst_n27_logic selected27] rst_n27_released drive_release
arelease28 [rst_n28_logic selected28] rst_n28_released drive_release
arelease29 [rst_n29_logic selected29] rst_n29_released drive_release
arelease30 [rst_n30_logic selected30] rst_n30_released drive_release
arelease31 [rst_n31_logic selected31] rst_n31_released drive_release

* inverter inputs
* write_n comes inverted, so every logic output is 0 in reset and the operating point holds the reset levels
adac_low [rst_n0_released rst_n1_released rst_n2_released rst_n3_released rst_n4_released
+ rst_n5_released rst_n6_released rst_n7_released rst_n8_released rst_n9_released rst_n10_released
+ rst_n11_released rst_n12_released rst_n13_released rst_n14_released rst_n15_released
+ rst_n16_released rst_n17_released rst_n18_released rst_n19_released rst_n20_released
+ rst_n21_released rst_n22_released rst_n23_released rst_n24_released rst_n25_released
+ rst_n26_released rst_n27_released rst_n28_released rst_n29_released rst_n30_released
+ rst_n31_released select0_logic select1_logic select2_logic select3_logic select4_logic
+ select5_logic select6_logic select7_logic select8_logic select9_logic select10_logic
+ select11_logic select12_logic select13_logic select14_logic select15_logic select16_logic
+ select17_logic select18_logic select19_logic select20_logic select21_logic select22_logic
+ select23_logic select24_logic select25_logic select26_logic select27_logic select28_logic
+ select29_logic select30_logic select31_logic write0_logic write1_logic write2_logic write3_logic
+ write4_logic write5_logic write6_logic write7_logic write8_logic write9_logic write10_logic
+ write11_logic write12_logic write13_logic write14_logic write15_logic write16_logic write17_logic
+ write18_logic write19_logic write20_logic write21_logic write22_logic write23_logic write24_logic
+ write25_logic write26_logic write27_logic write28_logic write29_logic write30_logic write31_logic
+ autozero_logic writeback_logic restore_logic amplify_logic]
+ [rst_n0_bar rst_n1_bar rst_n2_bar rst_n3_bar rst_n4_bar rst_n5_bar rst_n6_bar rst_n7_bar
+ rst_n8_bar rst_n9_bar rst_n10_bar rst_n11_bar rst_n12_bar rst_n13_bar rst_n14_bar rst_n15_bar
+ rst_n16_bar rst_n17_bar rst_n18_bar rst_n19_bar rst_n20_bar rst_n21_bar rst_n22_bar rst_n23_bar
+ rst_n24_bar rst_n25_bar rst_n26_bar rst_n27_bar rst_n28_bar rst_n29_bar rst_n30_bar rst_n31_bar
+ select0_bar select1_bar select2_bar select3_bar select4_bar select5_bar select6_bar select7_bar
+ select8_bar select9_bar select10_bar select11_bar select12_bar select13_bar select14_bar
+ select15_bar select16_bar select17_bar select18_bar select19_bar select20_bar select21_bar
+ select22_bar select23_bar select24_bar select25_bar select26_bar select27_bar select28_bar
+ select29_bar select30_bar select31_bar write0_bar write1_bar write2_bar write3_bar write4_bar
+ write5_bar write6_bar write7_bar write8_bar write9_bar write10_bar write11_bar write12_bar
+ write13_bar write14_bar write15_bar write16_bar write17_bar write18_bar write19_bar write20_bar
+ write21_bar write22_bar write23_bar write24_bar write25_bar write26_bar write27_bar write28_bar
+ write29_bar write30_bar write31_bar autozero_bar writeback_bar restore_bar amplify_bar]
+ drive_inverting
adac_high [write_n0_inverted write_n1_inverted write_n2_inverted write_n3_inverted write_n4_inverted
+ write_n5_inverted write_n6_inverted write_n7_inverted write_n8_inverted write_n9_inverted
+ write_n10_inverted write_n11_inverted write_n12_inverted write_n13_inverted write_n14_inverted
+ write_n15_inverted write_n16_inverted write_n17_inverted write_n18_inverted write_n19_inverted
+ write_n20_inverted write_n21_inverted write_n22_inverted write_n23_inverted write_n24_inverted
+ write_n25_inverted write_n26_inverted write_n27_inverted write_n28_inverted write_n29_inverted
+ write_n30_inverted write_n31_inverted]
+ [write_n0_bar write_n1_bar write_n2_bar write_n3_bar write_n4_bar write_n5_bar write_n6_bar
+ write_n7_bar write_n8_bar write_n9_bar write_n10_bar write_n11_bar write_n12_bar write_n13_bar
+ write_n14_bar write_n15_bar write_n16_bar write_n17_bar write_n18_bar write_n19_bar write_n20_bar
+ write_n21_bar write_n22_bar write_n23_bar write_n24_bar write_n25_bar write_n26_bar write_n27_bar
+ write_n28_bar write_n29_bar write_n30_bar write_n31_bar]
+ drive_direct
.model drive_inverting dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=1n t_fall=1n
.model drive_direct dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* line drivers
xinv_rst_n0 rst_n0_bar avss avss avdd avdd rst_n0 sky130_fd_sc_hd__inv_1
xinv_rst_n1 rst_n1_bar avss avss avdd avdd rst_n1 sky130_fd_sc_hd__inv_1
xinv_rst_n2 rst_n2_bar avss avss avdd avdd rst_n2 sky130_fd_sc_hd__inv_1
xinv_rst_n3 rst_n3_bar avss avss avdd avdd rst_n3 sky130_fd_sc_hd__inv_1
xinv_rst_n4 rst_n4_bar avss avss avdd avdd rst_n4 sky130_fd_sc_hd__inv_1
xinv_rst_n5 rst_n5_bar avss avss avdd avdd rst_n5 sky130_fd_sc_hd__inv_1
xinv_rst_n6 rst_n6_bar avss avss avdd avdd rst_n6 sky130_fd_sc_hd__inv_1
xinv_rst_n7 rst_n7_bar avss avss avdd avdd rst_n7 sky130_fd_sc_hd__inv_1
xinv_rst_n8 rst_n8_bar avss avss avdd avdd rst_n8 sky130_fd_sc_hd__inv_1
xinv_rst_n9 rst_n9_bar avss avss avdd avdd rst_n9 sky130_fd_sc_hd__inv_1
xinv_rst_n10 rst_n10_bar avss avss avdd avdd rst_n10 sky130_fd_sc_hd__inv_1
xinv_rst_n11 rst_n11_bar avss avss avdd avdd rst_n11 sky130_fd_sc_hd__inv_1
xinv_rst_n12 rst_n12_bar avss avss avdd avdd rst_n12 sky130_fd_sc_hd__inv_1
xinv_rst_n13 rst_n13_bar avss avss avdd avdd rst_n13 sky130_fd_sc_hd__inv_1
xinv_rst_n14 rst_n14_bar avss avss avdd avdd rst_n14 sky130_fd_sc_hd__inv_1
xinv_rst_n15 rst_n15_bar avss avss avdd avdd rst_n15 sky130_fd_sc_hd__inv_1
xinv_rst_n16 rst_n16_bar avss avss avdd avdd rst_n16 sky130_fd_sc_hd__inv_1
xinv_rst_n17 rst_n17_bar avss avss avdd avdd rst_n17 sky130_fd_sc_hd__inv_1
xinv_rst_n18 rst_n18_bar avss avss avdd avdd rst_n18 sky130_fd_sc_hd__inv_1
xinv_rst_n19 rst_n19_bar avss avss avdd avdd rst_n19 sky130_fd_sc_hd__inv_1
xinv_rst_n20 rst_n20_bar avss avss avdd avdd rst_n20 sky130_fd_sc_hd__inv_1
xinv_rst_n21 rst_n21_bar avss avss avdd avdd rst_n21 sky130_fd_sc_hd__inv_1
xinv_rst_n22 rst_n22_bar avss avss avdd avdd rst_n22 sky130_fd_sc_hd__inv_1
xinv_rst_n23 rst_n23_bar avss avss avdd avdd rst_n23 sky130_fd_sc_hd__inv_1
xinv_rst_n24 rst_n24_bar avss avss avdd avdd rst_n24 sky130_fd_sc_hd__inv_1
xinv_rst_n25 rst_n25_bar avss avss avdd avdd rst_n25 sky130_fd_sc_hd__inv_1
xinv_rst_n26 rst_n26_bar avss avss avdd avdd rst_n26 sky130_fd_sc_hd__inv_1
xinv_rst_n27 rst_n27_bar avss avss avdd avdd rst_n27 sky130_fd_sc_hd__inv_1
xinv_rst_n28 rst_n28_bar avss avss avdd avdd rst_n28 sky130_fd_sc_hd__inv_1
xinv_rst_n29 rst_n29_bar avss avss avdd avdd rst_n29 sky130_fd_sc_hd__inv_1
xinv_rst_n30 rst_n30_bar avss avss avdd avdd rst_n30 sky130_fd_sc_hd__inv_1
xinv_rst_n31 rst_n31_bar avss avss avdd avdd rst_n31 sky130_fd_sc_hd__inv_1
xinv_select0 select0_bar avss avss avdd avdd select0 sky130_fd_sc_hd__inv_1
xinv_select1 select1_bar avss avss avdd avdd select1 sky130_fd_sc_hd__inv_1
xinv_select2 select2_bar avss avss avdd avdd select2 sky130_fd_sc_hd__inv_1
xinv_select3 select3_bar avss avss avdd avdd select3 sky130_fd_sc_hd__inv_1
xinv_select4 select4_bar avss avss avdd avdd select4 sky130_fd_sc_hd__inv_1
xinv_select5 select5_bar avss avss avdd avdd select5 sky130_fd_sc_hd__inv_1
xinv_select6 select6_bar avss avss avdd avdd select6 sky130_fd_sc_hd__inv_1
xinv_select7 select7_bar avss avss avdd avdd select7 sky130_fd_sc_hd__inv_1
xinv_select8 select8_bar avss avss avdd avdd select8 sky130_fd_sc_hd__inv_1
xinv_select9 select9_bar avss avss avdd avdd select9 sky130_fd_sc_hd__inv_1
xinv_select10 select10_bar avss avss avdd avdd select10 sky130_fd_sc_hd__inv_1
xinv_select11 select11_bar avss avss avdd avdd select11 sky130_fd_sc_hd__inv_1
xinv_select12 select12_bar avss avss avdd avdd select12 sky130_fd_sc_hd__inv_1
xinv_select13 select13_bar avss avss avdd avdd select13 sky130_fd_sc_hd__inv_1
xinv_select14 select14_bar avss avss avdd avdd select14 sky130_fd_sc_hd__inv_1
xinv_select15 select15_bar avss avss avdd avdd select15 sky130_fd_sc_hd__inv_1
xinv_select16 select16_bar avss avss avdd avdd select16 sky130_fd_sc_hd__inv_1
xinv_select17 select17_bar avss avss avdd avdd select17 sky130_fd_sc_hd__inv_1
xinv_select18 select18_bar avss avss avdd avdd select18 sky130_fd_sc_hd__inv_1
xinv_select19 select19_bar avss avss avdd avdd select19 sky130_fd_sc_hd__inv_1
xinv_select20 select20_bar avss avss avdd avdd select20 sky130_fd_sc_hd__inv_1
xinv_select21 select21_bar avss avss avdd avdd select21 sky130_fd_sc_hd__inv_1
xinv_select22 select22_bar avss avss avdd avdd select22 sky130_fd_sc_hd__inv_1
xinv_select23 select23_bar avss avss avdd avdd select23 sky130_fd_sc_hd__inv_1
xinv_select24 select24_bar avss avss avdd avdd select24 sky130_fd_sc_hd__inv_1
xinv_select25 select25_bar avss avss avdd avdd select25 sky130_fd_sc_hd__inv_1
xinv_select26 select26_bar avss avss avdd avdd select26 sky130_fd_sc_hd__inv_1
xinv_select27 select27_bar avss avss avdd avdd select27 sky130_fd_sc_hd__inv_1
xinv_select28 select28_bar avss avss avdd avdd select28 sky130_fd_sc_hd__inv_1
xinv_select29 select29_bar avss avss avdd avdd select29 sky130_fd_sc_hd__inv_1
xinv_select30 select30_bar avss avss avdd avdd select30 sky130_fd_sc_hd__inv_1
xinv_select31 select31_bar avss avss avdd avdd select31 sky130_fd_sc_hd__inv_1
xinv_write0 write0_bar avss avss avdd avdd write0 sky130_fd_sc_hd__inv_1
xinv_write1 write1_bar avss avss avdd avdd write1 sky130_fd_sc_hd__inv_1
xinv_write2 write2_bar avss avss avdd avdd write2 sky130_fd_sc_hd__inv_1
xinv_write3 write3_bar avss avss avdd avdd write3 sky130_fd_sc_hd__inv_1
xinv_write4 write4_bar avss avss avdd avdd write4 sky130_fd_sc_hd__inv_1
xinv_write5 write5_bar avss avss avdd avdd write5 sky130_fd_sc_hd__inv_1
xinv_write6 write6_bar avss avss avdd avdd write6 sky130_fd_sc_hd__inv_1
xinv_write7 write7_bar avss avss avdd avdd write7 sky130_fd_sc_hd__inv_1
xinv_write8 write8_bar avss avss avdd avdd write8 sky130_fd_sc_hd__inv_1
xinv_write9 write9_bar avss avss avdd avdd write9 sky130_fd_sc_hd__inv_1
xinv_write10 write10_bar avss avss avdd avdd write10 sky130_fd_sc_hd__inv_1
xinv_write11 write11_bar avss avss avdd avdd write11 sky130_fd_sc_hd__inv_1
xinv_write12 write12_bar avss avss avdd avdd write12 sky130_fd_sc_hd__inv_1
xinv_write13 write13_bar avss avss avdd avdd write13 sky130_fd_sc_hd__inv_1
xinv_write14 write14_bar avss avss avdd avdd write14 sky130_fd_sc_hd__inv_1
xinv_write15 write15_bar avss avss avdd avdd write15 sky130_fd_sc_hd__inv_1
xinv_write16 write16_bar avss avss avdd avdd write16 sky130_fd_sc_hd__inv_1
xinv_write17 write17_bar avss avss avdd avdd write17 sky130_fd_sc_hd__inv_1
xinv_write18 write18_bar avss avss avdd avdd write18 sky130_fd_sc_hd__inv_1
xinv_write19 write19_bar avss avss avdd avdd write19 sky130_fd_sc_hd__inv_1
xinv_write20 write20_bar avss avss avdd avdd write20 sky130_fd_sc_hd__inv_1
xinv_write21 write21_bar avss avss avdd avdd write21 sky130_fd_sc_hd__inv_1
xinv_write22 write22_bar avss avss avdd avdd write22 sky130_fd_sc_hd__inv_1
xinv_write23 write23_bar avss avss avdd avdd write23 sky130_fd_sc_hd__inv_1
xinv_write24 write24_bar avss avss avdd avdd write24 sky130_fd_sc_hd__inv_1
xinv_write25 write25_bar avss avss avdd avdd write25 sky130_fd_sc_hd__inv_1
xinv_write26 write26_bar avss avss avdd avdd write26 sky130_fd_sc_hd__inv_1
xinv_write27 write27_bar avss avss avdd avdd write27 sky130_fd_sc_hd__inv_1
xinv_write28 write28_bar avss avss avdd avdd write28 sky130_fd_sc_hd__inv_1
xinv_write29 write29_bar avss avss avdd avdd write29 sky130_fd_sc_hd__inv_1
xinv_write30 write30_bar avss avss avdd avdd write30 sky130_fd_sc_hd__inv_1
xinv_write31 write31_bar avss avss avdd avdd write31 sky130_fd_sc_hd__inv_1
xinv_write_n0 write_n0_bar avss avss avdd avdd write_n0 sky130_fd_sc_hd__inv_1
xinv_write_n1 write_n1_bar avss avss avdd avdd write_n1 sky130_fd_sc_hd__inv_1
xinv_write_n2 write_n2_bar avss avss avdd avdd write_n2 sky130_fd_sc_hd__inv_1
xinv_write_n3 write_n3_bar avss avss avdd avdd write_n3 sky130_fd_sc_hd__inv_1
xinv_write_n4 write_n4_bar avss avss avdd avdd write_n4 sky130_fd_sc_hd__inv_1
xinv_write_n5 write_n5_bar avss avss avdd avdd write_n5 sky130_fd_sc_hd__inv_1
xinv_write_n6 write_n6_bar avss avss avdd avdd write_n6 sky130_fd_sc_hd__inv_1
xinv_write_n7 write_n7_bar avss avss avdd avdd write_n7 sky130_fd_sc_hd__inv_1
xinv_write_n8 write_n8_bar avss avss avdd avdd write_n8 sky130_fd_sc_hd__inv_1
xinv_write_n9 write_n9_bar avss avss avdd avdd write_n9 sky130_fd_sc_hd__inv_1
xinv_write_n10 write_n10_bar avss avss avdd avdd write_n10 sky130_fd_sc_hd__inv_1
xinv_write_n11 write_n11_bar avss avss avdd avdd write_n11 sky130_fd_sc_hd__inv_1
xinv_write_n12 write_n12_bar avss avss avdd avdd write_n12 sky130_fd_sc_hd__inv_1
xinv_write_n13 write_n13_bar avss avss avdd avdd write_n13 sky130_fd_sc_hd__inv_1
xinv_write_n14 write_n14_bar avss avss avdd avdd write_n14 sky130_fd_sc_hd__inv_1
xinv_write_n15 write_n15_bar avss avss avdd avdd write_n15 sky130_fd_sc_hd__inv_1
xinv_write_n16 write_n16_bar avss avss avdd avdd write_n16 sky130_fd_sc_hd__inv_1
xinv_write_n17 write_n17_bar avss avss avdd avdd write_n17 sky130_fd_sc_hd__inv_1
xinv_write_n18 write_n18_bar avss avss avdd avdd write_n18 sky130_fd_sc_hd__inv_1
xinv_write_n19 write_n19_bar avss avss avdd avdd write_n19 sky130_fd_sc_hd__inv_1
xinv_write_n20 write_n20_bar avss avss avdd avdd write_n20 sky130_fd_sc_hd__inv_1
xinv_write_n21 write_n21_bar avss avss avdd avdd write_n21 sky130_fd_sc_hd__inv_1
xinv_write_n22 write_n22_bar avss avss avdd avdd write_n22 sky130_fd_sc_hd__inv_1
xinv_write_n23 write_n23_bar avss avss avdd avdd write_n23 sky130_fd_sc_hd__inv_1
xinv_write_n24 write_n24_bar avss avss avdd avdd write_n24 sky130_fd_sc_hd__inv_1
xinv_write_n25 write_n25_bar avss avss avdd avdd write_n25 sky130_fd_sc_hd__inv_1
xinv_write_n26 write_n26_bar avss avss avdd avdd write_n26 sky130_fd_sc_hd__inv_1
xinv_write_n27 write_n27_bar avss avss avdd avdd write_n27 sky130_fd_sc_hd__inv_1
xinv_write_n28 write_n28_bar avss avss avdd avdd write_n28 sky130_fd_sc_hd__inv_1
xinv_write_n29 write_n29_bar avss avss avdd avdd write_n29 sky130_fd_sc_hd__inv_1
xinv_write_n30 write_n30_bar avss avss avdd avdd write_n30 sky130_fd_sc_hd__inv_1
xinv_write_n31 write_n31_bar avss avss avdd avdd write_n31 sky130_fd_sc_hd__inv_1
xinv_autozero autozero_bar avss avss avdd avdd autozero sky130_fd_sc_hd__inv_1
xinv_writeback writeback_bar avss avss avdd avdd writeback sky130_fd_sc_hd__inv_1
xinv_restore restore_bar avss avss avdd avdd restore sky130_fd_sc_hd__inv_1
xinv_amplify amplify_bar avss avss avdd avdd amplify sky130_fd_sc_hd__inv_1
.ends

.subckt jamdel_row_drive clock_in reset_in rst_n0 select0 write0 write_n0 autozero writeback restore
+ amplify avdd avss

* clock and reset
abridge [clock_in reset_in] [clk reset_n] drive_input
.model drive_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* sequencer, rows 1 to 31 left open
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

* first release of row 0, as in jamdel_drive
aone one drive_one
.model drive_one d_pullup
.model drive_selected d_dff clk_delay={clock/2} rise_delay=1e-12 fall_delay=1e-12 ic=0
.model drive_release d_and rise_delay=1e-12 fall_delay=1e-12
aselected0 one select0_logic NULL NULL selected0 NULL drive_selected
arelease0 [rst_n0_logic selected0] rst_n0_released drive_release

* inverter inputs
adac_low [rst_n0_released select0_logic write0_logic autozero_logic writeback_logic restore_logic
+ amplify_logic] [rst_n0_bar select0_bar write0_bar autozero_bar writeback_bar restore_bar amplify_bar]
+ drive_inverting
adac_high [write_n0_inverted] [write_n0_bar] drive_direct
.model drive_inverting dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=1n t_fall=1n
.model drive_direct dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* line drivers
xinv_rst_n0 rst_n0_bar avss avss avdd avdd rst_n0 sky130_fd_sc_hd__inv_1
xinv_select0 select0_bar avss avss avdd avdd select0 sky130_fd_sc_hd__inv_1
xinv_write0 write0_bar avss avss avdd avdd write0 sky130_fd_sc_hd__inv_1
xinv_write_n0 write_n0_bar avss avss avdd avdd write_n0 sky130_fd_sc_hd__inv_1
xinv_autozero autozero_bar avss avss avdd avdd autozero sky130_fd_sc_hd__inv_1
xinv_writeback writeback_bar avss avss avdd avdd writeback sky130_fd_sc_hd__inv_1
xinv_restore restore_bar avss avss avdd avdd restore sky130_fd_sc_hd__inv_1
xinv_amplify amplify_bar avss avss avdd avdd amplify sky130_fd_sc_hd__inv_1

.ends
