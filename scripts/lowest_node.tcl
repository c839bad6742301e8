#!/usr/bin/env tclsh
# Script for the lowest node voltage under an instance
# Usage: tclsh lowest_node.tcl LISTING PREFIX FIGURE SCRIPT
# LISTING is what ngspice's display wrote; SCRIPT is sourced by the deck and sets FIGURE.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

lassign $argv listing prefix figure script
if {[llength $argv] != 4} {
    puts stderr "usage: tclsh lowest_node.tcl LISTING PREFIX FIGURE SCRIPT"
    exit 2
}
file delete $script
if {[catch {
    set channel [open $listing]
    set text [read $channel]
    close $channel
    set lines [measure::lowest_script [measure::node_names $text $prefix] $figure]
} message]} {
    puts stderr "lowest_node: $message"
    exit 1
}
set channel [open $script w]
puts $channel $lines
close $channel
