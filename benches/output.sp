arkgap output at the reset code

.include benches/powerup.spice
Vlogic logic_source 0 {vddd}
Vtest test_source 0 0

.tran 50n 100u uic
.meas tran vref_v avg v(vref) from=90u to=100u
.end
