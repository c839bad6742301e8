arkgap test-mode shift

.include benches/design.spice
.include benches/fixture.spice
xdut vdda vddd 0 vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap
Vsupply supply 0 pwl(0 0 10u {vdd})
Vlogic logic_source 0 {vddd}
Vtest test_source 0 pwl(0 0 60u 0 60.01u {vddd})
.option method=gear reltol=1e-4

* From rest: at zero supply every npn13G2 junction sits at zero bias, where Newton fails
.tran 50n 120u uic
.meas tran normal avg v(vref) from=55u to=60u
.meas tran test avg v(vref) from=115u to=120u
.meas tran shift_mv param='abs(test - normal) * 1000'
.meas tran atest_v avg v(atest) from=115u to=120u
.end
