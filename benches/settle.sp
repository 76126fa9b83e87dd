jamdel settle bench

.include cells/jamdel_pixel.spice
.include cells/jamdel_bias.spice
.include cells/jamdel_switches.spice
.include cells/jamdel_amplifier.spice
.include benches/slot_fixture.spice

* photodiode falls 60 mV in slot 2, so the output steps from the restore level to near 1.25 V
vpd_source pd_source 0 pwl(0 1.0 {2*slot} 1.0 {2*slot+1n} 0.94)

.control
set num_threads=1
save v(out)
tran 5n 47u
let out = v(out)
write settle.raw out
.endc
.end
