#!/usr/bin/env tclsh
# Extracted npn_array with selft=0 on every npn13G2

# Magic's extraction carries only the size of each npn13G2, so the kit's default selft=1 returns.
# Its self-heating network stalls the start-up at zero current and cold, as in the schematic.
source [file join [file dirname [file normalize [info script]]] netlist.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set cell npn_array
set target [file join $root build extracted_selft0 $cell.spice]

set lines [netlist::extracted $root $cell selft0]

# Each npn13G2 instance gets selft=0; shorted dummies are left out
# A dummy with every terminal on one net carries no current and no charge, and the kit's VBIC model
# stops Newton's first operating point on an npn13G2 that is off.
set count 0
set dropped 0
set result {}
foreach line $lines {
    if {[regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13g2(\s|$)} $line -> c b e s]
            && $c eq $b && $b eq $e && $e eq $s} {
        incr dropped
        continue
    }
    if {[regexp -nocase {^x\S*\s.*\snpn13g2(\s|$)} $line]} {
        if {[regexp -nocase {\sselft\s*=} $line]} {
            error "selft0: an instance already sets selft: $line"
        }
        append line " selft=0"
        incr count
    }
    lappend result $line
}
if {$count != 36 || $dropped != 28} {
    error "selft0: $count npn13G2 instances and $dropped shorted dummies found, 36 and 28 expected"
}
file mkdir [file dirname $target]
set channel [open $target w]
puts $channel "* $cell extracted by Magic through signoff, with selft=0 added and shorted dummies left out by scripts/selft0.tcl"
puts $channel [join $result \n]
close $channel
puts "selft0: wrote $target with $count instances at selft=0, $dropped shorted dummies left out"
