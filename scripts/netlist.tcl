# SPICE netlist reading

namespace eval netlist {}

# Whole text of a file that must exist
proc netlist::text {path} {
    if {![file exists $path]} {
        error "netlist: $path is missing"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# Lines of a drawn cell's netlist as signoff extracts it
proc netlist::extracted {root cell tag} {
    puts "$tag: extracting $cell"
    if {[catch {exec signoff extract [file join $root signoff $cell.toml] $cell 2>@1} output]} {
        puts $output
        error "$tag: extraction of $cell failed"
    }
    return [split [netlist::text [file join $root build extracted $cell.spice]] \n]
}

# Lines of a netlist with continuations joined and comments dropped
proc netlist::read {path} {
    set text [netlist::text $path]
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "netlist: $path starts with a continuation"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    if {![regexp -line {^\.subckt\s} [join $lines \n]]} {
        error "netlist: $path holds no .subckt"
    }
    return [join $lines \n]
}

# Same text with one subcircuit renamed
proc netlist::rename_subckt {text from to} {
    set count [regsub -all -line -nocase "^(\\.subckt)\\s+$from\\s" $text "\\1 $to " text]
    if {$count != 1} {
        error "netlist: $count definitions of $from"
    }
    return $text
}

# Words of one device line, by instance name
proc netlist::device {text name} {
    foreach line [split $text \n] {
        if {[string equal -nocase [lindex $line 0] $name]} {
            return $line
        }
    }
    error "netlist: no device $name"
}

# Number with an optional SPICE scale suffix
proc netlist::number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $word -> value suffix]} {
        error "netlist: '$word' is no number"
    }
    if {![string is double -strict $value]} {
        error "netlist: '$word' is no number"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scales [string tolower $suffix]]}]
}

# A net's pieces: the net itself and, after resistance extraction, NET__*
proc netlist::piece_of {node net} {
    set node [string tolower $node]
    set net [string tolower $net]
    return [expr {$node eq $net || [string match "${net}__*" $node]}]
}

# Capacitance between two nets; other as * takes every other net
proc netlist::capacitance {text net other} {
    set total 0.0
    set found 0
    foreach line [split $text \n] {
        if {![string match -nocase c* [lindex $line 0]]} {
            continue
        }
        if {[llength $line] < 4} {
            error "netlist: capacitor line '$line' is short"
        }
        lassign $line name first second value
        foreach {here there} [list $first $second $second $first] {
            if {![netlist::piece_of $here $net] || [netlist::piece_of $there $net]} {
                continue
            }
            if {$other eq "*" || [netlist::piece_of $there $other]} {
                set total [expr {$total + [netlist::number $value]}]
                set found 1
            }
            break
        }
    }
    if {!$found} {
        error "netlist: no capacitance from $net to $other"
    }
    return $total
}

# Keys of the open-items list
proc netlist::pending {path} {
    set text [netlist::text $path]
    set keys {}
    foreach line [split $text \n] {
        if {[regexp {^([^#\s]\S*)\s} "$line " -> key]} {
            lappend keys $key
        }
    }
    return $keys
}
