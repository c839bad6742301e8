#!/usr/bin/env tclsh
# Reference-current loop gain: the loop is broken at the OTA's feedback gate in iref_gen

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts ngspice.tcl]
set folder [ngspice::setting DIR]

# Cells with the feedback gate on a node of its own, joined by the injection source
set channel [open [ngspice::setting NETLIST]]
set cells [read $channel]
close $channel
set lines [split $cells \n]
set inside 0
set broken 0
set probed {}
foreach line $lines {
    if {[regexp -nocase {^\.subckt\s+iref_gen\s} $line]} {
        set inside 1
    } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
        lappend probed "Vinject vfb_forward vfb dc 0 ac 1"
        set inside 0
    } elseif {$inside && [regexp -nocase {^(x\S+)\s+(\S+)\s+vfb\s+(\S+)\s+(\S+)\s+(sg13_hv_nmos\s.*)$} $line -> name drain source bulk rest]} {
        set line "$name $drain vfb_forward $source $bulk $rest"
        incr broken
    }
    lappend probed $line
}
if {$broken != 1} {
    error "iref_gen has $broken NMOS gates on vfb, not exactly one"
}
set channel [open [file join $folder cells_probed.spice] w]
puts $channel [join $probed \n]
close $channel

# Loop gain at the corner
set deck [join [list "arkgap reference-current loop gain" ".include [ngspice::setting HEADER]" \
    ".include [file join $folder cells_probed.spice]" ".include [file join $root benches design.spice]" \
    ".include [file join $root benches fixture.spice]" \
    "xdut vdda vddd 0 vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap" \
    ".include [file join $root benches guess_full.spice]" \
    "Vsupply supply 0 {vdd}" "Vlogic logic_source 0 {vddd}" "Vtest test_source 0 0" \
    ".control" "ac dec 40 0.01 10g" \
    "let tloop = -v(xdut.xtop.xiref.vfb) / v(xdut.xtop.xiref.vfb_forward)" ".endc" \
    ".include [file join $root benches margins.spice]" \
    "* The OTA's own loop, with the return through vref taken out: above the breakpoint vref follows I_REF" \
    "* through the curvature chain (about 3.4% of vfb's swing at fast_hot), and that second return into the" \
    "* OTA's other input caps the gain seen at vfb_forward near 1 / 3.4% (29 dB) there, while the OTA's own" \
    "* loop keeps about 70 dB." \
    ".control" "let tota = -v(xdut.xtop.xiref.vfb) / (v(xdut.xtop.xiref.vfb_forward) - v(vref))" \
    "let ota_gain_db = db(tota)" "meas ac ota_dc_gain_db find ota_gain_db at=0.01" \
    "let vref_return = abs(v(vref) / v(xdut.xtop.xiref.vfb))" "meas ac vref_return_pct find vref_return at=0.01" \
    "let vref_return_pct = vref_return_pct * 100" "print ota_dc_gain_db vref_return_pct" ".endc"] \n]
# The -180 degree crossing may lie beyond the sweep; margins.spice then takes the last gain
set output [ngspice::run loop $deck {{^Error: measure +f180 } {meas ac f180 .* failed}}]
set names {dc_gain_db crossover_hz pm_deg gm_db ota_dc_gain_db vref_return_pct}
foreach name $names value [measure::values $output $names] {
    puts "$name = $value"
}
