#!/usr/bin/env tclsh
# Register bench: self-checking bench and reset test in Icarus

set root [pwd]

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    puts stderr "tar_sim: SIGNOFF_DIR is not set; run it through signoff, or set it to a work folder"
    exit 1
}
set folder $::env(SIGNOFF_DIR)
file mkdir $folder

# Sources, from the project's root
set design {model/arkgap.sv rtl/tar.sv}
foreach source [list {*}$design model/arkgap_params.svh benches/tar_tb.sv benches/tar_reset_tb.sv] {
    if {![file exists [file join $root $source]]} {
        puts stderr "tar_sim: $source is missing"
        exit 1
    }
}

# Run a program, echo and log its lines; figure lines are kept, not echoed
proc run_program {label log command} {
    puts "$label: [join $command]"
    if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
        puts stderr "tar_sim: $label can't start: $channel"
        exit 1
    }
    set out [open $log w]
    set figures {}
    while {[gets $channel line] >= 0} {
        puts $out $line
        if {[regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            lappend figures $name $value
            puts "$label counted $value $name"
        } else {
            puts "$label: $line"
        }
    }
    close $out
    if {[catch {close $channel} message]} {
        puts stderr "tar_sim: $label failed ($message); see $log"
        exit 1
    }
    return $figures
}

# Each expected figure once, a count
proc counts {label figures names} {
    set found [dict create]
    foreach {name value} $figures {
        if {$name ni $names} {
            puts stderr "tar_sim: $label printed an unexpected figure line '$name = $value'"
            exit 1
        }
        if {[dict exists $found $name]} {
            puts stderr "tar_sim: $label printed $name twice"
            exit 1
        }
        if {![string is digit -strict $value]} {
            puts stderr "tar_sim: $label printed '$name = $value', not a count"
            exit 1
        }
        dict set found $name [scan $value %d]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            puts stderr "tar_sim: $label printed no '$name = N' line; it did not finish"
            exit 1
        }
    }
    return $found
}

# Compile and run both benches
set results [dict create]
foreach {bench names} {tar_tb {failures} tar_reset_tb {failures unknown_outputs}} {
    set program [file join $folder $bench.vvp]
    run_program $bench [file join $folder $bench.compile.log] \
        [list iverilog -g2012 -I model -o $program benches/$bench.sv {*}$design]
    set figures [run_program $bench [file join $folder $bench.log] [list vvp -n $program]]
    dict set results $bench [counts $bench $figures $names]
}

# Figures
set failures [expr {[dict get $results tar_tb failures] + [dict get $results tar_reset_tb failures]}]
set unknown_outputs [dict get $results tar_reset_tb unknown_outputs]
puts "failures = $failures"
puts "unknown_outputs = $unknown_outputs"
