arkgap start-up escape from the 0.69 V state

.include benches/design.spice
.include benches/fixture.spice
xdut vdda vddd 0 vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap
Vsupply supply 0 pwl(0 0 10u {vdd})
Vlogic logic_source 0 {vddd}
Vtest test_source 0 0
* reltol 1e-5: at 1e-4 the step control lost the kit's npn13G2 at ss, -40 C at the start-up's switching
* events ('timestep too small'), while runs that finished at both tolerances agree.
.option method=gear reltol=1e-5

* Wrong state: the circuit powers up with vref held at 0.69 V through 100 ohm and the detector's node det
* through 10 kohm at the balance found at ff, 105 C (1.49 of 3.6 V, scaled to the supply), until 40 us.
* The holds are bench switches outside the reference; they open at 40 us (10 ns edge, 1e15 ohm open), so
* no forcing element acts on the escape. An operating point with the same holds needed gmin stepping at ff.
Vhold hold 0 0.69
Vhold_det hold_det 0 {1.49 / 3.6 * vdd}
Vrelease release 0 pwl(0 1 40u 1 40.01u 0)
Shold hold vref release 0 hold_switch
Shold_det hold_det xdut.xtop.xstart.det release 0 hold_det_switch
.model hold_switch sw vt=0.5 vh=0.2 ron=100 roff=1e15
.model hold_det_switch sw vt=0.5 vh=0.2 ron=10k roff=1e15

.tran 20n 100u 0 100n uic

.control
run
rusage cputime

* State at the release
meas tran vref_start_v find v(vref) at=39.9u
meas tran det_start_v find v(xdut.xtop.xstart.det) at=39.9u
meas tran act_start_v find v(xdut.xtop.su) at=39.9u

* Settling after the release to 0.1% of the final output
let vref_final_v = v(vref)[length(v(vref)) - 1]
let outside = abs(v(vref) - vref_final_v) gt 1e-3 * vref_final_v
let escape_settle_us = 1e6 * (vecmax(outside * time) - 40.01u)
print vref_final_v
* An output that rests outside the reference's range has not escaped, so no settling time is printed
if vref_final_v > 1.17 & vref_final_v < 1.23
  print escape_settle_us
else
  echo "startup_escape: no escape, vref ends at $&vref_final_v V"
end
.endc
.end
