#!/usr/bin/env tclsh
# Results table of the README from a sign-off run's specification table

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/results.tcl TABLE.md RUN-NAME"
    exit 2
}
lassign $argv table run
set root [file dirname [file dirname [file normalize [info script]]]]

# Table as signoff wrote it
set channel [open $table]
set rows [string trim [read $channel]]
close $channel
if {![string match "| Row | Limit | Worst |*" $rows]} {
    error "$table does not start with signoff's specification table"
}

# Replace the section between the markers
source [file join $root scripts markers.tcl]
markers::replace [file join $root README.md] "<!-- results: written by scripts/results.tcl -->" "<!-- end of results -->" \
    "From $run.\n\n$rows\n"
puts "results: README.md table from $table"
