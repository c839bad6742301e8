# ngspice runs for command benches

namespace eval ngspice {}

# Environment that signoff gives a command bench
proc ngspice::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set; run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

# Deck head: models and corner, then the cells
proc ngspice::head {title} {
    return [join [list $title ".include [ngspice::setting HEADER]" ".include [ngspice::setting NETLIST]"] \n]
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

# Control lines for a temperature sweep made of operating points
# A DC temperature sweep can stall for many minutes where a step flips a latch; a fresh operating point at each temperature does not.
proc ngspice::temperature_points {temps expressions} {
    set lines [list "rusage cputime"]
    set index 0
    foreach temp $temps {
        lappend lines "option temp=$temp" "op"
        set names {}
        set column 0
        foreach expression $expressions {
            lappend lines "let point_${index}_$column = $expression"
            lappend names point_${index}_$column
            incr column
        }
        lappend lines "print [join $names]" "rusage cputime"
        incr index
    }
    return [join $lines \n]
}

# Columns of such a sweep: one list of values for each expression
proc ngspice::temperature_columns {output temps expressions} {
    set columns {}
    for {set column 0} {$column < [llength $expressions]} {incr column} {
        set names {}
        for {set index 0} {$index < [llength $temps]} {incr index} {
            lappend names point_${index}_$column
        }
        lappend columns [measure::values $output $names]
    }
    return $columns
}

# Temperature sweep of operating points that retries the points whose operating point failed
# Each guess is a file of .nodeset lines, tried in order; a point that no guess brings to convergence fails the sweep.
# setup holds control lines run before the points, such as an alter of a source.
# Errors of a run are judged by its printed points alone; a point that ngspice settled by its transient fallback is taken as printed.
proc ngspice::temperature_sweep {name text temps expressions guesses {setup {}}} {
    set found [dict create]
    set remaining $temps
    set attempt 0
    foreach guess $guesses {
        if {[llength $remaining] == 0} {
            break
        }
        incr attempt
        set deck "$text\n.include $guess\n.control\n$setup\n[ngspice::temperature_points $remaining $expressions]\n.endc\n"
        if {[catch {ngspice::run ${name}_$attempt $deck {{.*}}} output]} {
            puts "$name: $output"
            set output ""
        }
        # CPU time of each point, and the help its operating points needed
        # The first call, before any analysis, may print nothing, so the last one for each point is taken
        set seconds {}
        foreach {match value} [regexp -all -inline {since last call \(seconds\) = (\S+)} $output] {
            lappend seconds $value
        }
        set seconds [lrange $seconds end-[expr {[llength $remaining] - 1}] end]
        set stepped [ngspice::stepping [file join [ngspice::setting DIR] ${name}_$attempt.err]]
        set index 0
        set missing {}
        foreach temp $remaining {
            set values {}
            for {set column 0} {$column < [llength $expressions]} {incr column} {
                if {[catch {measure::values $output point_${index}_$column} value]} {
                    set values {}
                    break
                }
                lappend values $value
            }
            set cpu [lindex $seconds $index]
            if {[llength $values] == 0} {
                lappend missing $temp
            } else {
                dict set found $temp $values
                puts [format "%s: %g C  %s  %s CPU-s" $name $temp [join $values "  "] [expr {$cpu eq "" ? "?" : $cpu}]]
            }
            incr index
        }
        if {$stepped ne ""} {
            puts "$name: [file tail $guess]: $stepped"
        }
        if {[llength $missing] > 0} {
            puts "$name: no operating point at [join $missing {, }] C with [file tail $guess]"
        }
        set remaining $missing
    }
    if {[llength $remaining] > 0} {
        error "$name: no operating point at [join $remaining {, }] C with any guess"
    }
    set columns {}
    for {set column 0} {$column < [llength $expressions]} {incr column} {
        set values {}
        foreach temp $temps {
            lappend values [lindex [dict get $found $temp] $column]
        }
        lappend columns $values
    }
    return $columns
}
