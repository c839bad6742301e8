arkgap plot: core loop gain

* Loop broken between the amplifier's output and vref, as in the core loop bench
.include benches/design.spice
.include benches/fixture.spice
xdut vdda vddd 0 vref vdrive atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap_split
.include benches/guess_split.spice
Vsupply supply 0 {vdd}
Vlogic logic_source 0 {vddd}
Vtest test_source 0 0
Vinject vref vdrive dc 0 ac 1
Iinject 0 vref dc 0 ac 0

.include benches/loop_gain.spice

* Magnitude and unwrapped phase of tloop
.control
let loop_db = db(tloop)
let loop_deg = cph(tloop) * 180 / pi
wrdata loop_curve.txt loop_db loop_deg
.endc
.end
