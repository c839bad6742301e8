#!/usr/bin/env tclsh
# Saturation margins of every analog MOS device at the corners and crossings

source [file join [file dirname [info script]] kit.tcl]
source [file join [file dirname [info script]] ngspice.tcl]
set root $kit::root
cd $root
set record doc/margins.md

# Runs at once, then the cases to run (all when none is named); --again rereads the logs of the last run
set jobs 2
set again 0
set arguments $argv
if {[llength $arguments] > 0 && [string is integer -strict [lindex $arguments 0]]} {
    set arguments [lassign $arguments jobs]
}
if {[lindex $arguments 0] eq "--again"} {
    set again 1
    set arguments [lrange $arguments 1 end]
}
set chosen $arguments

# Cases: name, transistors, passives, logic supply (which picks the guess), VDDA, temperature, and the start
# The three corners and the two crossings, at 27 C and at their own ends of the range, tt and ss at -40 and
# 105 C too; the rectifier is on at 105 C only. Each case starts from the guess at a point that Newton reaches
# from it (the guess holds each corner at 27 C and at its own end), then sweeps VDDA or the temperature
# to the case: ss at 105 C from 27 C in 0.5 C steps, ff at 2.5 V down from 3.6 V in 50 mV steps.
set cases {}
foreach {group process passive vddd vdd temps} {
    tt    tt typ 1.2  3.3 {-40 27 105}
    ss2v5 ss wcs 1.08 2.5 {-40 27 105}
    ff3v6 ff bcs 1.32 3.6 {27 105}
    ss3v6 ss wcs 1.08 3.6 {-40 27 105}
    ff2v5 ff bcs 1.32 2.5 {27 105}
} {
    foreach temp $temps {
        set name ${group}_[string map {- m} $temp]
        set start [list $vdd $temp]
        if {$process eq "ss" && $temp == 105} {
            set start [list $vdd 27]
        } elseif {$process eq "ff" && $vdd == 2.5} {
            set start [list 3.6 $temp]
        }
        if {[llength $chosen] == 0 || $name in $chosen || $group in $chosen} {
            lappend cases $name $process $passive $vddd $vdd $temp $start
        }
    }
}
set hot_only 105

# Roles, by the first pattern that matches a device's path below the top level
# judged: meant to be saturated wherever the circuit runs; hot: only where the rectifier is on (105 C);
# drain end: the drain end of a series stack of long devices, which stands for the stack;
# any other role is printed and not judged.
set roles {
    {xls*}                        "logic (level shifter)"
    {xcore.xladder.*}             "switch or logic (trim ladder)"
    {xmux.*}                      "switch (test multiplexer)"
    {xstart.*}                    "start-up logic"
    {xptat.xmps1}                 "start-up logic"
    {xptat.xmns*}                 "start-up logic"
    {xsquare.xmng*}               "switch (output gate)"
    {xsquare.xmnc*}               "clamp, off while the output runs"
    {xsquare.xmnk1}               "drain end"
    {xsquare.xmnk4}               "hot drain end"
    {xsquare.xmpq2}               "hot"
    {xsquare.xmpk3}               "drain end"
    {xsquare.xmnk*}               "lower part of a series stack"
    {xsquare.xmpk*}               "lower part of a series stack"
    {xsquare.xmpo*}               "hot"
    {xsquare.xmno*}               "hot"
    {xsub.xmnz*}                  "hot"
    {xsub.xmnr[34]}               "hot"
    {*}                           "judged"
}
proc role {path} {
    global roles
    foreach {pattern role} $roles {
        if {[string match $pattern $path]} {
            return $role
        }
    }
}
proc judged_at {role temp} {
    global hot_only
    return [expr {$role in {judged {drain end}} || ($role in {hot {hot drain end}} && $temp >= $hot_only)}]
}

