arkgap plot: output against trim code

.include benches/design.spice
.include benches/fixture.spice
xdut vdda vddd 0 vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap
.include benches/guess_full.spice
Vsupply supply 0 {vdd}
Vlogic logic_source 0 {vddd}
Vtest test_source 0 0

* Codes 0 to 127, an operating point each, as in the trim sweep bench
.control
* Guess at the run temperature; each code resets below
alterparam tguess = $temp
let codes = vector(128)
let output = vector(128)
let code = 0
while code < 128
  alterparam code = $&code
  reset
  op
  let output[code] = v(vref)
  let code = code + 1
end
setscale output codes
wrdata trim_codes.txt output
let step_max_mv = maximum(abs(output[1,127] - output[0,126])) * 1000
print step_max_mv
.endc
.end
