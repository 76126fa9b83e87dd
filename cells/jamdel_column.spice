.subckt jamdel_column
+ avdd avss vrst vref vout_ref iref pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9
+ pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17 pd18 pd19 pd20 pd21 pd22 pd23 pd24 pd25
+ pd26 pd27 pd28 pd29 pd30 pd31 rst_n0 rst_n1 rst_n2 rst_n3 rst_n4 rst_n5 rst_n6 rst_n7 rst_n8 rst_n9
+ rst_n10 rst_n11 rst_n12 rst_n13 rst_n14 rst_n15 rst_n16 rst_n17 rst_n18 rst_n19 rst_n20 rst_n21 rst_n22 rst_n23 rst_n24 rst_n25
+ rst_n26 rst_n27 rst_n28 rst_n29 rst_n30 rst_n31 select0 select1 select2 select3 select4 select5 select6 select7 select8 select9
+ select10 select11 select12 select13 select14 select15 select16 select17 select18 select19 select20 select21 select22 select23 select24 select25
+ select26 select27 select28 select29 select30 select31 write0 write1 write2 write3 write4 write5 write6 write7 write8 write9
+ write10 write11 write12 write13 write14 write15 write16 write17 write18 write19 write20 write21 write22 write23 write24 write25
+ write26 write27 write28 write29 write30 write31 write_n0 write_n1 write_n2 write_n3 write_n4 write_n5 write_n6 write_n7 write_n8 write_n9
+ write_n10 write_n11 write_n12 write_n13 write_n14 write_n15 write_n16 write_n17 write_n18 write_n19 write_n20 write_n21 write_n22 write_n23 write_n24 write_n25
+ write_n26 write_n27 write_n28 write_n29 write_n30 write_n31 autozero writeback restore amplify out lineout1 lineout2 wline

