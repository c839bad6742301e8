#!/usr/bin/env tclsh
# Operating-point guess: every node of the reference at the three corners, logic nodes by trim code
# It starts from the guess it last wrote, or from the short guess of a few nodes (benches/guess.spice) where there is none;
# this run may need gmin stepping, the benches may not.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] kit.tcl]
set folder [kit::folder guess]
foreach path [glob -nocomplain -directory $folder *.txt *.rc] {
    file delete $path
}

# Codes that give every value of bits 6 to 4 and of bits 3 to 0 twice, each time beside a different value
# of the other field; so bits 6 to 3 and bits 2 to 0 take every value at least twice too
set codes {}
foreach shift {0 3} {
    for {set fine 0} {$fine < 16} {incr fine} {
        lappend codes [expr {$fine + 16 * (($fine + $shift) % 8)}]
    }
}

# Deck of the reference with every node printed at some codes
# The last written guess is the start where it exists: each point then needs Newton alone or little more.
proc deck {corner temp codes name} {
    global folder
    set start [file join $kit::root benches guess_full.spice]
    set previous [file exists $start]
    if {!$previous} {
        set start [file join $kit::root benches guess.spice]
    }
    set lines [list "arkgap operating points for the guess" {*}[kit::header $corner] ".temp $temp"]
    lappend lines ".include $kit::root/benches/design.spice" ".include $kit::root/benches/fixture.spice" \
        "xdut vdda vddd 0 vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap" \
        ".include $start" "Vsupply supply 0 {vdd}" "Vlogic logic_source 0 {vddd}" \
        "Vtest test_source 0 0" ".control"
    foreach code $codes {
        if {$previous} {
            lappend lines "alterparam tguess = $temp" "alterparam code = $code" "reset"
        } else {
            lappend lines "alter @vcode\[dc\] = $code"
        }
        lappend lines "op" "print all > [file join $folder ${name}_$code.txt]"
    }
    lappend lines ".endc"
    return $lines
}

# Whether a node is a net of the project's cells, not one inside a kit device
# Nodes inside a device (a MIM's or a resistor's inner node) do not exist in the extracted netlists, nor do the
# inner nets of core_res, whose extraction with wire resistance names them anew; the resistor chain needs no guess.
proc net {node} {
    return [regexp {^(vref|xdut\.xtop\.((xls\d|xlst|xstart|xptat|xiref|xsub|xsquare|xmux)\.|xcore\.((xnpn|xladder|xamp)\.)?)?[A-Za-z_]\w*)$} $node]
}

# Nodes inside the reference from one printed file
proc nodes {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set nodes [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(xdut\.xtop\.[\w.]+|vref)\s+=\s+(\S+)} $line -> node value] && [net $node]} {
            dict set nodes $node $value
        }
    }
    if {[dict size $nodes] < 100} {
        error "guess: only [dict size $nodes] nodes were read from $path"
    }
    return $nodes
}

# Runs: each corner at 27 C and at both ends of the range at the reset code, and typical at the cover codes
# Sweeps over the range start from the guess at 105 C, where the curvature chain is on at every corner.
set points {tt 27 tt -40 tt 105 slow_cold 27 slow_cold -40 slow_cold 105 fast_hot 27 fast_hot -40 fast_hot 105}
puts "guess: operating points at [expr {[llength $points] / 2}] corners and temperatures and [llength $codes] codes"
set jobs {}
foreach {corner temp} $points {
    lappend jobs $corner $temp [list 64] ${corner}_$temp
}
lappend jobs tt 27 [lrange $codes 0 15] cover_a tt 27 [lrange $codes 16 end] cover_b
# Runs at once: the first argument, else all
set limit [expr {[llength $argv] > 0 ? [lindex $argv 0] : [llength $jobs] / 4}]
set started {}
foreach {corner temp list name} $jobs {
    while {[llength $started] - [llength [glob -nocomplain -directory $folder *.rc]] >= $limit} {
        after 500
    }
    lappend started $name
    set channel [open [file join $folder $name.sp] w]
    puts $channel [join [deck $corner $temp $list $name] \n]
    puts $channel ".end"
    close $channel
    set ::env(SPICE_USERINIT_DIR) $folder
    set ::env(PDK) ihp-sg13g2
    file delete [file join $folder $name.rc]
    exec sh -c "cd $folder && ngspice -b $name.sp > $name.log 2> $name.err; echo \$? > $name.rc" &
}
foreach {corner temp list name} $jobs {
    while {![file exists [file join $folder $name.rc]]} {
        after 1000
    }
}
foreach {corner temp list name} $jobs {
    foreach code $list {
        if {![file exists [file join $folder ${name}_$code.txt]] || [file size [file join $folder ${name}_$code.txt]] == 0} {
            error "guess: no operating point for $name at code $code; see [file join $folder $name.log]"
        }
    }
    puts "guess: $name done"
}

# Values at the reset code
set supply {tt 3.3 slow_cold 2.5 fast_hot 3.6}
foreach {corner temp} $points {
    set at($corner,$temp) [nodes [file join $folder ${corner}_${temp}_64.txt]]
}

