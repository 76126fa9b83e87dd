jamdel power bench at 4000 frames/s

.param frame_rate = 4000
.include benches/power_fixture.spice

.end