* pixels
xpixel0 pd0 lineout1 lineout2 wline rst_n0 select0 write0 write_n0 vrst avdd avss pixel_well jamdel_pixel
xpixel1 pd1 lineout1 lineout2 wline rst_n1 select1 write1 write_n1 vrst avdd avss pixel_well jamdel_pixel
xpixel2 pd2 lineout1 lineout2 wline rst_n2 select2 write2 write_n2 vrst avdd avss pixel_well jamdel_pixel
xpixel3 pd3 lineout1 lineout2 wline rst_n3 select3 write3 write_n3 vrst avdd avss pixel_well jamdel_pixel
xpixel4 pd4 lineout1 lineout2 wline rst_n4 select4 write4 write_n4 vrst avdd avss pixel_well jamdel_pixel
xpixel5 pd5 lineout1 lineout2 wline rst_n5 select5 write5 write_n5 vrst avdd avss pixel_well jamdel_pixel
xpixel6 pd6 lineout1 lineout2 wline rst_n6 select6 write6 write_n6 vrst avdd avss pixel_well jamdel_pixel
xpixel7 pd7 lineout1 lineout2 wline rst_n7 select7 write7 write_n7 vrst avdd avss pixel_well jamdel_pixel
xpixel8 pd8 lineout1 lineout2 wline rst_n8 select8 write8 write_n8 vrst avdd avss pixel_well jamdel_pixel
xpixel9 pd9 lineout1 lineout2 wline rst_n9 select9 write9 write_n9 vrst avdd avss pixel_well jamdel_pixel
xpixel10 pd10 lineout1 lineout2 wline rst_n10 select10 write10 write_n10 vrst avdd avss pixel_well jamdel_pixel
xpixel11 pd11 lineout1 lineout2 wline rst_n11 select11 write11 write_n11 vrst avdd avss pixel_well jamdel_pixel
xpixel12 pd12 lineout1 lineout2 wline rst_n12 select12 write12 write_n12 vrst avdd avss pixel_well jamdel_pixel
xpixel13 pd13 lineout1 lineout2 wline rst_n13 select13 write13 write_n13 vrst avdd avss pixel_well jamdel_pixel
xpixel14 pd14 lineout1 lineout2 wline rst_n14 select14 write14 write_n14 vrst avdd avss pixel_well jamdel_pixel
xpixel15 pd15 lineout1 lineout2 wline rst_n15 select15 write15 write_n15 vrst avdd avss pixel_well jamdel_pixel
xpixel16 pd16 lineout1 lineout2 wline rst_n16 select16 write16 write_n16 vrst avdd avss pixel_well jamdel_pixel
xpixel17 pd17 lineout1 lineout2 wline rst_n17 select17 write17 write_n17 vrst avdd avss pixel_well jamdel_pixel
xpixel18 pd18 lineout1 lineout2 wline rst_n18 select18 write18 write_n18 vrst avdd avss pixel_well jamdel_pixel
xpixel19 pd19 lineout1 lineout2 wline rst_n19 select19 write19 write_n19 vrst avdd avss pixel_well jamdel_pixel
xpixel20 pd20 lineout1 lineout2 wline rst_n20 select20 write20 write_n20 vrst avdd avss pixel_well jamdel_pixel
xpixel21 pd21 lineout1 lineout2 wline rst_n21 select21 write21 write_n21 vrst avdd avss pixel_well jamdel_pixel
xpixel22 pd22 lineout1 lineout2 wline rst_n22 select22 write22 write_n22 vrst avdd avss pixel_well jamdel_pixel
xpixel23 pd23 lineout1 lineout2 wline rst_n23 select23 write23 write_n23 vrst avdd avss pixel_well jamdel_pixel
xpixel24 pd24 lineout1 lineout2 wline rst_n24 select24 write24 write_n24 vrst avdd avss pixel_well jamdel_pixel
xpixel25 pd25 lineout1 lineout2 wline rst_n25 select25 write25 write_n25 vrst avdd avss pixel_well jamdel_pixel
xpixel26 pd26 lineout1 lineout2 wline rst_n26 select26 write26 write_n26 vrst avdd avss pixel_well jamdel_pixel
xpixel27 pd27 lineout1 lineout2 wline rst_n27 select27 write27 write_n27 vrst avdd avss pixel_well jamdel_pixel
xpixel28 pd28 lineout1 lineout2 wline rst_n28 select28 write28 write_n28 vrst avdd avss pixel_well jamdel_pixel
xpixel29 pd29 lineout1 lineout2 wline rst_n29 select29 write29 write_n29 vrst avdd avss pixel_well jamdel_pixel
xpixel30 pd30 lineout1 lineout2 wline rst_n30 select30 write30 write_n30 vrst avdd avss pixel_well jamdel_pixel
xpixel31 pd31 lineout1 lineout2 wline rst_n31 select31 write31 write_n31 vrst avdd avss pixel_well jamdel_pixel

* pixel well filter
* The n-wells of the pixels' pfets couple the supply into every store through the write gate's
* junctions and body effect, so they hang on avdd through 1 MOhm and 2 pF, a pole near 80 kHz.
* The wells draw only junction leakage.
xwellres avdd pixel_well avss sky130_fd_pr__res_high_po w=0.35 l=1077
xwellcap pixel_well avss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* column blocks
xbias iref lineout1 lineout2 ibias avdd avss jamdel_bias
xswitches autozero writeback restore amplify inp inn out sum cf wline lineout1 lineout2 vref vout_ref avdd avss jamdel_switches
xamplifier inp inn out lineout2 sum cf ibias avdd avss jamdel_amplifier

* estimated wire loads
cwireline1 lineout1 avss 100f
cwireline2 lineout2 avss 100f
cwirewline wline avss 100f
* each column line runs 32 pixels of about 30 um, near 0.1 fF/um
cwiresum sum avss 6.5f
cwireinn inn avss 6.5f
* The summing node leaves the capacitor array at its east edge and inn the input pair at its
* bottom, and the route between them through the amplify switch (at least 143 um, 12.5 fF of
* metal3 at 0.4 um) is in neither layout. Half of it is placed on each side of the switch.

.ends
