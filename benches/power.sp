jamdel power bench at 2000 frames/s

.param frame_rate = 2000
.include benches/power_fixture.spice

.end
