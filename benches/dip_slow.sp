arkgap slow supply dip to 2.25 V, 1 V/ms edges

.include benches/dip.spice
.param depth=2.25 edge={(vdd - 2.25) * 1m} maxstep=1u
.end
