#!/usr/bin/env tclsh
# Crossings of the corners

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set folder build/crossings
set config benches/crossings.toml

# Runs at once, then the corners to run (all when none is named)
set jobs 3
if {[llength $argv] > 0} {
    set jobs [lindex $argv 0]
}
set chosen [lrange $argv 1 end]

# Cases: corner, bench, supply (empty for the corner's own)
set cases {
    ss_cold_3v6 operating {}
    ff_hot_2v5  operating {}
    sf          operating 2.5
    sf          operating 3.6
    fs          operating 2.5
    fs          operating 3.6
    res_wcs     operating {}
    res_bcs     operating {}
    cap_wcs     operating {}
    cap_bcs     operating {}
    hbt_wcs     operating {}
    hbt_bcs     operating {}
    ff_hot_2v5  line      {}
    sf          trim_codes 2.5
    sf          trim_codes 3.6
    fs          trim_codes 2.5
    fs          trim_codes 3.6
    cap_wcs     loop_core {}
    cap_bcs     loop_core {}
}

# Decks of the crossings
file mkdir $folder/decks
set fixture {.include benches/design.spice
.include benches/fixture.spice
xdut vdda vddd 0 vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap}

set channel [open $folder/decks/operating.sp w]
puts $channel "arkgap crossing: start-up, output, supply current and test mode

$fixture
Vsupply supply 0 pwl(0 0 10u {vdd})
Vlogic logic_source 0 {vddd}
Vtest test_source 0 pwl(0 0 60u 0 60.01u {vddd})
.option method=gear reltol=1e-4

.tran 50n 120u
.meas tran vref_v avg v(vref) from=55u to=60u
.meas tran idd avg i(Vsupply) from=55u to=60u
.meas tran idd_ua param='-idd*1e6'
.meas tran vref_peak_v max v(vref) from=0 to=60u
.meas tran vref_test_v avg v(vref) from=115u to=120u
.meas tran shift_mv param='abs(vref_test_v - vref_v) * 1000'
.meas tran atest_v avg v(atest) from=115u to=120u
.end"
close $channel

# Codes at the decoders' boundaries: 7 to 8 and 63 to 64 change the coarse line, 64 to 65 the fine one
set codes {0 7 8 63 64 65 127}
set lines [list "arkgap crossing: trim codes at the decoder boundaries" "" $fixture ".include benches/guess.spice" \
    "Vsupply supply 0 {vdd}" "Vlogic logic_source 0 {vddd}" "Vtest test_source 0 0" "" \
    "* An operating point at each code, as in the full trim sweep" ".control" "let output = vector([llength $codes])"]
set index 0
foreach code $codes {
    lappend lines "alter @vcode\[dc\] = $code" "op" "let output\[$index\] = v(vref)"
    incr index
}
set at [dict create]
foreach code $codes {
    dict set at $code [lsearch $codes $code]
}
set steps {}
foreach {low high} {7 8 63 64 64 65} {
    lappend steps "output\[[dict get $at $high]\] - output\[[dict get $at $low]\]"
}
lappend lines "let step_7_8_mv = ([lindex $steps 0]) * 1000" "let step_63_64_mv = ([lindex $steps 1]) * 1000" \
    "let step_64_65_mv = ([lindex $steps 2]) * 1000" \
    "let range_down_pct = (output\[[dict get $at 64]\] - output\[0\]) / output\[[dict get $at 64]\] * 100" \
    "let range_up_pct = (output\[[dict get $at 127]\] - output\[[dict get $at 64]\]) / output\[[dict get $at 64]\] * 100" \
    "let vref_code64_v = output\[[dict get $at 64]\]" \
    "print vref_code64_v step_7_8_mv step_63_64_mv step_64_65_mv range_down_pct range_up_pct" ".endc" ".end"
set channel [open $folder/decks/trim_codes.sp w]
puts $channel [join $lines \n]
close $channel

# Snapshot of the leaf netlists
# Every case reads this copy, so a netlist rebuilt during the run can't mix two designs in one record.
file delete -force $folder/netlists
file mkdir $folder/netlists
foreach netlist [glob build/xschem/*.spice] {
    file copy $netlist $folder/netlists
}

# Run record
set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
file mkdir $::env(HOME)/.xschem
set commit [exec git rev-parse --short HEAD]
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
puts "crossings: commit $commit, $date, $jobs runs at once"
set changed [exec git status --short -- spice benches xschem scripts/measure.tcl scripts/ngspice.tcl]
if {$changed ne ""} {
    puts "crossings: inputs that differ from $commit:\n$changed"
}

# Start one case
proc launch {} {
    global queue running config folder
    set queue [lassign $queue corner bench supply]
    set name ${corner}_$bench[expr {$supply eq "" ? "" : "_$supply"}]
    set command [list signoff sim $config $bench --corner $corner --schematic -j 1 \
        -D netlists=$folder/netlists --out $folder/$name]
    if {$supply ne ""} {
        lappend command --at vdd=$supply
    }
    puts "crossings: start $name"
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $name [clock seconds]]
    dict set running $name {}
}

# Gather what a case prints
proc collect {channel name start} {
    global running results failures folder
    dict append running $name [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    set output [dict get $running $name]
    dict unset running $name
    set handle [open $folder/$name.log w]
    puts $handle $output
    close $handle
    set figures {}
    foreach {match figure value} [regexp -all -inline {([a-z_0-9]+)=([-+0-9.eE]+)} $output] {
        if {$figure ne "vdd"} {
            lappend figures $figure $value
        }
    }
    set seconds [expr {[clock seconds] - $start}]
    if {$failed || [llength $figures] == 0} {
        lappend failures $name
        puts "crossings: $name FAILED after $seconds s; see $folder/$name.log"
    } else {
        puts "crossings: $name done in $seconds s: $figures"
    }
    dict set results $name $figures
    set ::tick 1
}

# Run the cases
set queue {}
foreach {corner bench supply} $cases {
    if {[llength $chosen] == 0 || $corner in $chosen} {
        lappend queue $corner $bench $supply
    }
}
set running [dict create]
set results [dict create]
set failures {}
while {[llength $queue] > 0 || [dict size $running] > 0} {
    while {[llength $queue] > 0 && [dict size $running] < $jobs} {
        launch
    }
    vwait ::tick
}

# Figures of the run
set handle [open $folder/figures_$commit.txt a]
puts $handle "# commit $commit, $date"
dict for {name figures} $results {
    puts $handle "$name $figures"
}
close $handle
puts "crossings: figures in $folder/figures_$commit.txt"
if {[llength $failures] > 0} {
    puts "crossings: [llength $failures] cases failed: [join $failures {, }]"
    exit 1
}