# Subcircuits of the design: the top level, the core's level and the leaf netlists
set subckts [dict create]
proc read_netlist {path} {
    global subckts
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    set name ""
    foreach line [split $text \n] {
        set line [string tolower [string trim $line]]
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            dict set subckts $name {}
        } elseif {[regexp {^\.ends} $line]} {
            set name ""
        } elseif {$name ne "" && [regexp {^x\S*} $line]} {
            set words {}
            foreach word [lrange $line 1 end] {
                if {[string first = $word] < 0} {
                    lappend words $word
                }
            }
            dict lappend subckts $name [list [lindex $line 0] [lindex $words end]]
        }
    }
}
foreach path [list spice/arkgap.spice spice/bgr_core.spice {*}[lsort [glob build/xschem/*.spice]]] {
    read_netlist $path
}

# MOS devices below one subcircuit: {path model} with the path below xdut.xtop
proc devices {subckt prefix} {
    global subckts
    set found {}
    foreach instance [dict get $subckts $subckt] {
        lassign $instance name model
        set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        if {[regexp {^sg13_(hv|lv)_(nmos|pmos)$} $model]} {
            lappend found $path $model
        } elseif {[dict exists $subckts $model]} {
            lappend found {*}[devices $model $path]
        }
    }
    return $found
}
set mos [devices arkgap_split ""]
set probed {}
foreach {path model} $mos {
    if {[string match sg13_hv_* $model]} {
        lappend probed $path $model
    }
}
puts "margins: [expr {[llength $mos] / 2}] MOS devices, [expr {[llength $probed] / 2}] high-voltage ones probed"

# Deck of one case: the whole circuit at the reset code in normal mode, from the guess
set folder [kit::folder margins]
proc deck {name process passive vddd vdd temp start} {
    lassign $start start_vdd start_temp
    global root probed
    set lines [list "arkgap operating point for saturation margins, $name"]
    foreach line [kit::header tt] {
        if {[regexp {^\.lib (\S+corner)(\w+)\.lib (\w+)$} $line -> base file section]} {
            set section [dict get {MOSlv mos_ MOShv mos_ RES res_ CAP cap_ HBT hbt_ DIO dio_} $file]
            append section [expr {$file in {MOSlv MOShv DIO} ? $process : $passive}]
            set line ".lib ${base}$file.lib $section"
        } elseif {[string match .temp* $line]} {
            set line ".temp $start_temp"
        } elseif {[string match .param* $line]} {
            set line ".param vdd=$start_vdd vddd=$vddd"
        }
        lappend lines $line
    }
    lappend lines ".include $root/benches/design.spice" ".include $root/benches/fixture.spice" \
        "xdut vdda vddd 0 vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap" \
        ".include $root/benches/guess_full.spice" "Vsupply supply 0 {vdd}" "Vlogic logic_source 0 {vddd}" \
        "Vtest test_source 0 0" ".control" "alterparam tguess = $start_temp" "reset"
    # The devices keep the state of a sweep's last point, which is the case
    if {$start_vdd != $vdd} {
        lappend lines "dc Vsupply $start_vdd $vdd [expr {$vdd > $start_vdd ? 0.05 : -0.05}]" \
            "let vref_last = v(vref)\[length(v(vref)) - 1\]"
    } elseif {$start_temp != $temp} {
        lappend lines "dc temp $start_temp $temp [expr {$temp > $start_temp ? 0.5 : -1}]" \
            "let vref_last = v(vref)\[length(v(vref)) - 1\]"
    } else {
        lappend lines "op" "let vref_last = v(vref)"
    }
    lappend lines "print vref_last"
    foreach {path model} $probed {
        set device "@n.xdut.xtop.$path.n$model"
        lappend lines "print $device\[vds\] $device\[vdss\] $device\[ids\] $device\[vgs\]"
    }
    lappend lines ".endc"
    return $lines
}

# Run the cases, two at a time
set commit [exec git rev-parse --short HEAD]
set changed [exec git status --short --untracked-files=no]
set run "commit $commit[expr {$changed eq "" ? "" : " with uncommitted changes"}]"
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
if {$again} {
    set channel [open [file join $folder run.txt]]
    lassign [split [string trim [read $channel]] \n] run date
    close $channel
    puts "margins: record of the run of $run on $date"
} else {
    puts "margins: $run, $date, [expr {[llength $cases] / 7}] cases, $jobs at once"
    set channel [open [file join $folder run.txt] w]
    puts $channel "$run\n$date"
    close $channel
    set ::env(SPICE_USERINIT_DIR) $folder
    set ::env(PDK) ihp-sg13g2
    foreach {name process passive vddd vdd temp start} $cases {
        file delete [file join $folder $name.rc] [file join $folder $name.log] [file join $folder $name.time]
    }
    set queue $cases
    set running 0
    while {[llength $queue] > 0 || $running > 0} {
        while {[llength $queue] > 0 && $running < $jobs} {
            set queue [lassign $queue name process passive vddd vdd temp start]
            set channel [open [file join $folder $name.sp] w]
            puts $channel [join [deck $name $process $passive $vddd $vdd $temp $start] \n]
            puts $channel ".end"
            close $channel
            file delete [file join $folder $name.rc]
            exec sh -c "cd $folder && ngspice -b $name.sp > $name.log 2> $name.err; echo \$? > $name.rc" &
            incr running
            set begun($name) [clock milliseconds]
            puts "margins: start $name"
        }
        after 500
        foreach {name process passive vddd vdd temp start} $cases {
            if {[info exists begun($name)] && [file exists [file join $folder $name.rc]] && ![info exists finished($name)]} {
                set finished($name) 1
                incr running -1
                set seconds [format %.1f [expr {([clock milliseconds] - $begun($name)) / 1000.0}]]
                set channel [open [file join $folder $name.time] w]
                puts $channel $seconds
                close $channel
                puts "margins: $name done in $seconds s"
            }
        }
    }
}

# Margins of each case: VDS - VDSAT in mV (PSP prints both as positive for a PMOS)
set failures {}
set stepped {}
foreach {name process passive vddd vdd temp start} $cases {
    set channel [open [file join $folder $name.log]]
    set output [read $channel]
    close $channel
    if {![regexp -line {^vref_last = (\S+)} $output -> vref]} {
        lappend failures $name
        puts "margins: $name printed no operating point; see [file join $folder $name.log]"
        continue
    }
    set notes [ngspice::stepping [file join $folder $name.err]]
    if {$notes ne ""} {
        lappend stepped "$name ($notes)"
    }
    set cpu ?
    if {[file exists [file join $folder $name.time]]} {
        set channel [open [file join $folder $name.time]]
        set cpu [string trim [read $channel]]
        close $channel
    }
    set where($name) [list $process $vdd $temp $vref $cpu]
    foreach {path model} $probed {
        set device "@n.xdut.xtop.$path.n$model"
        set values {}
        foreach parameter {vds vdss ids} {
            set pattern "^[string map {. \\. [ \\[ ] \\] @ @} $device]\\\[$parameter\\\] = (\\S+)"
            if {![regexp -line -nocase $pattern $output -> value]} {
                error "margins: no $parameter of $path in $name"
            }
            lappend values $value
        }
        lassign $values vds vdss ids
        set margin($name,$path) [list [expr {($vds - $vdss) * 1e3}] [expr {abs($ids)}]]
    }
    puts [format "margins: %s vref %.4f V, %s s" $name $vref $cpu]
}

# Every probed device at every case
set handle [open [file join $folder margins.txt] w]
puts $handle "# VDS - VDSAT in mV at each case; $run, $date"
puts $handle [format "%-28s %s" device [join [lmap {name a b c d e f} $cases {format %9s $name}]]]
foreach {path model} $probed {
    set row [format "%-28s" $path]
    foreach {name process passive vddd vdd temp start} $cases {
        if {[info exists margin($name,$path)]} {
            append row [format " %9.0f" [lindex $margin($name,$path) 0]]
        } else {
            append row [format " %9s" -]
        }
    }
    puts $handle $row
}
close $handle
puts "margins: every device at every case in [file join $folder margins.txt]"

# Least margin of each device where it is meant to be saturated
set names {tt "tt, 3.3 V" ss2v5 "ss, 2.5 V" ff3v6 "ff, 3.6 V" ss3v6 "ss, 3.6 V" ff2v5 "ff, 2.5 V"}
set table {}
set skipped [dict create]
set low {}
foreach {path model} $mos {
    set role [role $path]
    set cell [lindex [split $path .] end-1]
    set least ""
    set at ""
    if {[string match sg13_hv_* $model]} {
        foreach {name process passive vddd vdd temp start} $cases {
            if {![info exists margin($name,$path)] || ![judged_at $role $temp]} {
                continue
            }
            lassign $margin($name,$path) value current
            if {$least eq "" || $value < $least} {
                set least $value
                set at [list $name $current]
            }
        }
    }
    if {$least eq ""} {
        set group [join [lrange [split $path .] 0 end-1] .]
        set key [list $group $role]
        if {![dict exists $skipped $key]} {
            lappend table [list skipped $key]
        }
        dict lappend skipped $key [lindex [split $path .] end]
        continue
    } else {
        lassign $at name current
        lassign [split $name _] group temp
        set shown [format %.0f $least]
        set place [format "%s, %s C, %.3g uA" [dict get $names $group] [string map {m -} $temp] [expr {$current * 1e6}]]
        if {$least < 50} {
            lappend low [format "%s %s mV at %s" $path $shown $place]
        }
    }
    set labels {judged analog hot "analog, above the breakpoint" "drain end" "analog, drain end of a long stack"
        "hot drain end" "analog, above the breakpoint, drain end of a long stack"}
    set label [expr {[dict exists $labels $role] ? [dict get $labels $role] : $role}]
    lappend table "| $path | $label | $shown | $place |"
}
set rows {}
foreach row $table {
    if {[lindex $row 0] eq "skipped"} {
        lassign [lindex $row 1] group role
        set names [dict get $skipped [list $group $role]]
        set shown [expr {[llength $names] > 6 ? "[llength $names] devices" : [join $names {, }]}]
        set row "| $group: $shown | $role | not judged | - |"
    }
    lappend rows $row
}
set table $rows
foreach line $low {
    puts "margins: under 50 mV: $line"
}
if {[llength $stepped] > 0} {
    puts "margins: not by Newton alone: [join $stepped {; }]"
}

# Record, written for a whole run; sections after the table are kept
if {[llength $chosen] == 0 && [llength $failures] == 0} {
    set kept ""
    if {[file exists $record]} {
        set channel [open $record]
        set text [read $channel]
        close $channel
        set start [string first "\n## Curvature lift over mismatch" $text]
        if {$start >= 0} {
            set kept [string trim [string range $text $start end]]
        }
    }
    set lines [list "# Saturation margins" "" \
        "This record gives each MOS device's margin of saturation: VDS - VDSAT for an NMOS, VSD - VSDsat for a PMOS, as the kit's PSP model prints them, so a positive figure means saturated. You get it with \`make margins\` (scripts/margins.tcl), which solves the whole circuit on its schematic netlists at the reset code in normal mode, from the bench guess, at the three corners' transistors and supplies (tt at 3.3 V, ss at 2.5 V, ff at 3.6 V) and the two crossings (ss at 3.6 V, ff at 2.5 V), each with its corner's passives: at 27 C and at the corner's own end of the range, with tt and ss at both ends, thirteen points in all. Each point is reached by Newton from the guess or by a sweep from such a point. The rectifier conducts above the breakpoint only, so the devices that carry its current (comp_sub's subtraction and diode, the squarer's rectifier and output) are judged at 105 C; every other analog device is judged at every point. Switches, logic and the start-up circuit are not judged and are listed a group to a line. A series stack of long devices (the squarer's 2 nA bleeds) is judged at its drain end. Every figure under 50 mV is a device to mend. The run prints every device at every point into build/margins/margins.txt." "" \
        "Written by scripts/margins.tcl from the run of $run on $date." "" \
        "| Device | Role | Least margin (mV) | Where (transistors, VDDA, temperature, drain current) |" "|---|---|---|---|" {*}$table]
    if {[llength $stepped] > 0} {
        lappend lines "" "Operating points that needed more than Newton: [join $stepped {; }]."
    }
    if {$kept ne ""} {
        lappend lines "" $kept
    }
    set channel [open $record w]
    puts $channel [join $lines \n]
    close $channel
    puts "margins: wrote $record"
}
if {[llength $failures] > 0} {
    puts "margins: [llength $failures] cases failed: [join $failures {, }]"
    exit 1
}
