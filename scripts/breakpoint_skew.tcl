#!/usr/bin/env tclsh
# Trim at slow_cold with an early breakpoint

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set config benches/crossings.toml

# I_REF share of the comp_sub mirror, then an optional --out folder
# At slow_cold, 0.94 moves the breakpoint from 63.8 C to 44.2 C and 0.95 to 47.5 C, since 4 I_PTAT rises in
# proportion to absolute temperature.
set share 0.94
set arguments $argv
if {[llength $arguments] > 0} {
    set arguments [lassign $arguments share]
}
set folder build/crossings/skew_$share
if {[lindex $arguments 0] eq "--out"} {
    set folder [lindex $arguments 1]
}
if {![string is double -strict $share] || $share <= 0 || $share > 2} {
    puts stderr "breakpoint_skew: '$share' is not a share of I_REF"
    exit 2
}

# Commit of the run, read before it starts
set commit [string trim [exec git rev-parse --short HEAD]]
if {[exec git status --porcelain --untracked-files=no] ne ""} {
    append commit " with uncommitted changes"
}
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
puts "breakpoint_skew: commit $commit, $date"

# Copy the leaf netlists
file delete -force $folder
file mkdir $folder/netlists
foreach netlist [glob build/xschem/*.spice] {
    file copy $netlist $folder/netlists
}

# Scale the I_REF mirror output
set path $folder/netlists/comp_sub.spice
set channel [open $path]
set text [read $channel]
close $channel
set width [format %.4g [expr {8 * $share}]]
set count 0
foreach device {XMNR3 XMNR4} {
    incr count [regsub -line "^($device \[^\n\]* )w=8u " $text "\\1w=${width}u " text]
}
if {$count != 2} {
    puts stderr "breakpoint_skew: comp_sub has $count of the two mirror devices XMNR3 and XMNR4 at w=8u"
    exit 1
}
set channel [open $path w]
puts -nonewline $channel $text
close $channel
puts "breakpoint_skew: comp_sub I_REF mirror at $share of I_REF (XMNR3 and XMNR4 at w=${width}u)"

# Curvature and trim benches at slow_cold
set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set ::env(PDK) ihp-sg13g2
file mkdir $::env(HOME)/.xschem
puts "breakpoint_skew: comp and trim at slow_cold, two ngspice runs at once"
set start [clock seconds]
set failed [catch {exec signoff sim $config comp trim --corner slow_cold --schematic -j 2 \
    -D netlists=$folder/netlists --out $folder/run 2>@1} output]
set channel [open $folder/signoff.log w]
puts $channel $output
close $channel
puts $output
puts "breakpoint_skew: [expr {[clock seconds] - $start}] s"

# Figures against the limit
set figures [dict create]
foreach {match name value} [regexp -all -inline {([a-z_0-9]+)=([-+0-9.eE]+)} $output] {
    dict set figures $name $value
}
foreach name {breakpoint_c lift_105_mv tc_ppm code} {
    if {![dict exists $figures $name]} {
        puts stderr "breakpoint_skew: no $name; see $folder/signoff.log"
        exit 1
    }
}
set tc [dict get $figures tc_ppm]
puts [format "breakpoint_skew: breakpoint %.1f C, trim code %d, TC after trim %.2f ppm/C against 15 ppm/C: %s" \
    [dict get $figures breakpoint_c] [dict get $figures code] $tc [expr {$tc <= 15 ? "met" : "missed"}]]

# Largest departure from 1.2 V over the trimmed sweep
# The trim bench prints each point of its sweep as "sweep: TEMP C  VREF  CPU CPU-s".
set channel [open $folder/run/spec/trim/slow_cold/command.log]
set text [read $channel]
close $channel
set departure 0
set worst {}
set points 0
foreach {match temp volt} [regexp -all -line -inline {^sweep: (\S+) C  (\S+)  } $text] {
    incr points
    if {abs($volt - 1.2) >= $departure} {
        set departure [expr {abs($volt - 1.2)}]
        set worst [list $temp $volt]
    }
}
if {$points < 30} {
    puts stderr "breakpoint_skew: $points points of the trimmed sweep in the trim log, not 30"
    exit 1
}
puts [format "breakpoint_skew: largest departure from 1.2 V %.3f mV (%.5f V at %g C) over %d points" \
    [expr {$departure * 1e3}] [lindex $worst 1] [lindex $worst 0] $points]

# Verdict on the temperature coefficient alone
# signoff also exits non-zero when the skew pushes comp_lift past its bar, which is expected here and printed above.
if {$tc > 15} {
    exit 1
}
