arkgap supply sense: lowest supply that holds the output

.include benches/design.spice
.include benches/fixture.spice
xdut vdda vddd 0 vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap
Vlogic logic_source 0 {vddd}
Vtest test_source 0 0
* reltol 1e-5: at 1e-4 the step control lost the kit's npn13G2 at ss, -40 C at the start-up's switching
* events ('timestep too small'), while runs that finished at both tolerances agree.
.option method=gear reltol=1e-5

* Slow fall of the supply: 10 us ramp, settled until 60 us, down to 2.5 V by 70 us, settled until 100 us,
* then down to 2.0 V at 1 V/ms.
* A DC sweep down from the corner's supply in 10 mV steps needed gmin stepping at its first point and again
* inside the start-up's dead band at ss, -40 C, where the stepping may land on another branch of the
* hysteresis; the ramp keeps the circuit on its own branch. With 1 us steps an npn13G2 stalled during the ramp at ss, -40 C.
.csparam stop_time = {100u + 0.5m}
.csparam top_time = {100u}
Vsupply supply 0 pwl(0 0 10u {vdd} 60u {vdd} 70u 2.5 100u 2.5 {100u + 0.5m} 2.0)

.control
set stop = $&stop_time
tran 20n $stop 0 100n uic
rusage cputime

* Output as the supply passes 2.5 V on its way down
let top = top_time
meas tran vref_top_v find v(vref) at=$&top
let band = 1e-3 * vref_top_v

* First time below 2.5 V outside 0.1%, then the lowest VDDA before it
let below = time ge top
let outside = below * (abs(v(vref) - vref_top_v) gt band)
let first_out = vecmin(time + 1 * (1 - outside))
let held = below * (time lt first_out)
let vdda_min_v = vecmin(v(vdda) + 10 * (1 - held))
print vref_top_v vdda_min_v
.endc
.end
