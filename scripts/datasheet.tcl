#!/usr/bin/env tclsh
# Electrical characteristics of the datasheet from a sign-off run's figures

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/datasheet.tcl VALUES.csv RUN-NAME"
    exit 2
}
lassign $argv values_path run
set root [file dirname [file dirname [file normalize [info script]]]]

# Figures as signoff wrote them: row, where, value, unit, netlist
set channel [open $values_path]
set lines [split [string trim [read $channel]] \n]
close $channel
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    error "$values_path does not start with signoff's header of figures"
}
set figures [dict create]
foreach line [lrange $lines 1 end] {
    set fields [split $line ,]
    if {[llength $fields] != 5} {
        error "$values_path: unparsed line '$line'"
    }
    lassign $fields row where value unit netlist
    if {![string is double -strict $value]} {
        error "$values_path: '$value' of $row at $where is not a number"
    }
    dict lappend figures $row [list $where $value $unit]
}

# Characteristics: label, conditions, row, source
set sources {
    circuit "transistors, drawn core extracted"
    samples "transistors, drawn core extracted, 20 to 30 mismatch samples"
    model "model against transistors"
    logic "register RTL and model in Icarus"
    routed "routed register, OpenSTA"
}
set characteristics {
    "Output at the reset code (64)" "3 corners" vref_corners circuit
    "Error before trim" "27 C, mismatch" error_untrimmed samples
    "Error after trim" "27 C, mismatch" trim_error samples
    "Temperature coefficient after trim" "-40 to 105 C, box" tc_trimmed circuit
    "Largest trim step" "27 C" trim_step circuit
    "Smallest trim step" "27 C" trim_monotonic circuit
    "Trim range below the reset code" "27 C" trim_range_down circuit
    "Trim range above the reset code" "27 C" trim_range_up circuit
    "Line regulation" "2.5 to 3.6 V, ss, -40 C" line_regulation circuit
    "Supply rejection at 10 kHz" "2.5 and 3.6 V" psrr_supply_ends circuit
    "Supply current" "tt, 3.3 V" supply_current circuit
    "Start-up to 0.1%" "10 us ramp to 2.5 V" startup_corners circuit
    "Start-up to 0.1%" "2.5 V, mismatch" startup_mismatch samples
    "Start-up to 0.1%" "ss, 105 C, 2.5 and 3.6 V" startup_slow_hot circuit
    "Start-up to 0.1%" "ss, 105 C, 2.5 V, mismatch" startup_mismatch_slow_hot samples
    "Highest output during start-up" "2.5 and 3.6 V" startup_overshoot circuit
    "Lowest supply holding the output to 0.1%" "1 V/ms fall" supply_low circuit
    "Output shift entering test mode" "27 C, untrimmed" testmode_shift circuit
    "Output lift by I_COMP" "105 C" comp_lift circuit
    "Turn-on of the rectified current" "" comp_breakpoint circuit
    "Core loop phase margin" "5 pF" core_phase_margin circuit
    "Core loop gain margin" "5 pF" core_gain_margin circuit
    "Model against the circuit" "-40 to 105 C" model_error model
    "Shipped model parameters against the circuit" "tt, -40 to 105 C, 5 codes" model_shipped model
    "Register bench failures" "" tar_failures logic
    "Register outputs unknown after reset" "" tar_unknown_outputs logic
    "Register slack, slow" "50 MHz, 5% derate" tar_slack_slow routed
    "Register slack, fast" "50 MHz, 5% derate" tar_slack_fast routed
}

# Least, typical and greatest of a row; typical is the tt corner without mismatch
proc number {value} {
    return [format %.4g $value]
}
set table "| Characteristic | Conditions | Min | Typ | Max | Unit | Source |\n|---|---|---|---|---|---|---|\n"
foreach {label conditions row source} $characteristics {
    if {![dict exists $figures $row]} {
        error "$values_path has no figure of row $row"
    }
    set values {}
    set typical ""
    set unit ""
    foreach entry [dict get $figures $row] {
        lassign $entry where value unit
        lappend values $value
        if {$typical eq "" && [regexp {^tt( |$)} $where] && ![string match "*sample*" $where]} {
            set typical $value
        }
    }
    set least [tcl::mathfunc::min {*}$values]
    set greatest [tcl::mathfunc::max {*}$values]
    append table "| $label | $conditions | [number $least] | [expr {$typical eq "" ? "" : [number $typical]}] | [number $greatest] | $unit | [dict get $sources $source] |\n"
}

# Replace the section between the markers
source [file join $root scripts markers.tcl]
markers::replace [file join $root doc datasheet.md] "<!-- characteristics: written by scripts/datasheet.tcl -->" \
    "<!-- end of characteristics -->" "From $run.\n\n$table"
puts "datasheet: characteristics from $values_path"
