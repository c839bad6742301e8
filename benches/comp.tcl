#!/usr/bin/env tclsh
# Curvature bench: rectified and squared currents over temperature, and the lift they give vref

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts ngspice.tcl]
set folder [ngspice::setting DIR]

# Probed copy of the top level
source [file join $root scripts probe.tcl]
probe::write $root $folder

# Temperatures of the sweep, 27 C among them
set temps {-40 -30 -20 -10 0 10 20 27 30 40 50 55 60 65 70 75 80 85 90 95 100 105}

# Deck for one mode
proc sweep {mode level} {
    global root folder temps
    set deck [ngspice::head "arkgap curvature currents, $mode mode"]
    append deck "\n"
    append deck ".include [file join $root spice bgr_core.spice]\n"
    append deck ".include [file join $folder arkgap_probed.spice]\n"
    append deck ".include [file join $root benches fixture.spice]\n"
    append deck "xdut vdda vddd 0 vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap\n"
    append deck "Vsupply supply 0 {vdd}\nVlogic logic_source 0 {vddd}\nVtest test_source 0 {$level}\n"
    set expressions {v(vref) i(v.xdut.xtop.vpl) i(v.xdut.xtop.vcomp)}
    return [ngspice::temperature_sweep $mode $deck $temps $expressions [file join $root benches guess_full.spice]]
}

lassign [sweep normal 0] vref_normal pl_normal comp_normal
lassign [sweep test vddd] vref_test pl_test comp_test

# Currents flow into the cells that sink them
set rectified {}
foreach current $pl_normal {
    lappend rectified [expr {abs($current)}]
}
set index_105 [expr {[llength $temps] - 1}]

puts "breakpoint_c = [measure::breakpoint $temps $rectified 0.2]"
puts "ipl_105_na = [expr {[lindex $rectified $index_105] * 1e9}]"
puts "icomp_27_na = [expr {abs([lindex $comp_normal [lsearch -exact $temps 27]]) * 1e9}]"
puts "icomp_105_na = [expr {abs([lindex $comp_normal $index_105]) * 1e9}]"
puts "icomp_test_105_na = [expr {abs([lindex $comp_test $index_105]) * 1e9}]"
puts "lift_105_mv = [expr {([lindex $vref_normal $index_105] - [lindex $vref_test $index_105]) * 1e3}]"
