#!/usr/bin/env tclsh
# Main job: the reference at typical, reset code, over temperature

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] kit.tcl]
source [file join [file dirname [info script]] ngspice.tcl]
set folder [kit::folder main]
set ::env(SIGNOFF_DIR) $folder
set ::env(SPICE_USERINIT_DIR) $folder
set ::env(PDK) ihp-sg13g2

# Reference at typical, reset code
set lines [list "arkgap main job, typical corner" {*}[kit::header tt]]
lappend lines ".include $kit::root/benches/design.spice" ".include $kit::root/benches/fixture.spice" \
    "xdut vdda vddd 0 vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap" \
    "Vsupply supply 0 {vdd}" "Vlogic logic_source 0 {vddd}" "Vtest test_source 0 0"
set deck [join $lines \n]
set guess $kit::root/benches/guess_full.spice

# Output and supply current at 27 C
puts "main: simulating the reference at typical, 3.3 V, reset code 64"
lassign [ngspice::temperature_sweep main_27 $deck 27 {v(vref) -i(vsupply)} $guess] vref current
puts [format "main: vref at 27 C = %.5f V, supply current = %.1f uA" $vref [expr {$current * 1e6}]]

# Output from -40 to 105 C
set temps {}
for {set temp -40} {$temp <= 105} {incr temp 5} {
    lappend temps $temp
}
set volts [lindex [ngspice::temperature_sweep main_sweep $deck $temps {v(vref)} $guess] 0]
puts "main: temperature (C)  vref (V)"
foreach temp $temps volt $volts {
    puts [format "main: %8.1f %12.6f" $temp $volt]
}
puts [format "main: box TC at the reset code = %.2f ppm/C" [measure::box_tc_ppm $temps $volts $vref]]
