#!/usr/bin/env tclsh
# Crossings of the corners

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set decks build/crossings/decks
set config benches/crossings.toml
set record doc/crossings.md

# Runs at once, an optional --out folder, then the corners or cases to run (all when none is named)
# --again writes the record from the logs of the last run in the folder, without simulating.
set jobs 2
set folder build/crossings
set again 0
set arguments $argv
if {[llength $arguments] > 0} {
    set arguments [lassign $arguments jobs]
}
if {[lindex $arguments 0] eq "--out"} {
    set folder [lindex $arguments 1]
    set arguments [lrange $arguments 2 end]
}
if {[lindex $arguments 0] eq "--again"} {
    set again 1
    set arguments [lrange $arguments 1 end]
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "crossings: '$jobs' is not a number of runs"
    exit 2
}
set chosen $arguments

# Cases: corner, bench, supply (empty for the corner's own)
# Slow and cold at the high supply, fast and hot at the low supply: every block's short benches
# The start-up bench is left out there, because the specification's rows already run it at both supply ends of each corner.
# Skewed transistors: the level shifters and the ladder's decoders at both supply ends
# Passive corners against typical transistors: start-up and output, and the loops where capacitors set them
set cases {
    ss_cold_3v6 operating  {}
    ss_cold_3v6 psrr       {}
    ss_cold_3v6 loop_core  {}
    ss_cold_3v6 loop_iref  {}
    ss_cold_3v6 comp       {}
    ff_hot_2v5  operating  {}
    ff_hot_2v5  line       {}
    ff_hot_2v5  psrr       {}
    ff_hot_2v5  loop_core  {}
    ff_hot_2v5  loop_iref  {}
    ff_hot_2v5  comp       {}
    sf          operating  2.5
    sf          operating  3.6
    fs          operating  2.5
    fs          operating  3.6
    sf          trim_codes 2.5
    sf          trim_codes 3.6
    fs          trim_codes 2.5
    fs          trim_codes 3.6
    res_wcs     operating  {}
    res_bcs     operating  {}
    cap_wcs     operating  {}
    cap_bcs     operating  {}
    hbt_wcs     operating  {}
    hbt_bcs     operating  {}
    res_wcs     startup    {}
    res_bcs     startup    {}
    cap_wcs     startup    {}
    cap_bcs     startup    {}
    hbt_wcs     startup    {}
    hbt_bcs     startup    {}
    cap_wcs     loop_core  {}
    cap_bcs     loop_core  {}
    cap_wcs     loop_iref  {}
    cap_bcs     loop_iref  {}
    cap_wcs     psrr       {}
    cap_bcs     psrr       {}
}

# Decks of the crossings
file mkdir $decks
set fixture {.include benches/design.spice
.include benches/fixture.spice
xdut vdda vddd 0 vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap}

set channel [open $decks/operating.sp w]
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
# The code steps during one transient, so the level shifters and decoders must switch as on the chip; the last step
# returns to code 0, whose output must come back to the first.
set codes {0 7 8 63 64 65 127 0}
set hold 20
set points [list 0 0]
set lines {}
set time 60
set index 0
foreach code $codes {
    if {$index > 0} {
        lappend points ${time}u [lindex $codes [expr {$index - 1}]] [expr {$time + 0.001}]u $code
        set time [expr {$time + $hold}]
    }
    lappend lines "meas tran output_$index avg v(vref) from=[expr {$time - 5}]u to=${time}u"
    incr index
}
set deck [list "arkgap crossing: trim codes at the decoder boundaries" "" $fixture \
    "Vsupply supply 0 pwl(0 0 10u {vdd})" "Vlogic logic_source 0 {vddd}" "Vtest test_source 0 0" \
    ".option method=gear reltol=1e-4" "" ".control" "alter @vcode\[pwl\] = \[ $points \]" "tran 50n ${time}u" {*}$lines \
    "let step_7_8_mv = (output_2 - output_1) * 1000" "let step_63_64_mv = (output_4 - output_3) * 1000" \
    "let step_64_65_mv = (output_5 - output_4) * 1000" \
    "let range_down_pct = (output_4 - output_0) / output_4 * 100" \
    "let range_up_pct = (output_6 - output_4) / output_4 * 100" \
    "let vref_code64_v = output_4" "let return_0_mv = abs(output_7 - output_0) * 1000" \
    "print vref_code64_v step_7_8_mv step_63_64_mv step_64_65_mv range_down_pct range_up_pct return_0_mv" ".endc" ".end"]
