# Tests of the netlist reading for the wiring budgets

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts netlist.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]
set small [netlist::read [file join $cases extracted_small.spice]]

# Capacitance
test cap-known "a net's pieces add up to ground: 10 fF and 2.5 fF" -body {
    format %.4g [expr {[netlist::capacitance $small a vss] * 1e15}]
} -result 12.5

test cap-order "either order of the nodes on a line counts" -body {
    expr {[netlist::capacitance $small vss a] == [netlist::capacitance $small a vss]}
} -result 1

test cap-any "every other net: ground and b, not the piece of its own net" -body {
    format %.4g [expr {[netlist::capacitance $small a *] * 1e15}]
} -result 13.5

test cap-unequal "unequal nets give their own totals in both orders" -body {
    list [format %.4g [expr {[netlist::capacitance $small b *] * 1e15}]] \
        [format %.4g [expr {[netlist::capacitance $small a *] * 1e15}]]
} -result {5 13.5}

test cap-suffix "scale suffixes: 0.004p is 4 fF" -body {
    format %.4g [expr {[netlist::capacitance $small b vss] * 1e15}]
} -result 4

test cap-none "a pair with no capacitor fails" -body {
    netlist::capacitance $small b nothing
} -returnCodes error -match glob -result "*no capacitance*"

test cap-garbled "a garbled value fails" -body {
    netlist::capacitance [netlist::read [file join $cases extracted_garbled.spice]] a vss
} -returnCodes error -match glob -result "*no number*"

# Reading
test read-missing "a missing netlist fails" -body {
    netlist::read [file join $cases no_such.spice]
} -returnCodes error -match glob -result "*missing*"

test read-nosubckt "a netlist with no subcircuit fails" -body {
    netlist::read [file join $cases extracted_nosubckt.spice]
} -returnCodes error -match glob -result "*no .subckt*"

test rename-once "renaming finds exactly one definition" -body {
    set text [netlist::rename_subckt $small cell other]
    list [regexp {\.subckt other a b vss} $text] [regexp {\.subckt cell } $text]
} -result {1 0}

test rename-missing "renaming a subcircuit that is not there fails" -body {
    netlist::rename_subckt $small absent other
} -returnCodes error -match glob -result "*0 definitions*"

test device-words "a device line is found by name" -body {
    lrange [netlist::device $small x0] 4 5
} -result {l=8.24u w=1u}

# Open items
test pending-keys "keys of the open items, comments and indented lines left out" -body {
    netlist::pending [file join $cases pending_small.txt]
} -result {arkgap:spec:row_one budget_ab_cap_ff}

test pending-missing "a missing list fails" -body {
    netlist::pending [file join $cases no_such.txt]
} -returnCodes error -match glob -result "*missing*"

cleanupTests
