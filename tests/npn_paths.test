# Tests of the wiring-resistance script on small layouts drawn here

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set work [makeDirectory npn_paths_layouts]
if {![info exists ::env(PYTHON_EXE)] || ![file executable $::env(PYTHON_EXE)]} {
    puts "npn_paths.test: PYTHON_EXE (a Python with the klayout module) must be set"
    exit 1
}

# Layout of boxes {layer datatype x1 y1 x2 y2} in um
proc gds {name boxes} {
    set path [file join $::work $name.gds]
    set lines [list "import klayout.db as db" "ly = db.Layout()" "ly.dbu = 0.001" "top = ly.create_cell('$name')"]
    foreach box $boxes {
        lassign $box layer datatype x1 y1 x2 y2
        lappend lines "top.shapes(ly.layer($layer, $datatype)).insert(db.DBox($x1, $y1, $x2, $y2))"
    }
    lappend lines "ly.write('$path')"
    set script [file join $::work $name.py]
    set f [open $script w]
    puts $f [join $lines \n]
    close $f
    exec $::env(PYTHON_EXE) $script
    return $path
}

# Metal4 lines of a given length from the qb pin, one 2 x 2 Via4 array up to Metal5 and the qa pin
proc line {name length {lines 1}} {
    set boxes {}
    for {set row 0} {$row < $lines} {incr row} {
        set y [expr {3 * $row}]
        lappend boxes [list 50 0 0 $y $length [expr {$y + 1}]] [list 50 2 0 $y 1 [expr {$y + 1}]]
        foreach dx {0.2 0.6} dy {0.2 0.6} {
            foreach ey {0.2 0.6} {
                lappend boxes [list 66 0 [expr {$length - 1 + $dx}] [expr {$y + $ey}] [expr {$length - 1 + $dx + 0.19}] [expr {$y + $ey + 0.19}]]
            }
        }
        lappend boxes [list 67 0 [expr {$length - 1}] $y [expr {$length + 1}] [expr {$y + 1}]] \
            [list 67 2 $length $y [expr {$length + 1}] [expr {$y + 1}]]
    }
    return [gds $name $boxes]
}

# Resistance from qb to qa, or the exit code and output
proc between {path} {
    if {[catch {exec $::env(PYTHON_EXE) [file join $::root scripts npn_paths.py] --between $path} output]} {
        return [list failed $output]
    }
    if {![regexp -line {^resistance_ohm = (\S+)$} $output -> value]} {
        return [list unparsed $output]
    }
    return $value
}

test line-length "100 um more of a 1 um Metal4 line adds 100 squares of 88 mohm" -body {
    set short [between [line short 50]]
    set long [between [line long 150]]
    expr {abs(($long - $short) / 8.8 - 1) < 0.02}
} -result 1

test line-parallel "two equal lines between the pins halve the resistance" -body {
    set one [between [line one 100]]
    set two [between [line two 100 2]]
    expr {abs($two / $one - 0.5) < 0.02}
} -result 1

test line-order "the longer line reads higher whichever is measured first" -body {
    set long [between [line order_long 120]]
    set short [between [line order_short 60]]
    expr {$long > $short && $short > 0}
} -result 1

test missing-pin "a layout without the qa pin fails" -body {
    lindex [between [gds nopin {{50 0 0 0 20 1} {50 2 0 0 1 1}}]] 0
} -result failed

test missing-file "a missing layout fails" -body {
    lindex [between [file join $work absent.gds]] 0
} -result failed

test garbled-file "a file that is no layout fails" -body {
    set path [file join $work garbled.gds]
    set f [open $path w]
    puts $f "not a layout"
    close $f
    lindex [between $path] 0
} -result failed

test open-line "a qb pin that metal does not join to qa fails" -body {
    lindex [between [gds open {{50 0 0 0 20 1} {50 2 0 0 1 1} {67 0 30 0 32 1} {67 2 31 0 32 1}}]] 0
} -result failed

cleanupTests
