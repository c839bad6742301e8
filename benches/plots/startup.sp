arkgap plot: start-up from a 10 us supply ramp

.include benches/powerup.spice
Vlogic logic_source 0 {vddd}
Vtest test_source 0 0

.tran 20n 100u uic

.control
run
wrdata startup_curves.txt v(vref) v(vdda)
let vref_final_v = v(vref)[length(v(vref)) - 1]
print vref_final_v
.endc
.end