# Logic nodes: those that swing across the codes, each a function of one field
set cover {}
foreach code $codes {
    set name [expr {[lsearch -exact [lrange $codes 0 15] $code] >= 0 ? "cover_a" : "cover_b"}]
    dict set cover $code [nodes [file join $folder ${name}_$code.txt]]
}
set logic [dict create]
foreach node [dict keys $at(tt,27)] {
    set values {}
    foreach code $codes {
        lappend values [dict get $cover $code $node]
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high - $low < 0.6} {
        continue
    }
    set rail [expr {$high > 2.0 ? "vdd" : "vddd"}]
    set threshold [expr {($high + $low) / 2}]
    set found ""
    foreach {field divisor modulus} {low3 1 8 high3 16 8 high4 8 16 low4 1 16} {
        set mask 0
        set consistent 1
        set seen [dict create]
        foreach code $codes value $values {
            set index [expr {($code / $divisor) % $modulus}]
            set bit [expr {$value > $threshold}]
            if {[dict exists $seen $index] && [dict get $seen $index] != $bit} {
                set consistent 0
                break
            }
            dict set seen $index $bit
            set mask [expr {$mask | ($bit << $index)}]
        }
        if {$consistent} {
            set found [list $field $divisor $modulus $mask]
            break
        }
    }
    if {$found eq ""} {
        error "guess: logic node $node follows neither field of the code"
    }
    dict set logic $node [list $rail {*}$found]
}
puts "guess: [dict size $logic] logic nodes, [expr {[dict size $at(tt,27)] - [dict size $logic]}] analog nodes"

# Nodeset lines
# signoff gives a plain deck no corner name, so the logic supply of each corner (1.08, 1.2 and 1.32 V) picks its values.
# Nor does a deck see its temperature in a parameter: one that solves away from 27 C sets tguess from $temp.
proc line {node rail values} {
    set parts {}
    foreach {at27 cold hot} $values {
        lappend parts [format "%.4f + (tguess < 27 ? %.4e : %.4e)*(tguess-27)" $at27 \
            [expr {($cold - $at27) / -67.0}] [expr {($hot - $at27) / 78.0}]]
    }
    lassign $parts tt slow fast
    return "(vddd < 1.14 ? $slow : (vddd > 1.26 ? $fast : $tt))"
}
set output [list "* Starting guess for the operating point of the reference placed as xdut" \
    "* Generated by scripts/guess.tcl from operating points at the three corners, at 27 C and at both ends" \
    "* of the range, and at [llength $codes] codes; do not edit." \
    "* The circuit has a zero-current state, latches and several loops, so operating points start near the right one." \
    "* Analog nodes take their corner's two lines in temperature, picked by the logic supply, and a straight line in the" \
    "* code; nodes near the supply are written from vdd. A deck that solves away from 27 C starts its control lines with" \
    "* 'alterparam tguess = \$temp' and 'reset'." \
    "* Logic nodes follow the parameter code through a mask over one field of its bits (6 to 4, 6 to 3, 3 to 0 or 2 to 0)," \
    "* so a bench that changes the code by alterparam and reset starts from the right latch states." \
    "* copynodesets starts the inner nodes of each npn at the guess of its terminals; without it a guess on the npn" \
    "* nodes, even at the solution, left Newton short at ff from 75 C up (doc/failures.md)." \
    ".option copynodesets" \
    ".param tguess=27"]
# Analog data of a node: its value at each point and its slope in the code
proc analog {node} {
    global codes cover points at
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    foreach code $codes {
        set y [dict get $cover $code $node]
        set sum_x [expr {$sum_x + $code}]
        set sum_y [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $code * $code}]
        set sum_xy [expr {$sum_xy + $code * $y}]
    }
    set count [llength $codes]
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / ($count * $sum_xx - $sum_x * $sum_x)}]
    set values {}
    foreach {corner temp} $points {
        if {![dict exists $at($corner,$temp) $node]} {
            error "guess: node $node is missing at $corner, $temp C"
        }
        lappend values [dict get $at($corner,$temp) $node]
    }
    return [list $values $slope]
}

# Nodeset line of an analog node from its data
# Trim moves analog nodes nearly in proportion to the code: a straight line through the typical points.
proc nodeset {node values slope} {
    global points supply
    set trim ""
    if {abs($slope) * 64 > 0.002} {
        set trim [format " %s %.4e*(code-64)" [expr {$slope < 0 ? "-" : "+"}] [expr {abs($slope)}]]
    }
    if {[lindex $values 0] > 1.7} {
        set from {}
        foreach {corner temp} $points value $values {
            lappend from [expr {[dict get $supply $corner] - $value}]
        }
        return [format ".nodeset v(%s)='vdd-(%s)%s'" $node [line $node vdd $from] $trim]
    }
    return [format ".nodeset v(%s)='%s%s'" $node [line $node 0 $values] $trim]
}

foreach node [lsort [dict keys $at(tt,27)]] {
    if {[dict exists $logic $node]} {
        lassign [dict get $logic $node] rail field divisor modulus mask
        set index "floor(code/$divisor) - $modulus*floor(code/[expr {$divisor * $modulus}])"
        lappend output [format ".nodeset v(%s)='%s*(floor(%d/pow(2,%s)) - 2*floor(%d/pow(2,%s+1)))'" \
            $node $rail $mask $index $mask $index]
        continue
    }
    lappend output [nodeset $node {*}[analog $node]]
}

set channel [open [file join $kit::root benches guess_full.spice] w]
puts $channel [join $output \n]
close $channel
puts "guess: wrote benches/guess_full.spice"

# The same guess for a bench that places arkgap_split as xdut, such as the core's loop gain
set channel [open [file join $kit::root benches guess_split.spice] w]
puts $channel [string map {"v(xdut.xtop." "v(xdut." "placed as xdut" "placed as xdut without its wrapper"} [join $output \n]]
close $channel
puts "guess: wrote benches/guess_split.spice"
