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

# Control lines for a temperature sweep: DC sweeps out from 27 C, in 1 C steps down and 0.5 C steps up
# Each point starts from the one before, so only the 27 C point starts from the guess. The curvature
# chain turns on within about 2 K, which a 5 C step, and at ff on the extracted core a 1 C step, did not
# cross by Newton alone; there gmin stepping then found the unstable balance of the start-up's detector.
proc ngspice::temperature_points {temps expressions} {
    set lines [list "rusage cputime"]
    set index 0
    foreach {direction chosen} [ngspice::temperature_halves $temps] {
        if {[llength $chosen] == 0} {
            continue
        }
        set end [lindex [lsort -integer $chosen] [expr {$direction > 0 ? "end" : 0}]]
        # A sweep of one point prints nothing
        if {$end == 27} {
            set end 26
        }
        set step [expr {$direction > 0 ? 0.5 : 1}]
        lappend lines "dc temp 27 [expr {$end + 0.01 * $direction}] [expr {$step * $direction}]"
        set names {}
        foreach temp $chosen {
            set column 0
            foreach expression $expressions {
                lappend lines "let point_${index}_$column = ($expression)\[[expr {int(round(abs($temp - 27) / $step))}]\]"
                lappend names point_${index}_$column
                incr column
            }
            incr index
        }
        lappend lines "print [join $names]" "rusage cputime"
    }
    return [join $lines \n]
}

# Requested temperatures in sweep order: 27 C and below, then above
proc ngspice::temperature_halves {temps} {
    set down {}
    set up {}
    foreach temp $temps {
        if {![string is integer -strict $temp] || $temp < -55 || $temp > 150} {
            error "temperature $temp is not a whole degree from -55 to 150 C"
        }
        if {$temp <= 27} {
            lappend down $temp
        } else {
            lappend up $temp
        }
    }
    return [list -1 $down 1 $up]
}

# Columns of such a sweep: one list of values for each expression, in the order of temps
proc ngspice::temperature_columns {output temps expressions} {
    set order {}
    foreach {direction chosen} [ngspice::temperature_halves $temps] {
        lappend order {*}$chosen
    }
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

# Temperature sweep of the whole circuit, from the guess at 27 C
# guess is a file of .nodeset lines. setup holds control lines run before the sweep, such as an alter of a source.
# Each point and its share of the sweep's CPU time are printed; operating points that needed gmin or source
# stepping or the transient fallback are reported, and a point that was not printed fails the sweep.
# Newton's tolerance is tightened: at the default reltol of 1e-3 a DC sweep's diode voltages kept up to
# 0.2 mV of the previous point's solution, which moved the TC after trim by about 5%, at no saving of time.
proc ngspice::temperature_sweep {name text temps expressions guess {setup {}}} {
    set deck "$text\n.option reltol=1e-5\n.include $guess\n.control\n$setup\n[ngspice::temperature_points $temps $expressions]\n.endc\n"
    set output [ngspice::run $name $deck]

    # CPU time of each half, shared among its points
    # The first call, before any analysis, may print nothing, so the last one of each half is taken
    set seconds {}
    foreach {match value} [regexp -all -inline {since last call \(seconds\) = (\S+)} $output] {
        lappend seconds $value
    }
    set halves 0
    foreach {direction chosen} [ngspice::temperature_halves $temps] {
        incr halves [expr {[llength $chosen] > 0}]
    }
    set seconds [lrange $seconds end-[expr {$halves - 1}] end]
    set shares {}
    set half 0
    foreach {direction chosen} [ngspice::temperature_halves $temps] {
        if {[llength $chosen] == 0} {
            continue
        }
        set cpu [lindex $seconds $half]
        foreach temp $chosen {
            dict set shares $temp [expr {$cpu eq "" ? "?" : [format %.2f [expr {$cpu / [llength $chosen]}]]}]
        }
        incr half
    }
    set columns [ngspice::temperature_columns $output $temps $expressions]
    set index 0
    foreach temp $temps {
        set values {}
        foreach column $columns {
            lappend values [lindex $column $index]
        }
        puts [format "%s: %g C  %s  %s CPU-s" $name $temp [join $values "  "] [dict get $shares $temp]]
        incr index
    }
    set stepped [ngspice::stepping [file join [ngspice::setting DIR] $name.err]]
    if {$stepped ne ""} {
        puts "$name: not by Newton alone: $stepped"
    }
    return $columns
}