set channel [open $decks/trim_codes.sp w]
puts $channel [join $deck \n]
close $channel

# Corners and row names of the configuration, for the record's table
set corners [dict create]
set abouts [dict create]
set channel [open $config]
set name ""
set section ""
foreach line [split [read $channel] \n] {
    if {[regexp {^\[+(\w+)\]+} $line -> section]} {
        set name ""
    } elseif {$section eq "spec" && [regexp {^(name|figure|about) = "(.*)"$} $line -> key value]} {
        if {$key eq "name"} {
            set name $value
        } elseif {$key eq "figure"} {
            set figure [lindex [split $value .] 0]
        } else {
            dict set abouts [list $figure $value] $name
        }
    } elseif {$section eq "corner" && [regexp {^(\w+) = (.*)$} $line -> key value]} {
        if {$key eq "name"} {
            set name [string trim $value \"]
        } elseif {$key eq "params"} {
            regexp {vddd = ([0-9.]+)} $value -> vddd
            dict set corners $name vddd $vddd
        } else {
            dict set corners $name $key [string trim $value \"]
        }
    }
}
close $channel

# Snapshot of the leaf netlists
# Every case reads this copy, so a netlist rebuilt during the run can't mix two designs in one record.
if {!$again} {
    file delete -force $folder/netlists
    file mkdir $folder/netlists
    foreach netlist [glob build/xschem/*.spice] {
        file copy $netlist $folder/netlists
    }
}

# Run record
set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
file mkdir $::env(HOME)/.xschem
set commit [exec git rev-parse --short HEAD]
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set changed [exec git status --short --untracked-files=no]
set run "commit $commit"
if {$changed ne ""} {
    append run " with uncommitted changes"
}
if {$again} {
    set channel [open $folder/run.txt]
    lassign [split [string trim [read $channel]] \n] commit run date
    close $channel
    puts "crossings: record of the run of $run on $date"
} else {
    puts "crossings: $run, $date, $jobs runs at once"
    if {$changed ne ""} {
        puts "crossings: files that differ from $commit:\n$changed"
    }
    set channel [open $folder/run.txt w]
    puts $channel [join [list $commit $run $date] \n]
    close $channel
}

# Start one case
proc launch {} {
    global queue running config folder
    set queue [lassign $queue corner bench supply]
    set name ${corner}_$bench[expr {$supply eq "" ? "" : "_$supply"}]
    set command [list signoff sim $config $bench --corner $corner --schematic --samples 0 -j 1 \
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

# Rows that signoff judged for one case
proc judged {name bench} {
    global folder abouts
    set path $folder/$name/spec/table.md
    if {![file exists $path]} {
        return {}
    }
    set channel [open $path]
    set rows {}
    foreach line [lrange [split [read $channel] \n] 2 end] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] >= 8} {
            set row [lindex $cells 0]
            if {[dict exists $abouts [list $bench $row]]} {
                set row [dict get $abouts [list $bench $row]]
            }
            regsub { on the schematic$} [lindex $cells end] {} status
            lappend rows [list $row [lindex $cells 2] $status]
        }
    }
    close $channel
    return $rows
}

# Gather what a case prints
proc collect {channel name start} {
    global running folder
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
    gather $name $output "in [expr {[clock seconds] - $start}] s"
    set ::tick 1
}

# Figures and judged rows of one case
# signoff exits non-zero on a missed row too, so a case counts as failed only where it printed nothing or left a row unmeasured.
proc gather {name output time} {
    global results rows failures folder
    set figures {}
    foreach {match figure value} [regexp -all -inline {([a-z_0-9]+)=([-+0-9.eE]+)} $output] {
        if {$figure ne "vdd"} {
            lappend figures $figure $value
        }
    }
    dict set rows $name [judged $name [dict get $::benches $name]]
    set unmeasured 0
    foreach row [dict get $rows $name] {
        if {[lindex $row 2] eq "not measured"} {
            incr unmeasured
        }
    }
    if {[llength $figures] == 0 || $unmeasured > 0} {
        lappend failures $name
        puts "crossings: $name FAILED $time; see $folder/$name.log"
    } else {
        puts "crossings: $name done $time: $figures"
    }
    foreach row [dict get $rows $name] {
        lassign $row row value status
        if {$status ne "met"} {
            puts "crossings: $name row $row $value: $status"
        }
    }
    dict set results $name $figures
}

# Run the cases
set queue {}
set order {}
set benches [dict create]
foreach {corner bench supply} $cases {
    set name ${corner}_$bench[expr {$supply eq "" ? "" : "_$supply"}]
    if {[llength $chosen] == 0 || $corner in $chosen || $name in $chosen} {
        lappend queue $corner $bench $supply
        lappend order $name $corner $bench $supply
        dict set benches $name $bench
    }
}
set running [dict create]
set results [dict create]
set rows [dict create]
set failures {}
if {$again} {
    foreach {name corner bench supply} $order {
        set channel [open $folder/$name.log]
        gather $name [read $channel] "as logged"
        close $channel
    }
} else {
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < $jobs} {
            launch
        }
        vwait ::tick
    }
}

# Figures of the run
if {!$again} {
    set handle [open $folder/figures_$commit.txt a]
    puts $handle "# $run, $date"
    dict for {name figures} $results {
        puts $handle "$name $figures"
    }
    close $handle
    puts "crossings: figures in $folder/figures_$commit.txt"
}

# Findings kept from the last record
set findings ""
if {[file exists $record]} {
    set channel [open $record]
    set text [read $channel]
    close $channel
    set start [string first "\n## Findings" $text]
    if {$start >= 0} {
        set findings [string trim [string range $text $start end]]
    }
}

# Record for doc/crossings.md, written only for a whole run
if {[llength $chosen] == 0} {
    set lines [list "# Crossings of the corners" "" \
        "The specification's corners pair slow transistors with the low supply and cold, and fast ones with the high supply and hot. The supply and temperature ranges allow the other pairings too, so each block's shortest bench is run once at these crossings: ss at -40 C and 3.6 V, ff at 105 C and 2.5 V, the skewed corners sf and fs for the level shifters and the ladder's decoders at both supply ends, and each passive corner (res, cap, hbt at wcs and bcs) against typical transistors. The run is a make target (\`make crossings\`, scripts/crossings.tcl with benches/crossings.toml) and not a CI row. Every case runs on the schematic netlists, and its rows are judged by \`signoff sim\` against the specification's bars and the project's own rows, at whichever corner the case names, so a bar that binds only at some corners is printed here as a record at the others." "" \
        "Written by scripts/crossings.tcl from the run of $run on $date." "" \
        "| Case | Bench | Corner | Conditions | Figures | Rows |" "|---|---|---|---|---|---|"]
    foreach {name corner bench supply} $order {
        set settings [dict get $corners $corner]
        set devices [dict get $settings process]
        foreach passive {res cap hbt} {
            if {[dict exists $settings $passive]} {
                append devices ", $passive [dict get $settings $passive]"
            }
        }
        set vdd [expr {$supply eq "" ? [dict get $settings vdd] : $supply}]
        set temp [dict get $settings temp]
        if {$bench eq "line"} {
            set vdd "2.5 to 3.6"
        } elseif {$bench eq "comp"} {
            set temp "-40 to 105"
        }
        set conditions "$temp C, VDDA $vdd V, VDDD [dict get $settings vddd] V"
        set printed {}
        if {$name in $failures} {
            set printed "failed, see the log"
        }
        foreach {figure value} [dict get $results $name] {
            if {![regexp {^(output_\d+|idd|ripple_1k|ripple_10k|dc_phase_deg|phase_at_crossover|f180|gain_at_180)$} $figure]} {
                lappend printed "$figure $value"
            }
        }
        set verdicts {}
        foreach row [dict get $rows $name] {
            lassign $row row value status
            lappend verdicts "$row $status"
        }
        lappend lines "| $name | $bench | $corner ($devices) | $conditions | [join $printed {, }] | [join $verdicts {, }] |"
    }
    if {$findings ne ""} {
        lappend lines "" $findings
    }
    set channel [open $record w]
    puts $channel [join $lines \n]
    close $channel
    puts "crossings: wrote $record"
}

if {[llength $failures] > 0} {
    puts "crossings: [llength $failures] cases failed: [join $failures {, }]"
    exit 1
}
