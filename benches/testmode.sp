arkgap test-mode shift

.include benches/powerup.spice
Vlogic logic_source 0 {vddd}
Vtest test_source 0 pwl(0 0 60u 0 60.01u {vddd})

.tran 50n 120u uic
.meas tran normal avg v(vref) from=55u to=60u
.meas tran test avg v(vref) from=115u to=120u
.meas tran shift_mv param='abs(test - normal) * 1000'
.meas tran atest_v avg v(atest) from=115u to=120u
.end
