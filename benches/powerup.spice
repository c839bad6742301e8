* arkgap powered up from a 10 us supply ramp

* The deck defines the logic and test sources and its transient.
* Transients start from rest (uic): at zero supply every npn13G2 junction sits at zero bias,
* where Newton fails, and a transient from the gmin-stepped point stalled at ss, -40 C.
.include benches/design.spice
.include benches/fixture.spice
xdut vdda vddd 0 vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap
Vsupply supply 0 pwl(0 0 10u {vdd})
* reltol 1e-5: at 1e-4 the step control lost the kit's npn13G2 at ss, -40 C when the start-up released
* ('timestep too small'), while runs that finished at both tolerances agree.
.option method=gear reltol=1e-5
