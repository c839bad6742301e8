arkgap supply current in normal mode

.include benches/powerup.spice
Vlogic logic_source 0 {vddd}
Vtest test_source 0 0

.tran 50n 100u uic
.meas tran idd avg i(Vsupply) from=90u to=100u
.meas tran idd_ua param='-idd*1e6'
.end
