# Tests of the lowest start-up node measure

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]
set script [file join [file dirname [file normalize [info script]]] .. scripts lowest_node.tcl]
set folder [makeDirectory lowest_node_runs]

# Two nodes under x1 swing below ground by different amounts, one node under x2 lower still
proc deck {first second} {
    return "lowest node
.subckt pair a b
V1 n1 b pwl(0 0 1u $first 2u 0)
V2 n2 b pwl(0 0 1u $second 2u 0)
R1 n1 a 1k
R2 n2 a 1k
.ends
V0 in 0 1
x1 in 0 pair
x2 in 0 pair2
.subckt pair2 a b
V3 n1 b -9
R3 n1 a 1k
.ends
.tran 10n 2u
.control
run
display > nodes.txt
shell tclsh $::script nodes.txt x1. node_min_v nodes.ctl
source nodes.ctl
print node_min_v
.endc
.end"
}

proc lowest {first second} {
    set here [pwd]
    cd $::folder
    set channel [open lowest.sp w]
    puts $channel [deck $first $second]
    close $channel
    catch {exec ngspice -b lowest.sp 2>@1} output
    cd $here
    return [format %.3f [lindex [measure::values $output node_min_v] 0]]
}

test lowest-known "the lowest of two nodes is found in either order, and other instances are left out" -body {
    list [lowest -2 -4] [lowest -4 -2]
} -result {-4.000 -4.000}

test names-listing "only node voltages of the instance count" -body {
    measure::node_names "  Here are the vectors:\n    time : time, real, 5 long\n    x1.n1 : voltage, real, 5 long\n    x1.v1#branch : current, real, 5 long\n    n.x1.m1.nsg#DI: voltage, real, 5 long\n    x10.n1 : voltage, real, 5 long\n    x1.a.1: voltage, real, 5 long" x1.
} -result {x1.a.1 x1.n1}

test names-none "an instance with no nodes fails" -body {
    measure::node_names "    time : time, real, 5 long\n    x2.n1 : voltage, real, 5 long" x1.
} -returnCodes error -match glob -result "*no node under x1.*"

test names-garbled "a listing that holds no vectors fails" -body {
    measure::node_names "Error: no such command" x1.
} -returnCodes error -match glob -result "*holds no vectors"

test script-missing "a missing listing leaves no script behind" -body {
    set old [file join $folder stale.ctl]
    set channel [open $old w]
    puts $channel "stale"
    close $channel
    list [catch {exec tclsh $script [file join $folder nolisting.txt] x1. node_min_v $old}] [file exists $old]
} -result {1 0}

cleanupTests
