* arkgap one supply dip
.include benches/design.spice
.include benches/fixture.spice
xdut vdda vddd 0 vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap
Vlogic logic_source 0 {vddd}
Vtest test_source 0 0
* reltol 1e-5: at 1e-4 the step control lost the kit's npn13G2 at ss, -40 C at the start-up's switching
* events ('timestep too small'), while runs that finished at both tolerances agree.
.option method=gear reltol=1e-5

* Dip: 10 us ramp, then from 50 us a fall to depth over edge, 20 us there and a rise over edge;
* the record runs 60 us past the return. maxstep is coarser for slow edges only.
.param depth=1.2 edge=1u maxstep=100n
.param back={50u + 2 * edge + 20u}
.csparam back_time = {back}
.csparam stop_time = {back + 60u}
.csparam max_step = {maxstep}
Vsupply supply 0 pwl(0 0 10u {vdd} 50u {vdd} {50u + edge} {depth} {50u + edge + 20u} {depth} {back} {vdd})

.control
set stop = $&stop_time
set step = $&max_step
tran 20n $stop 0 $step uic
rusage cputime

* Output before the dip
meas tran vref_before_v find v(vref) at=49u
let band = 1e-3 * vref_before_v
let back = back_time

* Lowest output from the fall to the return, peak and settling after the return
let during = (time ge 50u) * (time le back)
let after = time ge back
let dip_min_v = vecmin(v(vref) + 10 * (1 - during))
let vref_peak_v = vecmax(v(vref) * after)
let last = vecmax((abs(v(vref) - vref_before_v) gt band) * after * time)
let settle_us = 1e6 * (last - back) * (last gt back)
* Settled before the record's end, 60 us past the return
let settled = last lt back + 59u

* Start-up engaged from the fall to 16 us past the return
let startup = vecmax(v(xdut.xtop.su) * (time ge 50u) * (time le back + 16u)) gt 0.5
print vref_before_v dip_min_v vref_peak_v settle_us settled startup
.endc
