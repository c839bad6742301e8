#!/usr/bin/env tclsh
# Supply dips of every depth at every corner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/measure.tcl
set config benches/dips.toml
set folder build/dips
set record doc/dips.md

# Runs at once (at most 2), then the corners to run (all when none is named)
set jobs 2
set arguments $argv
if {[llength $arguments] > 0} {
    set arguments [lassign $arguments jobs]
}
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 2} {
    puts stderr "dips: '$jobs' is not 1 or 2 runs at once"
    exit 2
}
set corners {tt slow_cold fast_hot}
if {[llength $arguments] > 0} {
    set corners $arguments
}

# Cases: corner, bench, depth; 20 us dips with 1 us edges from 0 to 2.4 V in 0.2 V steps, then the slow dip
set cases {}
foreach corner $corners {
    for {set step 0} {$step <= 12} {incr step} {
        lappend cases $corner dip [format %.1f [expr {$step * 0.2}]]
    }
    lappend cases $corner dip_slow 2.25
}

# Run record
set commit [exec git rev-parse --short HEAD]
set run "commit $commit"
if {[exec git status --short --untracked-files=no] ne ""} {
    append run " with uncommitted changes"
}
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
file delete -force $folder
file mkdir $folder
puts "dips: $run, $date, [expr {[llength $cases] / 3}] dips, $jobs runs at once"

# Start one case
proc launch {} {
    global queue running config folder
    set queue [lassign $queue corner bench depth]
    set name ${corner}_${bench}_$depth
    set command [list signoff sim $config $bench --corner $corner --samples 0 -j 1 --out $folder/$name]
    if {$bench eq "dip"} {
        lappend command --at depth=$depth
    }
    puts "dips: start $name"
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $name [clock seconds]]
    dict set running $name {}
}

# Gather what a case prints; a case that printed no figures failed
proc collect {channel name start} {
    global running folder results
    dict append running $name [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    set output [dict get $running $name]
    dict unset running $name
    set handle [open $folder/$name.log w]
    puts $handle $output
    close $handle
    set time "in [expr {[clock seconds] - $start}] s"
    set figures [dip_figures $output]
    if {$figures eq ""} {
        puts "dips: $name FAILED $time; see $folder/$name.log"
    } else {
        puts "dips: $name done $time: $figures"
    }
    dict set results $name $figures
    set ::tick 1
}

# Figures of one dip, or nothing where one is missing or garbled
proc dip_figures {output} {
    set figures {}
    foreach figure {dip_min_v vref_peak_v settle_us settled startup} {
        if {![regexp "(?:\\s|^)$figure=(\\S+?),?(?:\\s|\$)" $output -> value]
                || [catch {measure::numbers $figure [list $value]}]} {
            return {}
        }
        lappend figures $figure $value
    }
    return $figures
}

set queue $cases
set running [dict create]
set results [dict create]
while {[llength $queue] > 0 || [dict size $running] > 0} {
    while {[llength $queue] > 0 && [dict size $running] < $jobs} {
        launch
    }
    vwait ::tick
}

# Record
set lines [list "# Supply dips" "" \
    "The reference watches its supply through the start-up circuit's supply sense, so a dip of VDDA that takes the amplifier's headroom engages the start-up until the supply returns. This record drops VDDA from the corner's supply to each depth for 20 us with 1 us edges, and once to 2.25 V with 1 V/ms edges, after a 10 us ramp and 40 us of settling, on the extracted core. Run it with \`make dips\` (build/dips holds each run's deck and log); CI's own dip rows run six depths (1.6, 0.4, 2.2, 1.2, 0.8 and 2.0 V) in one deck." \
    "" "Each dip is judged as CI judges its dips: the peak after the return at most 1.26 V, and back within 0.1% of the output before the dip within 50 us. A dip whose run failed stands as failed." \
    "" "Run of $run, $date." "" \
    "| corner | depth (V) | edges | lowest vref in the dip (V) | peak after return (V) | back within 0.1% (us) | start-up engaged | verdict |" \
    "|---|---|---|---|---|---|---|---|"]
foreach {corner bench depth} $cases {
    set name ${corner}_${bench}_$depth
    set edges [expr {$bench eq "dip" ? "1 us" : "1 V/ms"}]
    set figures [dict get $results $name]
    if {$figures eq ""} {
        lappend lines "| $corner | $depth | $edges | failed | failed | failed | failed | failed to simulate |"
        continue
    }
    set settle [format %.1f [dict get $figures settle_us]]
    if {[dict get $figures settled] < 0.5} {
        set settle "not within 59"
    }
    set verdict [expr {[dict get $figures vref_peak_v] <= 1.26 && [dict get $figures settled] > 0.5 && [dict get $figures settle_us] <= 50 ? "met" : "missed"}]
    lappend lines "| $corner | $depth | $edges | [format %.4f [dict get $figures dip_min_v]] | [format %.4f [dict get $figures vref_peak_v]] | $settle | [expr {[dict get $figures startup] > 0.5 ? "yes" : "no"}] | $verdict |"
}
set channel [open $record w]
puts $channel [join $lines \n]
close $channel
puts "dips: wrote $record"
