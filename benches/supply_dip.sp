arkgap supply dips and returns

.include benches/design.spice
.include benches/fixture.spice
xdut vdda vddd 0 vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap
Vlogic logic_source 0 {vddd}
Vtest test_source 0 0
* reltol 1e-5: at 1e-4 the step control lost the kit's npn13G2 at ss, -40 C at the start-up's switching
* events ('timestep too small'), while runs that finished at both tolerances agree.
.option method=gear reltol=1e-5

* Supply: 10 us ramp, then six dips with 1 us edges, each 20 us long and 60 us apart, to 1.6, 0.4, 2.2,
* 1.2, 0.8 and 2.0 V. Shallow dips leave the amplifier's stack without headroom, which the start-up's
* supply sense must catch while vref is still above its trip; deep dips also let vref fall below the trip;
* a dip that stays above the supply sense's threshold (vref plus a PMOS threshold) leaves the loop alone.
* Dips of every depth from 0 to 2.4 V are a make target (make dips).
Vsupply supply 0 pwl(0 0 10u {vdd} 60u {vdd} 61u 1.6 81u 1.6 82u {vdd} 142u {vdd} 143u 0.4 163u 0.4
+ 164u {vdd} 224u {vdd} 225u 2.2 245u 2.2 246u {vdd} 306u {vdd} 307u 1.2 327u 1.2 328u {vdd}
+ 388u {vdd} 389u 0.8 409u 0.8 410u {vdd} 470u {vdd} 471u 2.0 491u 2.0 492u {vdd} 552u {vdd})

.tran 20n 552u 0 100n uic

.control
run
rusage cputime

* Reference: the settled output before the first dip
meas tran vref_before_v find v(vref) at=59u
let band = 1e-3 * vref_before_v
let outside = abs(v(vref) - vref_before_v) gt band

* Each dip: lowest output during it, peak and settling in the 60 us after its return, and whether the
* start-up engaged; dip k falls at 60 us + k * 82 us and is back 22 us later
let k = 0
let vref_peak_v = 0
let settle_us = 0
foreach depth 1.6 0.4 2.2 1.2 0.8 2.0
  let fall = 60u + k * 82u
  let back = fall + 22u
  let during = (time ge fall) * (time le back)
  let after = (time ge back) * (time le back + 60u)
  let dip_min_v = vecmin(v(vref) + 10 * (1 - during))
  let dip_peak_v = vecmax(v(vref) * after)
  let dip_last = vecmax(outside * after * time)
  let dip_settle_us = 1e6 * (dip_last - back) * (dip_last gt back)
  let dip_startup = vecmax(v(xdut.xtop.su) * (time ge fall) * (time le back + 16u)) gt 0.5
  echo "dip to $depth V: lowest vref $&dip_min_v V, peak after return $&dip_peak_v V, settled in $&dip_settle_us us, start-up $&dip_startup"
  let vref_peak_v = vref_peak_v + (dip_peak_v - vref_peak_v) * (dip_peak_v gt vref_peak_v)
  let settle_us = settle_us + (dip_settle_us - settle_us) * (dip_settle_us gt settle_us)
  let k = k + 1
end

* Worst of the returns
print vref_before_v vref_peak_v settle_us
.endc
.end
