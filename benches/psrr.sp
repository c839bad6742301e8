arkgap supply rejection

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
print v(vref)
ac dec 20 10 100meg
let ripple_db = db(v(vref))
meas ac ripple_10k find ripple_db at=10k
meas ac ripple_1k find ripple_db at=1k
let psrr_db = 0 - ripple_10k
let psrr_1k_db = 0 - ripple_1k
let worst_db = 0 - vecmax(ripple_db)
print psrr_db psrr_1k_db worst_db
.endc
.end
