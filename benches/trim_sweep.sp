arkgap trim code sweep

.include benches/design.spice
.include benches/fixture.spice
xdut vdda vddd 0 vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap
.include benches/guess_full.spice
Vsupply supply 0 {vdd}
Vlogic logic_source 0 {vddd}
Vtest test_source 0 0

* At the default reltol of 1e-3 an operating point can stop 0.1 mV or more from its solution
.option reltol=1e-5

* Codes 0 to 127, an operating point each: a DC sweep across a latch flip in the level shifters does not converge
* alterparam and reset move the guess's logic nodes with the code
.control
* Guess at the run temperature; each code resets below
alterparam tguess = $temp
let output = vector(128)
let code = 0
while code < 128
  alterparam code = $&code
  reset
  op
  let output[code] = v(vref)
  let code = code + 1
end
let step = output[1,127] - output[0,126]
let step_max_mv = maximum(abs(step)) * 1000
let step_min_mv = minimum(step) * 1000
let range_down_pct = (output[64] - output[0]) / output[64] * 100
let range_up_pct = (output[127] - output[64]) / output[64] * 100
print step_max_mv step_min_mv range_down_pct range_up_pct
.endc
.end
