arkgap core loop gain

* Loop broken between the amplifier's output and vref, Middlebrook's voltage and current injection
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
.end
