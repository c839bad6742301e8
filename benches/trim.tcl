#!/usr/bin/env tclsh
# Trim bench: code search at 27 C, then the trimmed output over temperature

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts ngspice.tcl]

set target 1.2
set fixture "[file join $root benches design.spice]\n.include [file join $root benches fixture.spice]"
set dut "xdut vdda vddd 0 vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap"
set guess [file join $root benches guess_full.spice]

# Options: --every-sample sweeps every mismatch sample; --mismatch-in CELLS (comma-separated, or none)
# keeps mismatch in those cells alone, through a copy of the cells in which the others are nominal.
set record 0
set netlist ""
for {set index 0} {$index < [llength $argv]} {incr index} {
    set option [lindex $argv $index]
    if {$option eq "--every-sample"} {
        set record 1
    } elseif {$option eq "--mismatch-in" && $index + 1 < [llength $argv]} {
        incr index
        set keep [split [lindex $argv $index] ,]
        if {$keep eq "none"} {
            set keep {}
        }
        source [file join $root scripts nominal.tcl]
        set netlist [file join [ngspice::setting DIR] cells_split.spice]
        set counts [nominal::write [ngspice::setting NETLIST] $keep \
            [nominal::models_folder [ngspice::setting HEADER]] $netlist]
        puts "trim: mismatch in [expr {[llength $keep] ? [join $keep {, }] : {no cell}}]; nominal: $counts"
    } else {
        error "trim: unknown option '$option'"
    }
}

# Output at one code, 27 C; a code measured once is not simulated again
set measured [dict create]
proc output_at {code} {
    global fixture dut measured guess
    if {[dict exists $measured $code]} {
        return [dict get $measured $code]
    }
    set deck [ngspice::head "arkgap trim point, code $code" $::netlist]
    append deck "\n.include $fixture\n$dut\n"
    append deck "Vsupply supply 0 {vdd}\nVlogic logic_source 0 {vddd}\nVtest test_source 0 0\n"
    set value [lindex [ngspice::temperature_sweep code_$code $deck 27 {v(vref)} $guess "alterparam code = $code\nreset"] 0 0]
    puts "code $code: vref = $value V"
    dict set measured $code $value
    return $value
}

# Untrimmed output
set untrimmed [output_at 64]

# Tester search
set code [measure::search_code output_at $target 7]
set trimmed [output_at $code]

# Figures at 27 C
puts "code = $code"
puts "vref_trimmed_v = $trimmed"
puts "error_untrimmed_pct = [expr {($untrimmed - $target) / $target * 100}]"
puts "error_trimmed_pct = [expr {($trimmed - $target) / $target * 100}]"

# Mismatch samples stop here: the temperature coefficient is judged at the corners
# The mismatch record (--every-sample) sweeps every sample, in 15 C steps, with I_COMP probed.
if {!$record && [info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
    puts "trim: mismatch sample $::env(SIGNOFF_SEED), no temperature sweep"
    exit 0
}

# Trimmed output over temperature
set temps {}
set step [expr {$record ? 15 : 5}]
for {set temp -40} {$temp < 105} {incr temp $step} {
    lappend temps $temp
}
lappend temps 105
set deck [ngspice::head "arkgap trimmed output over temperature, code $code" $netlist]
if {$record} {
    source [file join $root scripts probe.tcl]
    set probed [probe::write $root [ngspice::setting DIR]]
    append deck "\n.include [file join $root spice bgr_core.spice]\n.include $probed\n"
    append deck ".include [file join $root benches fixture.spice]\n$dut\n"
    set expressions {v(vref) i(v.xdut.xtop.vcomp)}
} else {
    append deck "\n.include $fixture\n$dut\n"
    set expressions {v(vref)}
}
append deck "Vsupply supply 0 {vdd}\nVlogic logic_source 0 {vddd}\nVtest test_source 0 0\n"
set columns [ngspice::temperature_sweep sweep $deck $temps $expressions $guess "alterparam code = $code\nreset"]
set volts [lindex $columns 0]
puts "tc_ppm = [measure::box_tc_ppm $temps $volts $trimmed]"

# Largest departure from the target and I_COMP at 105 C
if {$record} {
    set departure 0
    foreach volt $volts {
        set departure [expr {max($departure, abs($volt - $target))}]
    }
    puts "departure_mv = [expr {$departure * 1e3}]"
    puts "icomp_105_na = [expr {abs([lindex $columns 1 end]) * 1e9}]"
}
