arkgap one supply dip, 1 us edges

.include benches/dip.spice
.end
