# Test-access register through the stock flow

set start [clock seconds]
set root [pwd]

proc fail {message} {
    puts "tar_flow: FAIL $message"
    exit 1
}

# Work folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build tar_flow]
}
file mkdir $work
cd $work

# A fresh run every time: make would keep an older run's results.
foreach folder {logs objects reports results} {
    file delete -force $folder
}

# Flow settings
if {![info exists env(FLOW_HOME)]} { set env(FLOW_HOME) /opt/orfs/flow }
if {![info exists env(NUM_CORES)]} { set env(NUM_CORES) 2 }
# Yosys's abc hangs with a long TMPDIR.
set env(TMPDIR) /tmp
# A calling make's settings must not reach the flow's own.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}
set config [file join $root flow config.mk]
set results results/ihp-sg13g2/tar/base
set logs logs/ihp-sg13g2/tar/base
puts "tar_flow: working in $work on $env(NUM_CORES) cores"

# Stock flow, one stage at a time
foreach stage {synth floorplan place cts route finish} {
    set begun [clock seconds]
    puts "tar_flow: $stage"
    if {[catch {exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$config $stage >>& flow.log}]} {
        puts [exec tail -n 30 flow.log]
        fail "stage $stage; see [file join $work flow.log]"
    }
    puts "tar_flow: $stage done in [expr {[clock seconds] - $begun}] s"
}
foreach product {6_final.odb 6_final.gds 6_final.spef} {
    if {![file exists $results/$product] || [file size $results/$product] == 0} {
        fail "the flow wrote no $product"
    }
}

# Detailed route's violations, its last iteration's count
set route_log [file join $logs 5_2_route.log]
if {[catch {open $route_log} channel]} { fail "no $route_log" }
set violations ""
foreach line [split [read $channel] \n] {
    if {[regexp {Number of violations = (\d+)} $line -> count]} { set violations $count }
}
close $channel
if {$violations eq ""} { fail "no violation count in $route_log" }

# Slack at each corner, in a session of its own
# Capacitance 12% up at the slow corner and down at the fast one, as max and min RC.
set slack_script {
    read_liberty $env(TAR_LIB)
    read_db $env(TAR_ODB)
    read_sdc $env(TAR_SDC)
    set_propagated_clock [all_clocks]

    set channel [open $env(TAR_SPEF)]
    set text [read $channel]
    close $channel
    if {![regsub {\*C_UNIT 1 PF} $text "*C_UNIT $env(TAR_CAP_SCALE) PF" text]} {
        error "no capacitance unit in $env(TAR_SPEF)"
    }
    set channel [open $env(TAR_CORNER).spef w]
    puts -nonewline $channel $text
    close $channel
    read_spef $env(TAR_CORNER).spef

    report_checks -path_delay max -format full_clock_expanded -digits 3
    report_checks -path_delay min -format full_clock_expanded -digits 3
    puts "setup_slack [worst_slack -max]"
    puts "hold_slack [worst_slack -min]"

    # Tester inputs alone, for their setup and hold at the pins
    foreach {check delay} {setup max hold min} {
        set worst ""
        foreach path [find_timing_paths -from [get_ports {tdi tupd}] -path_delay $delay -group_path_count 100 -endpoint_path_count 1] {
            set value [get_property $path slack]
            if {$worst eq "" || $value < $worst} { set worst $value }
        }
        puts "input_${check}_slack $worst"
    }
}
set channel [open slack.tcl w]
puts $channel $slack_script
close $channel

set platform $env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set libraries [dict create \
    slow [list $platform/sg13g2_stdcell_slow_1p08V_125C.lib 1.12] \
    fast [list $platform/sg13g2_stdcell_fast_1p32V_m40C.lib 0.88]]
set env(TAR_ODB) [file join $work $results 6_final.odb]
set env(TAR_SPEF) [file join $work $results 6_final.spef]
set env(TAR_SDC) [file join $root flow constraint.sdc]
dict for {corner setting} $libraries {
    puts "tar_flow: timing at $corner"
    lassign $setting env(TAR_LIB) env(TAR_CAP_SCALE)
    set env(TAR_CORNER) $corner
    if {[catch {exec openroad -no_init -no_splash -exit -threads 1 slack.tcl >& timing_$corner.log}]} {
        puts [exec tail -n 20 timing_$corner.log]
        fail "timing at $corner; see [file join $work timing_$corner.log]"
    }
    set channel [open timing_$corner.log]
    set text [read $channel]
    close $channel
    set worst ""
    foreach check {setup hold} {
        if {![regexp -line "^${check}_slack (\\S+)\$" $text -> value] || ![string is double -strict $value]
            || abs($value) > 1e6} {
            fail "no $check slack at $corner; see [file join $work timing_$corner.log]"
        }
        puts "tar_flow: $check slack at $corner [format %.3f $value] ns"
        if {$worst eq "" || $value < $worst} { set worst $value }
    }
    set slack($corner) $worst
    foreach check {setup hold} {
        if {![regexp -line "^input_${check}_slack (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            fail "no $check slack of the tester inputs at $corner; see [file join $work timing_$corner.log]"
        }
        set input_slack($check,$corner) $value
    }
}

# Setup and hold of tdi and tupd at the pins, from the tester's launch edge in the constraints
# An input launched d after the falling edge and met with slack s must be stable from T/2 - d - s before
# the rising edge until T/2 + d_min - s_hold after it.
set channel [open $env(TAR_SDC)]
set constraints [read $channel]
close $channel
if {![regexp -line {^create_clock -name tck -period (\S+)} $constraints -> period]
        || ![regexp -line {^set_input_delay -clock tck -clock_fall -max (\S+) \[get_ports \{tdi tupd\}\]} $constraints -> latest]
        || ![regexp -line {^set_input_delay -clock tck -clock_fall -min (\S+) \[get_ports \{tdi tupd\}\]} $constraints -> earliest]} {
    fail "no clock period or falling-edge input delays of tdi and tupd in $env(TAR_SDC)"
}
foreach corner {slow fast} {
    set setup($corner) [expr {$period / 2.0 - $latest - $input_slack(setup,$corner)}]
    set hold($corner) [expr {$period / 2.0 + $earliest - $input_slack(hold,$corner)}]
    puts [format "tar_flow: tdi and tupd at %s need %.3f ns of setup and %.3f ns of hold at tck's rising edge" \
        $corner $setup($corner) $hold($corner)]
}

# Figures
puts "slack_slow_ns = [format %.3f $slack(slow)]"
puts "slack_fast_ns = [format %.3f $slack(fast)]"
puts "route_violations = $violations"
puts "input_setup_ns = [format %.3f [expr {max($setup(slow), $setup(fast))}]]"
puts "input_hold_ns = [format %.3f [expr {max($hold(slow), $hold(fast))}]]"
puts "tar_flow: done in [expr {[clock seconds] - $start}] s"
