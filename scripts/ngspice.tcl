# ngspice runs for command benches

namespace eval ngspice {}

# Environment that signoff gives a command bench
proc ngspice::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set; run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

# Deck head: models and corner, then the cells (signoff's, or a copy given in netlist)
proc ngspice::head {title {netlist ""}} {
    if {$netlist eq ""} {
        set netlist [ngspice::setting NETLIST]
    }
    return [join [list $title ".include [ngspice::setting HEADER]" ".include $netlist"] \n]
}

# Run one deck in the bench folder and return what it printed
# Lines matching a pattern in allowed are errors that the deck expects, such as a measure that may find nothing.
proc ngspice::run {name text {allowed {}}} {
    set folder [ngspice::setting DIR]
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $text
    puts $channel ".end"
    close $channel
    puts "ngspice: $name"

    # Standard error apart: ngspice's notes on it can land inside a printed value
    set messages [file join $folder $name.err]
    set failed [catch {exec ngspice -b $path 2> $messages} output]
    set channel [open $messages]
    set notes [read $channel]
    close $channel
    set channel [open [file join $folder $name.log] w]
    puts $channel $output
    puts $channel $notes
    close $channel
    if {$failed} {
        error "ngspice failed on $name; see $name.log"
    }
    set judged {}
    foreach line [split "$output\n$notes" \n] {
        set expected 0
        foreach pattern $allowed {
            if {[regexp $pattern $line]} {
                set expected 1
            }
        }
        if {!$expected} {
            lappend judged $line
        }
    }
    foreach pattern {{^Error} {simulation\(s\) aborted} {doAnalyses:} {[Tt]imestep too small}} {
        if {[regexp -line $pattern [join $judged \n]]} {
            error "ngspice reported '$pattern' on $name; see $name.log"
        }
    }
    return $output
}

# Operating points of a run that Newton alone did not bring to convergence, from ngspice's notes
proc ngspice::stepping {path} {
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path]
    set notes [read $channel]
    close $channel
    set words {}
    foreach {pattern what} {
        {Dynamic gmin stepping completed} "gmin stepping"
        {True gmin stepping completed} "true gmin stepping"
        {[Ss]ource stepping completed} "source stepping"
        {Transient op finished} "the transient operating point"
    } {
        set count [llength [regexp -all -inline $pattern $notes]]
        if {$count > 0} {
            lappend words "$count by $what"
        }
    }
    if {[llength $words] == 0} {
        return ""
    }
    return "operating points reached [join $words {, }]"
}

# Control lines for a temperature sweep: one DC sweep down from the hottest point, in 1 C steps
# Each point starts from the one before, so only the first starts from the guess, which the sweep sets to that
# temperature. Going down, the curvature chain's rectifier turns off between points rather than on: Newton
# reaches its diode node from above only, since the kit's MOS model has no step limiting (doc/failures.md,
# Planted comp_sub fault without an operating point).
proc ngspice::temperature_points {temps expressions} {
    set order [ngspice::temperature_order $temps]
    set top [lindex $order 0]
    set bottom [lindex $order end]
    # A sweep of one point prints nothing
    if {$bottom == $top} {
        set bottom [expr {$top - 1}]
    }
    set lines [list "rusage cputime" "dc temp $top [expr {$bottom - 0.01}] -1"]
    set names {}
    set index 0
    foreach temp $order {
        set column 0
        foreach expression $expressions {
            lappend lines "let point_${index}_$column = ($expression)\[[expr {$top - $temp}]\]"
            lappend names point_${index}_$column
            incr column
        }
        incr index
    }
    lappend lines "print [join $names]" "rusage cputime"
    return [join $lines \n]
}

# Requested temperatures in sweep order, hottest first
proc ngspice::temperature_order {temps} {
    foreach temp $temps {
        if {![string is integer -strict $temp] || $temp < -55 || $temp > 150} {
            error "temperature $temp is not a whole degree from -55 to 150 C"
        }
    }
    return [lsort -integer -decreasing -unique $temps]
}

# Columns of such a sweep: one list of values for each expression, in the order of temps
proc ngspice::temperature_columns {output temps expressions} {
    set order [ngspice::temperature_order $temps]
    set columns {}
    for {set column 0} {$column < [llength $expressions]} {incr column} {
        set values {}
        foreach temp $temps {
            set index [lsearch -exact $order $temp]
            lappend values [lindex [measure::values $output point_${index}_$column] 0]
        }
        lappend columns $values
    }
    return $columns
}

# Temperature sweep of the whole circuit, from the guess at its hottest point
# guess is a file of .nodeset lines that defines the parameter tguess. setup holds control lines run before the
# sweep, such as an alter of a source.
# Each point and its share of the sweep's CPU time are printed; operating points that needed gmin or source
# stepping or the transient fallback are reported, and a point that was not printed fails the sweep.
# Newton's tolerance is tightened: at the default reltol of 1e-3 a DC sweep's diode voltages kept up to
# 0.2 mV of the previous point's solution, which moved the TC after trim by about 5%, at no saving of time.
proc ngspice::temperature_sweep {name text temps expressions guess {setup {}}} {
    set top [lindex [ngspice::temperature_order $temps] 0]
    set deck "$text\n.option reltol=1e-5\n.include $guess\n.control\nalterparam tguess = $top\nreset\n$setup\n[ngspice::temperature_points $temps $expressions]\n.endc\n"
    set output [ngspice::run $name $deck]

    # CPU time of the sweep, shared among its points
    # The first call, before any analysis, may print nothing, so the last one is taken
    set seconds {}
    foreach {match value} [regexp -all -inline {since last call \(seconds\) = (\S+)} $output] {
        lappend seconds $value
    }
    set cpu [lindex $seconds end]
    set order [ngspice::temperature_order $temps]
    set share [expr {$cpu eq "" ? "?" : [format %.2f [expr {$cpu / [llength $order]}]]}]
    set columns [ngspice::temperature_columns $output $temps $expressions]
    set index 0
    foreach temp $temps {
        set values {}
        foreach column $columns {
            lappend values [lindex $column $index]
        }
        puts [format "%s: %g C  %s  %s CPU-s" $name $temp [join $values "  "] $share]
        incr index
    }
    set stepped [ngspice::stepping [file join [ngspice::setting DIR] $name.err]]
    if {$stepped ne ""} {
        puts "$name: not by Newton alone: $stepped"
    }
    return $columns
}
