jamdel droop bench

.include cells/jamdel_pixel.spice
.include cells/jamdel_bias.spice

vdd avdd 0 {vdd}
vrst vrst 0 1.25
iref avdd iref 1u

* write line, moved by the other rows' writes
vwline wline_source 0 pwl(0 0.86 4u 0.86 4.001u 1.28 10u 1.28 10.001u 0.86
+ 25.625u 0.86 25.626u 1.28 41.25u 1.28 41.251u 0.86 r=10u)
rwline wline_source wline 1k
cwline wline 0 100f

* two pixels, one written low and one high
vwritelow write_low_in 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 3u 0 3.001u {vdd})
vwritehigh write_high_in 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 8u 0 8.001u {vdd})
xinvlow write_low_in 0 0 avdd avdd write_low sky130_fd_sc_hd__inv_1
xinvlown write_low 0 0 avdd avdd write_n_low sky130_fd_sc_hd__inv_1
xinvhigh write_high_in 0 0 avdd avdd write_high sky130_fd_sc_hd__inv_1
xinvhighn write_high 0 0 avdd avdd write_n_high sky130_fd_sc_hd__inv_1

vrst_n rst_n 0 0
vselect select 0 0
cpdlow pdlow 0 788f
cpdhigh pdhigh 0 788f
xlow pdlow lineout1 lineout2 wline rst_n select write_low write_n_low vrst avdd 0 avdd jamdel_pixel
xhigh pdhigh lineout1 lineout2 wline rst_n select write_high write_n_high vrst avdd 0 avdd jamdel_pixel
xbias iref lineout1 lineout2 ibias avdd 0 jamdel_bias
vibias ibias 0 1.0

.control
set num_threads=1
save v(xlow.store) v(xhigh.store)
tran 20n 520u
let store_low = v(xlow.store)
let store_high = v(xhigh.store)
write droop.raw store_low store_high
.endc
.end
