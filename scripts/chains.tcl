#!/usr/bin/env tclsh
# Extracted error_amp with its resistor chains merged

# Magic extracts the drawn RN and RP as chains of 16 short rppd segments. At ff, 105 C and 3.6 V the whole
# circuit then found no operating point (Newton, gmin and source stepping and the transient operating point
# all failed, with 'singular matrix' at the chains' inner nets), while the same netlist with each chain as one
# device converges. LVS merges such series segments too, so the segments of a chain become one rppd of their
# summed length, and each inner net's wiring capacitance goes to the chain end nearer to it.
source [file join [file dirname [file normalize [info script]]] netlist.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set cell error_amp
set target [file join $root build extracted_merged $cell.spice]

set lines [netlist::extracted $root $cell chains]

# Resistor segments and the nets that other devices use
set ports {}
set segments [dict create]
set neighbours [dict create]
set used [dict create]
set index 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[string tolower [lindex $words 0]] eq ".subckt"} {
        set ports [lrange $words 2 end]
    } elseif {[regexp -nocase {^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\s+l=(\S+)u\s+w=(\S+)u\s*$} $line -> name plus minus body length width]} {
        dict set segments $index [list $plus $minus $body $length $width]
        dict lappend neighbours $plus $index
        dict lappend neighbours $minus $index
    } elseif {[regexp {^[XxMm]} $line]} {
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word]} {
                break
            }
            dict set used $word 1
        }
    }
    incr index
}

# An inner net joins exactly two segments and nothing but capacitors
proc inner {net} {
    global neighbours used ports
    return [expr {[llength [dict get $neighbours $net]] == 2 && ![dict exists $used $net] && [lsearch -exact $ports $net] < 0}]
}

# Chains from end to end
set merged [dict create]
set moved [dict create]
set chains {}
foreach end [lsort [dict keys $neighbours]] {
    if {[inner $end]} {
        continue
    }
    foreach first [dict get $neighbours $end] {
        if {[dict exists $merged $first]} {
            continue
        }
        set nets [list $end]
        set members {}
        set segment $first
        while 1 {
            lassign [dict get $segments $segment] plus minus body length width
            lappend members $segment
            set next [expr {$plus eq [lindex $nets end] ? $minus : $plus}]
            lappend nets $next
            if {![inner $next]} {
                break
            }
            set segment [lsearch -inline -not -exact [dict get $neighbours $next] $segment]
        }
        foreach segment $members {
            dict set merged $segment 1
        }
        if {[llength $members] < 2} {
            continue
        }
        set total 0.0
        foreach segment $members {
            lassign [dict get $segments $segment] plus minus body length width
            if {$width ne [lindex [dict get $segments $first] 4] || $body ne [lindex [dict get $segments $first] 2]} {
                error "chains: segments of one chain differ in width or body"
            }
            set total [expr {$total + $length}]
        }
        # Inner nets to the nearer end
        set count [llength $nets]
        for {set position 1} {$position < $count - 1} {incr position} {
            dict set moved [lindex $nets $position] [lindex $nets [expr {2 * $position < $count - 1 ? 0 : "end"}]]
        }
        lappend chains [list [lindex $nets 0] [lindex $nets end] [lindex [dict get $segments $first] 2] \
            [format %.4f $total] [lindex [dict get $segments $first] 4] [llength $members]]
    }
}
if {[llength $chains] != 2} {
    error "chains: [llength $chains] resistor chains found in $cell, RN and RP expected"
}

# Netlist with each chain as one device
set result {}
set number 0
set dropped 0
set index 0
foreach line $lines {
    if {[dict exists $segments $index]} {
        if {[dict exists $merged $index] && $index == [lindex [lsort -integer [dict keys $segments]] 0]} {
            foreach chain $chains {
                lassign $chain plus minus body length width parts
                lappend result "XCHAIN$number $plus $minus $body rppd l=${length}u w=${width}u"
                puts "chains: $plus to $minus, $parts segments merged into l=${length}u w=${width}u"
                incr number
            }
        }
        if {[dict exists $merged $index]} {
            incr index
            continue
        }
    }
    if {[regexp {^([Cc]\S*)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> name a b rest]} {
        if {[dict exists $moved $a]} {
            set a [dict get $moved $a]
        }
        if {[dict exists $moved $b]} {
            set b [dict get $moved $b]
        }
        if {$a eq $b} {
            incr dropped
            incr index
            continue
        }
        set line "$name $a $b $rest"
    }
    lappend result $line
    incr index
}
file mkdir [file dirname $target]
set channel [open $target w]
puts $channel "* $cell extracted by Magic through signoff, with its resistor chains merged by scripts/chains.tcl"
puts $channel [join $result \n]
close $channel
puts "chains: wrote $target, $dropped capacitors between nets of one chain end dropped"
