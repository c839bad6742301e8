arkgap plot: supply rejection against frequency

.include benches/design.spice
.include benches/fixture.spice
xdut vdda vddd 0 vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap
.include benches/guess_full.spice
Vsupply supply 0 dc {vdd} ac 1
Vlogic logic_source 0 {vddd}
Vtest test_source 0 0

.control
* Guess at the run temperature
alterparam tguess = $temp
reset
op
ac dec 20 10 100meg
let ripple_db = db(v(vref))
wrdata psrr_curve.txt ripple_db
meas ac ripple_10k find ripple_db at=10k
let psrr_db = 0 - ripple_10k
print psrr_db
.endc
.end
