arkgap line regulation

.include benches/design.spice
.include benches/fixture.spice
xdut vdda vddd 0 vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap
.include benches/guess_full.spice
Vsupply supply 0 {vdd}
Vlogic logic_source 0 {vddd}
Vtest test_source 0 0

* At the default reltol of 1e-3 an operating point can stop 0.1 mV or more from its solution
.option reltol=1e-5

* Both supply ends at the reset code and at both ends of the trim range
* An operating point at each end; alterparam and reset move the guess with the supply and the code.
* Each operating point is a plot of its own, so the low end is carried in a variable.
.control
* Guess at the run temperature
alterparam tguess = $temp
reset
alterparam vdd = 2.5
reset
op
let low = v(vref)
set low = $&low
alterparam vdd = 3.6
reset
op
let reg_mv_per_v = abs(v(vref) - $low) / 1.1 * 1000
print reg_mv_per_v
alterparam code = 0
alterparam vdd = 2.5
reset
op
let low = v(vref)
set low = $&low
alterparam vdd = 3.6
reset
op
let reg_code0_mv_per_v = abs(v(vref) - $low) / 1.1 * 1000
print reg_code0_mv_per_v
alterparam code = 127
alterparam vdd = 2.5
reset
op
let low = v(vref)
set low = $&low
alterparam vdd = 3.6
reset
op
let reg_code127_mv_per_v = abs(v(vref) - $low) / 1.1 * 1000
print reg_code127_mv_per_v
.endc
.end
