# Measurements on simulated records

namespace eval measure {}

# Numbers from a list, refusing anything else
proc measure::numbers {what values} {
    if {[llength $values] == 0} {
        error "$what: no values"
    }
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$what: '$value' is not a number"
        }
    }
    return $values
}

# Box-method temperature coefficient in ppm/C
proc measure::box_tc_ppm {temps volts nominal} {
    measure::numbers temperatures $temps
    measure::numbers voltages $volts
    measure::numbers nominal [list $nominal]
    if {[llength $temps] != [llength $volts]} {
        error "box_tc_ppm: [llength $temps] temperatures against [llength $volts] voltages"
    }
    if {[llength $temps] < 3} {
        error "box_tc_ppm: at least three points are needed"
    }
    if {$nominal <= 0} {
        error "box_tc_ppm: nominal voltage $nominal is not positive"
    }
    set low [tcl::mathfunc::min {*}$temps]
    set high [tcl::mathfunc::max {*}$temps]
    if {$high <= $low} {
        error "box_tc_ppm: the temperatures span nothing"
    }
    set spread [expr {[tcl::mathfunc::max {*}$volts] - [tcl::mathfunc::min {*}$volts]}]
    return [expr {$spread / ($nominal * ($high - $low)) * 1e6}]
}

# First time after which a record stays within a relative band of its final value
proc measure::settle_time {times values final band {start 0}} {
    measure::numbers times $times
    measure::numbers values $values
    if {[llength $times] != [llength $values]} {
        error "settle_time: [llength $times] times against [llength $values] values"
    }
    set limit [expr {abs($final) * $band}]
    if {$limit <= 0} {
        error "settle_time: the band around $final is empty"
    }
    set previous {}
    foreach time $times {
        if {$previous ne {} && $time < $previous} {
            error "settle_time: times go backwards at $time"
        }
        set previous $time
    }
    set settled {}
    foreach time $times value $values {
        if {abs($value - $final) > $limit} {
            set settled {}
        } elseif {$settled eq {}} {
            set settled $time
        }
    }
    if {$settled eq {}} {
        error "settle_time: the record never settles within $band of $final"
    }
    return [expr {max(double($settled) - $start, 0.0)}]
}

# Named values printed by ngspice as "name = number"
proc measure::values {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][\w.()]*)\s*=\s*(\S+)} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set result {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "ngspice printed no value for $name"
        }
        set value [dict get $found $key]
        measure::numbers $name [list $value]
        lappend result $value
    }
    return $result
}

# Columns of an ngspice wrdata file: x y pairs, one line a point
proc measure::read_columns {path count} {
    if {![file exists $path]} {
        error "read_columns: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set columns [lrepeat $count {}]
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 * $count} {
            error "read_columns: '$line' has [llength $words] words, not [expr {2 * $count}]"
        }
        for {set index 0} {$index < $count} {incr index} {
            lset columns $index [list {*}[lindex $columns $index] [lindex $words [expr {2 * $index + 1}]]]
        }
        lappend abscissa [lindex $words 0]
    }
    if {![info exists abscissa]} {
        error "read_columns: $path is empty"
    }
    measure::numbers $path [concat $abscissa {*}$columns]
    return [list $abscissa {*}$columns]
}

# Successive-approximation code search, as a tester runs it
# measure_command takes a code and returns the output in volts; the output must rise with the code.
proc measure::search_code {measure_command target bits} {
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set output [{*}$measure_command $trial]
        measure::numbers "output at code $trial" [list $output]
        if {$output <= $target} {
            set code $trial
        }
    }

    # Pick the nearer of the code and the one above
    set best $code
    set below [{*}$measure_command $code]
    if {$code < (1 << $bits) - 1} {
        set above [{*}$measure_command [expr {$code + 1}]]
        if {abs($above - $target) < abs($below - $target)} {
            set best [expr {$code + 1}]
        }
    }
    return $best
}

# Turn-on point of a rectified current: the upper part of the record, fitted by a line, meets zero there
proc measure::breakpoint {temps currents fraction} {
    measure::numbers temperatures $temps
    measure::numbers currents $currents
    if {[llength $temps] != [llength $currents]} {
        error "breakpoint: [llength $temps] temperatures against [llength $currents] currents"
    }
    set peak [tcl::mathfunc::max {*}$currents]
    if {$peak <= 0} {
        error "breakpoint: the current never turns on"
    }
    set xs {}
    set ys {}
    foreach temp $temps current $currents {
        if {$current >= $fraction * $peak} {
            lappend xs $temp
            lappend ys $current
        }
    }
    if {[llength $xs] < 2} {
        error "breakpoint: fewer than two points above [expr {$fraction * 100}]% of the peak"
    }
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set covariance 0.0
    set variance 0.0
    foreach x $xs y $ys {
        set covariance [expr {$covariance + ($x - $mean_x) * ($y - $mean_y)}]
        set variance [expr {$variance + ($x - $mean_x) ** 2}]
    }
    if {$variance == 0 || $covariance <= 0} {
        error "breakpoint: the current does not rise with temperature"
    }
    set slope [expr {$covariance / $variance}]
    return [expr {$mean_x - $mean_y / $slope}]
}

# Node voltages under an instance, from ngspice's listing of its vectors (display)
# Only nodes of the netlist count: device-internal nodes carry a '#' and sit under the device's own prefix.
proc measure::node_names {listing prefix} {
    set all 0
    set names {}
    foreach line [split $listing \n] {
        if {[regexp {^\s+(\S+?)\s*:\s*(\w+),\s*real} $line -> name kind]} {
            incr all
            if {$kind eq "voltage" && [string match $prefix* $name] && [string first # $name] < 0} {
                lappend names $name
            }
        }
    }
    if {$all == 0} {
        error "node_names: the listing holds no vectors"
    }
    if {[llength $names] == 0} {
        error "node_names: no node under $prefix among $all vectors"
    }
    return [lsort $names]
}

# ngspice script that sets figure to the lowest voltage of any of the nodes over the whole record
proc measure::lowest_script {names figure} {
    if {[llength $names] == 0} {
        error "lowest_script: no nodes"
    }
    if {![regexp {^[a-z_][a-z0-9_]*$} $figure]} {
        error "lowest_script: '$figure' is not a figure name"
    }
    set first [lindex $names 0]
    set lines [list *ng_script .control "let $figure = vecmin(v($first))" "set lowest_node = $first"]
    foreach name [lrange $names 1 end] {
        lappend lines "if vecmin(v($name)) < $figure" "let $figure = vecmin(v($name))" "set lowest_node = $name" end
    }
    lappend lines "echo lowest of [llength $names] nodes: \$lowest_node" .endc
    return [join $lines \n]
}
