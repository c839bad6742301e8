arkgap supply dips and returns

.include benches/design.spice
.include benches/fixture.spice
xdut vdda vddd 0 vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap
Vlogic logic_source 0 {vddd}
Vtest test_source 0 0
.option method=gear reltol=1e-4

* Supply: 10 us ramp, then three dips with 1 us edges, each 20 us long and 60 us apart.
* The shallow dip to 1.6 V leaves the amplifier's stack without headroom, which the
* start-up's supply sense catches while vref is still above its trip; the deep dip
* to 0.6 V also lets vref fall below the trip. The mild dip to 2.4 V stays above the
* start-up's supply threshold (vref plus a PMOS threshold), so the loop alone recovers.
Vsupply supply 0 pwl(0 0 10u {vdd} 60u {vdd} 61u 1.6 81u 1.6 82u {vdd}
+ 142u {vdd} 143u 0.6 163u 0.6 164u {vdd} 224u {vdd} 225u 2.4 245u 2.4 246u {vdd} 306u {vdd})

.tran 20n 306u 0 100n uic

.control
run

* Reference: the settled output before the first dip
meas tran vref_before_v find v(vref) at=59u
let band = 1e-3 * vref_before_v

* Shallow dip: lowest output and pg during it, then peak and settling after the return at 82 us
let after = (time ge 82u) * (time le 142u)
let shallow_peak_v = vecmax(v(vref) * after)
let during = (time ge 61u) * (time le 82u)
let shallow_min_v = vecmin(v(vref) + 10 * (1 - during))
let shallow_pg_min_v = vecmin(v(xdut.xtop.pg) + 10 * (1 - during))
let outside = abs(v(vref) - vref_before_v) gt band
let shallow_last = vecmax(outside * after * time)
let shallow_settle_us = 1e6 * (shallow_last - 82u) * (shallow_last gt 82u)

* Deep dip: the same after the return at 164 us
let after = (time ge 164u) * (time le 224u)
let deep_peak_v = vecmax(v(vref) * after)
let during = (time ge 143u) * (time le 164u)
let deep_min_v = vecmin(v(vref) + 10 * (1 - during))
let deep_last = vecmax(outside * after * time)
let deep_settle_us = 1e6 * (deep_last - 164u) * (deep_last gt 164u)

* Mild dip: the same after the return at 246 us
let after = time ge 246u
let mild_peak_v = vecmax(v(vref) * after)
let during = (time ge 225u) * (time le 246u)
let mild_min_v = vecmin(v(vref) + 10 * (1 - during))
let mild_last = vecmax(outside * after * time)
let mild_settle_us = 1e6 * (mild_last - 246u) * (mild_last gt 246u)

* Whether the start-up engaged in each dip
let shallow_startup = vecmax(v(xdut.xtop.su) * ((time ge 61u) * (time le 100u))) gt 0.5
let deep_startup = vecmax(v(xdut.xtop.su) * ((time ge 143u) * (time le 180u))) gt 0.5
let mild_startup = vecmax(v(xdut.xtop.su) * ((time ge 225u) * (time le 262u))) gt 0.5

* Worst of the three returns
let vref_peak_v = shallow_peak_v + (deep_peak_v - shallow_peak_v) * (deep_peak_v gt shallow_peak_v)
let vref_peak_v = vref_peak_v + (mild_peak_v - vref_peak_v) * (mild_peak_v gt vref_peak_v)
let settle_us = shallow_settle_us + (deep_settle_us - shallow_settle_us) * (deep_settle_us gt shallow_settle_us)
let settle_us = settle_us + (mild_settle_us - settle_us) * (mild_settle_us gt settle_us)
print vref_before_v shallow_min_v shallow_pg_min_v shallow_startup shallow_peak_v shallow_settle_us
print deep_min_v deep_startup deep_peak_v deep_settle_us
print mild_min_v mild_startup mild_peak_v mild_settle_us vref_peak_v settle_us
.endc
.end
