#!/usr/bin/env tclsh
# Trim at slow_cold with an early breakpoint

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set config benches/crossings.toml

# I_REF share of the comp_sub mirror
# 0.95 moves the breakpoint from about 60 C to about 45 C, since 4 I_PTAT rises in proportion to absolute temperature.
set share 0.95
if {[llength $argv] > 0} {
    set share [lindex $argv 0]
}
set folder build/crossings/skew_$share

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
if {$failed} {
    exit 1
}
