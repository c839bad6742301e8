# Tests of the ngspice runner of the command benches

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts ngspice.tcl]
set ::env(SIGNOFF_DIR) [makeDirectory ngspice_runs]

test run-known "a divider prints its known value" -body {
    set output [ngspice::run divider "divider\nV1 a 0 3\nR1 a b 2k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc"]
    format %.6f [measure::values $output v(b)]
} -result 1.000000

test run-error "a deck with an unknown device fails" -body {
    ngspice::run broken "broken\nV1 a 0 3\nR1 a b nosuchmodel\n.control\nop\nprint v(b)\n.endc"
} -returnCodes error -match regexp -result {ngspice (reported|failed)}

test run-measure "a failed measure fails unless the deck expects it" -body {
    set deck "measure\nV1 a 0 pwl(0 0 1 1)\nR1 a 0 1k\n.control\ntran 0.01 1\nmeas tran late when v(a)=2\nprint v(a)\[0\]\n.endc"
    list [catch {ngspice::run measure $deck}] [catch {ngspice::run measure $deck {{^Error: measure +late } {meas tran late .* failed}}}]
} -result {1 0}

test temperature-known "a resistor with a 1000 ppm/K coefficient gives its known voltages" -body {
    set temps {105 -40 27}
    set deck "resistor\nI1 0 a 1m\nR1 a 0 1k tc1=1e-3\n.control\n[ngspice::temperature_points $temps {v(a) 2*v(a)}]\n.endc"
    set columns [ngspice::temperature_columns [ngspice::run resistor $deck] $temps {v(a) 2*v(a)}]
    set rounded {}
    foreach column $columns {
        set values {}
        foreach value $column {
            lappend values [format %.3f $value]
        }
        lappend rounded $values
    }
    set rounded
} -result {{1.078 0.933 1.000} {2.156 1.866 2.000}}

test temperature-missing "a sweep whose points were not all printed fails" -body {
    set deck "resistor\nI1 0 a 1m\nR1 a 0 1k\n.control\n[ngspice::temperature_points {27} {v(a)}]\n.endc"
    ngspice::temperature_columns [ngspice::run resistor $deck] {27 50} {v(a)}
} -returnCodes error -match glob -result "*no value for point_1_0"

test sweep-known "a sweep down from its hottest point gives the resistor's known voltages in the order asked" -body {
    set guess [makeFile ".param tguess=27\n.nodeset v(a)=1" sweep_guess.spice]
    set deck "resistor\nI1 0 a 1m\nR1 a 0 1k tc1=1e-3"
    set columns [ngspice::temperature_sweep known $deck {105 -40 30} {v(a)} $guess]
    set values {}
    foreach value [lindex $columns 0] {
        lappend values [format %.3f $value]
    }
    set values
} -result {1.078 0.933 1.003}

test sweep-never "a sweep that prints no value fails" -body {
    set only [makeFile "* no guess\n.param tguess=27" only_guess.spice]
    ngspice::temperature_sweep never "never\nV1 a 0 1\nR1 a 0 1k" {27} {v(nosuchnode)} $only
} -returnCodes error -match regexp -result {ngspice|no value}

test sweep-tguess "a guess that does not define tguess fails" -body {
    set bare [makeFile ".nodeset v(a)=1" bare_guess.spice]
    ngspice::temperature_sweep bare "bare\nI1 0 a 1m\nR1 a 0 1k" {27} {v(a)} $bare
} -returnCodes error -match glob -result "*ngspice reported*"

test sweep-grid "a temperature off the 1 C grid fails" -body {
    ngspice::temperature_points {27 30.5} {v(a)}
} -returnCodes error -match glob -result "*not a whole degree*"

test run-setting "a run outside signoff fails" -body {
    unset ::env(SIGNOFF_DIR)
    ngspice::run divider "divider\nV1 a 0 1\nR1 a 0 1k\n.op"
} -returnCodes error -match glob -result "*SIGNOFF_DIR is not set*"

cleanupTests
