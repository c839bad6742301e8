arkgap line regulation

.include benches/design.spice
.include benches/fixture.spice
xdut vdda vddd 0 vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap
.include benches/guess_full.spice
Vsupply supply 0 {vdd}
.csparam supply_start = {vdd}
Vlogic logic_source 0 {vddd}
Vtest test_source 0 0

* At the default reltol of 1e-3 an operating point can stop 0.1 mV or more from its solution
.option reltol=1e-5

* Both supply ends at the reset code and at both ends of the trim range
* The top end is an operating point from the guess. Where the corner's own supply is 2.5 V, so is the bottom end;
* elsewhere a sweep from the top reaches it one point after another, since an operating point at 2.5 V straight
* from the guess needed gmin stepping at tt and ff, and a sweep's first point at ss, -40 C did too.
* Each run is a plot of its own, so the top end is carried in a variable.
.control
set start = $&supply_start
* Guess at the run temperature
alterparam tguess = $temp
alterparam vdd = 3.6
reset
op
let top = v(vref)
set top = $&top
if $start < 2.55
alterparam vdd = 2.5
reset
op
let bottom = v(vref)
else
dc Vsupply 3.6 2.5 -0.1
let bottom = v(vref)[length(v(vref)) - 1]
end
let reg_mv_per_v = abs($top - bottom) / 1.1 * 1000
print reg_mv_per_v
alterparam code = 0
alterparam vdd = 3.6
reset
op
let top = v(vref)
set top = $&top
if $start < 2.55
alterparam vdd = 2.5
reset
op
let bottom = v(vref)
else
dc Vsupply 3.6 2.5 -0.1
let bottom = v(vref)[length(v(vref)) - 1]
end
let reg_code0_mv_per_v = abs($top - bottom) / 1.1 * 1000
print reg_code0_mv_per_v
alterparam code = 127
alterparam vdd = 3.6
reset
op
let top = v(vref)
set top = $&top
if $start < 2.55
alterparam vdd = 2.5
reset
op
let bottom = v(vref)
else
dc Vsupply 3.6 2.5 -0.1
let bottom = v(vref)[length(v(vref)) - 1]
end
let reg_code127_mv_per_v = abs($top - bottom) / 1.1 * 1000
print reg_code127_mv_per_v
.endc
.end
