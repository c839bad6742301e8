arkgap output at the reset code

.include benches/design.spice
.include benches/fixture.spice
xdut vdda vddd 0 vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap
Vsupply supply 0 pwl(0 0 10u {vdd})
Vlogic logic_source 0 {vddd}
Vtest test_source 0 0
.option method=gear reltol=1e-4

* From rest: at zero supply every npn13G2 junction sits at zero bias, where Newton fails
.tran 50n 100u uic
.meas tran vref_v avg v(vref) from=90u to=100u
.end
