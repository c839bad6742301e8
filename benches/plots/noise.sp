arkgap plot: output noise estimate

.include benches/design.spice
.include benches/fixture.spice
xdut vdda vddd 0 vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap
.include benches/guess_full.spice
Vsupply supply 0 dc {vdd} ac 1
Vlogic logic_source 0 {vddd}
Vtest test_source 0 0

* Small-signal noise about the operating point; an estimate, since ngspice's devices are silent in transient
.control
* Guess at the run temperature
alterparam tguess = $temp
reset
op
noise v(vref) vsupply dec 20 0.1 10meg
setplot noise1
let density_nv = onoise_spectrum * 1e9
wrdata noise_curve.txt density_nv
* 20 points a decade from 0.1 Hz: point 100 is 10 kHz
let noise_10k_hz = frequency[100]
let noise_10k_nv = density_nv[100]
print noise_10k_hz noise_10k_nv
* Each noise analysis adds a spectrum plot and a total plot
noise v(vref) vsupply dec 20 0.1 10
setplot noise4
let noise_band_low_uv = onoise_total * 1e6
print noise_band_low_uv
noise v(vref) vsupply dec 20 10 100k
setplot noise6
let noise_band_high_uv = onoise_total * 1e6
print noise_band_high_uv
.endc
.end
