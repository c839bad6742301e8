#!/usr/bin/env tclsh
# Datasheet plots

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts measure.tcl]
set config scripts/plots.toml
set limits signoff/arkgap.limits.toml
set record doc/mismatch.md
set images doc/img
set corners {tt slow_cold fast_hot}

# Runs at once, an optional --out folder, and --again to draw from the last run in the folder
set jobs 2
set folder build/plots
set again 0
set arguments $argv
if {[llength $arguments] > 0 && [string is integer -strict [lindex $arguments 0]]} {
    set arguments [lassign $arguments jobs]
}
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option]
    if {$option eq "--out" && [llength $arguments] > 0} {
        set arguments [lassign $arguments folder]
    } elseif {$option eq "--again"} {
        set again 1
    } else {
        puts stderr "usage: tclsh scripts/plots.tcl \[RUNS\] \[--out FOLDER\] \[--again\]"
        exit 2
    }
}
if {$jobs < 1} {
    puts stderr "plots: '$jobs' is not a number of runs"
    exit 2
}

# Tools
foreach tool {signoff gnuplot git} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "plots: $tool is not installed"
        exit 1
    }
}
if {![regexp {\mpngcairo\M} [exec gnuplot -e "set terminal" 2>@1]]} {
    puts stderr "plots: this gnuplot has no pngcairo terminal"
    exit 1
}

# Corners from the specification
proc read_corners {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found [dict create]
    set section ""
    set name ""
    foreach line [split $text \n] {
        if {[regexp {^\[+(\w+)\]+} $line -> section]} {
            set name ""
        } elseif {$section eq "corner" && [regexp {^(\w+) = "?([^"]*)"?$} $line -> key value]} {
            if {$key eq "name"} {
                set name $value
            } elseif {$name ne ""} {
                dict set found $name $key $value
            }
        }
    }
    return $found
}
set settings [read_corners $limits]
foreach corner $corners {
    foreach key {process vdd temp} {
        if {![dict exists $settings $corner $key]} {
            puts stderr "plots: $limits gives corner $corner no $key"
            exit 1
        }
    }
}

# Words for a corner: name, process, supply and temperature
proc corner_words {corner {vdd {}} {temp 1}} {
    global settings
    set process [dict get $settings $corner process]
    if {$vdd eq ""} {
        set vdd [dict get $settings $corner vdd]
    }
    set words "$corner ($process, $vdd V"
    if {$temp} {
        append words ", [dict get $settings $corner temp] °C"
    }
    return "$words)"
}

# Mismatch record: temperature coefficient after trim of each sample, and the run that made it
proc read_mismatch {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set column -1
    set values {}
    set source ""
    set corner ""
    foreach line $lines {
        if {[regexp {from the run of (commit \S+(?: with uncommitted changes)?) on (\d{4}-\d\d-\d\d)\.} $line -> made date]} {
            set source "$made, $date"
        }
        if {$corner eq ""} {
            regexp {\((tt, [0-9.]+ V)\)} $line -> corner
        }
        if {![string match |* $line]} {
            if {$column >= 0} {
                break
            }
            continue
        }
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {$column < 0} {
            set column [lsearch -exact $cells "TC after trim (ppm/C)"]
            if {$column >= 0 && [lindex $cells 0] ne "Sample"} {
                error "$path: the table of 'TC after trim (ppm/C)' does not start with Sample"
            }
            continue
        }
        if {[string match ---* [lindex $cells 0]]} {
            continue
        }
        set value [lindex $cells $column]
        if {![string is integer -strict [lindex $cells 0]] || ![string is double -strict $value] || $value eq ""} {
            error "$path: unparsed row '$line'"
        }
        lappend values $value
    }
    if {$column < 0 || [llength $values] == 0} {
        error "$path: no table with the column 'TC after trim (ppm/C)'"
    }
    if {$source eq ""} {
        error "$path: no line names the run that wrote it"
    }
    if {$corner eq ""} {
        error "$path: no line names its typical corner"
    }
    return [list $values $source $corner]
}
if {[catch {read_mismatch $record} mismatch]} {
    puts stderr "plots: $mismatch"
    exit 1
}
puts "plots: [llength [lindex $mismatch 0]] samples in $record, from the run of [lindex $mismatch 1]"

# Run record
file mkdir $folder
if {$again} {
    if {![file exists $folder/run.txt]} {
        puts stderr "plots: $folder/run.txt is missing; run without --again first"
        exit 1
    }
    set channel [open $folder/run.txt]
    lassign [split [string trim [read $channel]] \n] run date
    close $channel
    puts "plots: drawing from the run of $run on $date"
} else {
    set commit [exec git rev-parse --short HEAD]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set run "commit $commit"
    if {[exec git status --short --untracked-files=no] ne ""} {
        append run " with uncommitted changes"
    }
    set channel [open $folder/run.txt w]
    puts $channel [join [list $run $date] \n]
    close $channel
    puts "plots: $run, $date, $jobs runs at once, in $folder"
}
set run_line "run: $run, $date"

# Runs: bench and conditions (empty for the corner's own), longest first
# The code sweep is at 27 C, as the trim sweep rows are; the trim bench sets its own temperatures.
set cases {}
foreach {bench conditions} {plot_trim_codes temp=27 trim {} plot_startup vdd=2.5 plot_loop {} plot_psrr {} plot_noise {}} {
    foreach corner $corners {
        lappend cases ${bench}_$corner $bench $corner $conditions
    }
}

# Start one run
proc launch {} {
    global queue running config folder
    set queue [lassign $queue name bench corner conditions]
    set command [list signoff sim $config $bench --corner $corner --samples 0 -j 1 --out $folder/$name]
    if {$conditions ne ""} {
        lappend command --at $conditions
    }
    puts "plots: start $name"
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $name [clock seconds]]
    dict set running $name {}
}

# Gather what a run prints
# A run that signoff ends with an error, or with a row of the trim bench missed, stops the plots.
proc collect {channel name start} {
    global running folder failures
    dict append running $name [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel}]} {
        set status [lindex $::errorCode 2]
    }
    set handle [open $folder/$name.log w]
    puts -nonewline $handle [dict get $running $name]
    close $handle
    dict unset running $name
    if {$status ne "0"} {
        lappend failures $name
    }
    puts "plots: $name ended in [expr {[clock seconds] - $start}] s[expr {$status eq "0" ? "" : ", signoff exit $status"}]"
    set ::tick 1
}

if {!$again} {
    set started [clock seconds]
    set queue $cases
    set running [dict create]
    set failures {}
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < $jobs} {
            launch
        }
        vwait ::tick
    }
    puts "plots: simulations took [expr {([clock seconds] - $started + 30) / 60}] min"
    if {[llength $failures] > 0} {
        puts stderr "plots: [llength $failures] runs failed: [join $failures {, }]; see their logs in $folder"
        exit 1
    }
}

# Figures that signoff printed for a run: "bench corner: name=value, ..."
proc figures {name bench} {
    global folder
    set path $folder/$name.log
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$bench \[a-z_\]+\[^:\]*: (.*)\$" $text -> printed]} {
        error "$name printed no figures; see $path"
    }
    set found [dict create]
    foreach item [split $printed ,] {
        if {![regexp {^\s*([a-z_0-9]+)=([-+0-9.eE]+)\s*$} $item -> figure value]} {
            error "$name: unparsed figure '$item' in $path"
        }
        dict set found $figure $value
    }
    return $found
}

# One figure, refused if absent
proc figure {found name figure} {
    if {![dict exists $found $figure]} {
        error "$name printed no $figure"
    }
    return [dict get $found $figure]
}

# The run folder of one bench at one corner
proc run_folder {name bench corner} {
    global folder
    set matches [glob -nocomplain -types d $folder/$name/spec/$bench/$corner $folder/$name/spec/$bench/${corner}_*]
    if {[llength $matches] != 1} {
        error "$name: [llength $matches] run folders under $folder/$name/spec/$bench, not one"
    }
    return [lindex $matches 0]
}

# Trimmed output over temperature from the trim bench's log
proc read_trim {name corner} {
    set path [run_folder $name trim $corner]/command.log
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set temps {}
    set volts {}
    foreach line $lines {
        if {[regexp {^sweep: (-?[0-9]+) C\s+(\S+)\s+\S+ CPU-s$} $line -> temp volt]} {
            lappend temps $temp
            lappend volts $volt
        } elseif {[string match "sweep:*" $line] && ![string match "sweep: not by Newton alone:*" $line]} {
            error "$path: unparsed line '$line'"
        }
    }
    measure::numbers "$path temperatures" $temps
    measure::numbers "$path outputs" $volts
    if {[llength $temps] < 3 || [lindex $temps 0] != -40 || [lindex $temps end] != 105} {
        error "$path: the sweep does not run from -40 to 105 C"
    }
    return [list $temps $volts]
}


# Columns to a data file for gnuplot, one row a point
proc write_data {path columns} {
    set count [llength [lindex $columns 0]]
    foreach column $columns {
        if {[llength $column] != $count} {
            error "$path: columns of [llength $column] and $count values"
        }
    }
    set channel [open $path w]
    for {set index 0} {$index < $count} {incr index} {
        puts $channel [join [lmap column $columns {lindex $column $index}] " "]
    }
    close $channel
    return $path
}

# A number with its SI prefix
proc si {value unit} {
    foreach {scale prefix} {1e9 G 1e6 M 1e3 k 1 "" 1e-3 m 1e-6 µ} {
        if {abs($value) >= $scale} {
            return "[format %.3g [expr {$value / $scale}]] $prefix$unit"
        }
    }
    return "[format %.3g $value] $unit"
}

# Gnuplot settings shared by every plot; lines 1 to 3 are the corners
proc gnuplot_head {image title} {
    global run_line
    return [join [list \
        "set terminal pngcairo size 640,400 font 'DejaVu Sans,9' noenhanced" \
        "set encoding utf8" \
        "set output '$image'" \
        "set title \"$title\\n$run_line\" font 'DejaVu Sans,10'" \
        "set border 3 lc rgb '#606060'" \
        "set tics nomirror out scale 0.6 textcolor rgb '#303030'" \
        "set grid xtics ytics lc rgb '#e4e4e4' lw 1 dt solid" \
        "set key samplen 2.5 spacing 1.1 font 'DejaVu Sans,8'" \
        "set style line 1 lc rgb '#303030' lw 1.6" \
        "set style line 2 lc rgb '#1f6fb4' lw 1.6" \
        "set style line 3 lc rgb '#d0302a' lw 1.6" \
        "set style line 4 lc rgb '#303030' lw 1.2 dt 2" \
        "set style line 5 lc rgb '#1f6fb4' lw 1.2 dt 2" \
        "set style line 6 lc rgb '#d0302a' lw 1.2 dt 2" \
        "set style line 9 lc rgb '#909090' lw 1 dt 3"] \n]
}

# Draw one image from its gnuplot lines
proc draw {name lines} {
    global folder images
    file mkdir $folder/gnuplot
    set image $images/$name.png
    set script $folder/gnuplot/$name.gp
    set channel [open $script w]
    fconfigure $channel -encoding utf-8
    puts $channel [join $lines \n]
    close $channel
    file delete $image
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot failed on $script: $message"
    }
    if {![file exists $image] || [file size $image] == 0} {
        error "gnuplot wrote no $image"
    }
    puts "plots: wrote $image"
}

# Quoted name of a data file for gnuplot
proc quoted {path} {
    return "'[file normalize $path]'"
}

# Plots
proc draw_all {} {
    global folder corners settings mismatch run_line limits
    file mkdir $folder/data
    set style(tt) 1
    set style(slow_cold) 2
    set style(fast_hot) 3

    # Output over temperature after trim
    set curves {}
    foreach corner $corners {
        set name trim_$corner
        lassign [read_trim $name $corner] temps volts
        set found [figures $name trim]
        set code [figure $found $name code]
        set tc [figure $found $name tc_ppm]
        set low [tcl::mathfunc::min {*}$volts]
        set high [tcl::mathfunc::max {*}$volts]
        puts [format "plots: %s after trim at code %d: %.5f to %.5f V, %.2f mV span, %.2f ppm/C" \
            $corner $code $low $high [expr {($high - $low) * 1e3}] $tc]
        set data [write_data $folder/data/$name.dat [list $temps $volts]]
        lappend curves "[quoted $data] using 1:2 with linespoints ls $style($corner) pt 7 ps 0.4 title \"[corner_words $corner {} 0]: code $code, [format %.1f $tc] ppm/°C\""
    }
    draw trim_temperature [list [gnuplot_head doc/img/trim_temperature.png \
        "vref after trim at 27 °C against temperature: [join $corners {, }]"] \
        "set xlabel 'Temperature (°C)'" "set ylabel 'vref (V)'" "set format y '%.4f'" \
        "set xrange \[-40:105\]" "set xtics -40,20" "set key below maxrows 3" \
        "plot [join $curves {, }]"]

    # Temperature coefficient of the mismatch record
    lassign $mismatch values source typical
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {$count > 1 ? sqrt($sum / ($count - 1)) : 0.0}]
    set first [expr {int(floor([tcl::mathfunc::min {*}$values]))}]
    set last [expr {int(floor([tcl::mathfunc::max {*}$values]))}]
    set centres {}
    set counts {}
    for {set bin $first} {$bin <= $last} {incr bin} {
        set inside 0
        foreach value $values {
            incr inside [expr {$value >= $bin && $value < $bin + 1}]
        }
        lappend centres [expr {$bin + 0.5}]
        lappend counts $inside
    }
    set bar [spec_max $limits tc_trimmed]
    set data [write_data $folder/data/tc_mismatch.dat [list $centres $counts]]
    puts [format "plots: mismatch record: %d samples, mean %.2f, sigma %.2f ppm/C" $count $mean $sigma]
    set head [gnuplot_head doc/img/trim_tc_histogram.png \
        "Temperature coefficient after trim at 27 °C, $count mismatch samples, $typical"]
    regsub {\\n[^"]*"} $head "\\\\ndata: mismatch record of $source\\\\ndrawn at $::run, $::date\"" head
    draw trim_tc_histogram [list $head \
        "set xlabel 'Temperature coefficient after trim, box method, -40 to 105 °C (ppm/°C)'" "set ylabel 'Samples'" \
        "set xrange \[[expr {min($first, 0)}]:[expr {max($last + 2, int(ceil($bar)) + 1)}]\]" "set yrange \[0:[expr {[tcl::mathfunc::max {*}$counts] + 2}]\]" "set ytics 1" \
        "set style fill solid 0.55 border lc rgb '#1f6fb4'" "set boxwidth 0.9" "set key top right" \
        "set arrow from $bar, graph 0 to $bar, graph 1 nohead ls 9 lc rgb '#d0302a'" \
        "plot [quoted $data] using 1:2 with boxes lc rgb '#1f6fb4' title \"[format {mean %.2f, sigma %.2f ppm/°C} $mean $sigma]\", NaN with lines ls 9 lc rgb '#d0302a' title 'corner bar of the trimmed TC, $bar ppm/°C'"]

    # Output against trim code
    set curves {}
    foreach corner $corners {
        set name plot_trim_codes_$corner
        set path [run_folder $name plot_trim_codes $corner]/trim_codes.txt
        lassign [measure::read_columns $path 1] codes volts
        if {[llength $codes] != 128 || [lindex $codes 0] != 0 || [lindex $codes end] != 127} {
            error "$path: [llength $codes] codes, not 0 to 127"
        }
        set steps {}
        foreach before [lrange $volts 0 end-1] after [lrange $volts 1 end] {
            lappend steps [expr {($after - $before) * 1e3}]
        }
        set smallest [tcl::mathfunc::min {*}$steps]
        set largest [tcl::mathfunc::max {*}$steps]
        puts [format "plots: %s codes 0 to 127: %.5f to %.5f V, steps %.3f to %.3f mV%s" $corner \
            [lindex $volts 0] [lindex $volts end] $smallest $largest [expr {$smallest > 0 ? "" : ", NOT MONOTONIC"}]]
        set data [write_data $folder/data/$name.dat [list $codes $volts]]
        lappend curves "[quoted $data] using 1:2 with lines ls $style($corner) title \"[corner_words $corner {} 0]: steps [format {%.3f to %.3f} $smallest $largest] mV\""
    }
    draw trim_codes [list [gnuplot_head doc/img/trim_codes.png "vref against trim code at 27 °C: [join $corners {, }]"] \
        "set xlabel 'Trim code'" "set ylabel 'vref (V)'" "set format y '%.3f'" "set xrange \[0:127\]" \
        "set xtics 0,16 add ('127' 127)" "set key top left" \
        "set arrow from 64, graph 0 to 64, graph 1 nohead ls 9" "set label 'reset code 64' at 65, graph 0.06 textcolor rgb '#707070'" \
        "plot [join $curves {, }]"]

    # Start-up
    set curves {}
    set supplies {}
    foreach corner $corners {
        set name plot_startup_$corner
        set path [run_folder $name plot_startup $corner]/startup_curves.txt
        lassign [measure::read_columns $path 2] times vref vdda
        set settle [measure::settle_time $times $vref [lindex $vref end] 1e-3]
        puts [format "plots: %s start-up: vref %.4f V at %.0f µs, within 0.1%% after %.1f µs, peak %.4f V" $corner \
            [lindex $vref end] [expr {[lindex $times end] * 1e6}] [expr {$settle * 1e6}] [tcl::mathfunc::max {*}$vref]]
        set data [write_data $folder/data/$name.dat [list [lmap time $times {expr {$time * 1e6}}] $vref $vdda]]
        lappend curves "[quoted $data] using 1:2 with lines ls $style($corner) title \"vref [corner_words $corner 2.5]: within 0.1% after [format %.1f [expr {$settle * 1e6}]] µs\""
        lappend supplies "[quoted $data] using 1:3 with lines ls [expr {$style($corner) + 3}] notitle"
    }
    draw startup [list [gnuplot_head doc/img/startup.png "Start-up from a 10 µs supply ramp to 2.5 V: [join $corners {, }]"] \
        "set xlabel 'Time (µs)'" "set ylabel 'Voltage (V)'" "set xrange \[0:100\]" "set yrange \[0:2.8\]" \
        "set key at graph 0.98, graph 0.84 right top" "plot [join [concat $curves $supplies] {, }], NaN with lines ls 4 lc rgb '#707070' title 'vdda, dashed, in the same colours'"]

    # Supply rejection
    set curves {}
    foreach corner $corners {
        set name plot_psrr_$corner
        set path [run_folder $name plot_psrr $corner]/psrr_curve.txt
        lassign [measure::read_columns $path 1] frequencies ripple
        set psrr [figure [figures $name plot_psrr] $name psrr_db]
        puts [format "plots: %s supply rejection: %.1f dB at 10 kHz, %.1f dB at the worst" $corner $psrr \
            [expr {-[tcl::mathfunc::max {*}$ripple]}]]
        set data [write_data $folder/data/$name.dat [list $frequencies [lmap value $ripple {expr {-$value}}]]]
        lappend curves "[quoted $data] using 1:2 with lines ls $style($corner) title \"[corner_words $corner]: [format %.1f $psrr] dB at 10 kHz\""
    }
    draw psrr [list [gnuplot_head doc/img/psrr.png "Supply rejection against frequency: [join $corners {, }]"] \
        "set xlabel 'Frequency (Hz)'" "set ylabel 'Supply rejection (dB)'" "set logscale x" "set format x '%.0s%c'" \
        "set xrange \[10:1e8\]" "set mxtics 10" "set key top right" \
        "set arrow from 1e4, graph 0 to 1e4, graph 1 nohead ls 9" \
        "plot [join $curves {, }]"]

    # Output noise, an estimate from .noise
    set curves {}
    foreach corner $corners {
        set name plot_noise_$corner
        set path [run_folder $name plot_noise $corner]/noise_curve.txt
        lassign [measure::read_columns $path 1] frequencies density
        set found [figures $name plot_noise]
        if {[figure $found $name noise_10k_hz] != 10000} {
            error "$name: its 10 kHz point is at [figure $found $name noise_10k_hz] Hz"
        }
        set at_10k [figure $found $name noise_10k_nv]
        set low [figure $found $name noise_band_low_uv]
        set high [figure $found $name noise_band_high_uv]
        puts [format "plots: %s output noise: %.0f nV/sqrt(Hz) at 10 kHz, %.1f uV rms 0.1 to 10 Hz, %.1f uV rms 10 Hz to 100 kHz" \
            $corner $at_10k $low $high]
        set data [write_data $folder/data/$name.dat [list $frequencies $density]]
        lappend curves "[quoted $data] using 1:2 with lines ls $style($corner) title \"$corner: [format %.1f $low] µV rms 0.1-10 Hz, [format %.0f $high] µV rms 10 Hz-100 kHz\""
    }
    draw noise [list [gnuplot_head doc/img/noise.png "Output noise density, estimated by .noise: [join $corners {, }]"] \
        "set xlabel 'Frequency (Hz)'" "set ylabel 'Noise density (nV/√Hz)'" "set logscale xy" "set format x '%.0s%c'" \
        "set xrange \[0.1:1e7\]" "set mxtics 10" "set key top right" \
        "plot [join $curves {, }]"]

    # Loop gain of the core
    set gains {}
    set phases {}
    foreach corner $corners {
        set name plot_loop_$corner
        set path [run_folder $name plot_loop $corner]/loop_curve.txt
        lassign [measure::read_columns $path 2] frequencies magnitude phase
        set found [figures $name plot_loop]
        set crossover [figure $found $name crossover_hz]
        set margin [figure $found $name pm_deg]
        set gain_margin [figure $found $name gm_db]
        puts [format "plots: %s core loop: %.1f dB at DC, crossover %s, phase margin %.1f°, gain margin %.1f dB" $corner \
            [lindex $magnitude 0] [si $crossover Hz] $margin $gain_margin]
        set data [write_data $folder/data/$name.dat [list $frequencies $magnitude $phase]]
        lappend gains "[quoted $data] using 1:2 with lines ls $style($corner) title \"$corner: crossover [si $crossover Hz], phase margin [format %.0f $margin]°\""
        lappend phases "[quoted $data] using 1:3 with lines ls $style($corner) notitle"
    }
    set head [gnuplot_head doc/img/loop_core.png "x"]
    set title "Core loop gain at each corner's own supply and temperature: [join $corners {, }]\\n$run_line"
    regsub -line {^set title .*$} $head "unset title" head
    draw loop_core [list $head \
        "set multiplot layout 2,1 title \"$title\" font 'DejaVu Sans,10'" \
        "set logscale x" "set format x ''" "set xrange \[0.01:1e10\]" "set mxtics 10" "set xtics 100" \
        "set lmargin 10" "set rmargin 3" "set bmargin 0.5" "set tmargin 1" \
        "set ylabel 'Magnitude (dB)'" "set yrange \[-60:150\]" "set ytics 30" "set key top right" \
        "set arrow 1 from graph 0, first 0 to graph 1, first 0 nohead ls 9" \
        "plot [join $gains {, }]" \
        "unset arrow 1" "set format x '%.0s%c'" "set xlabel 'Frequency (Hz)'" "set tmargin 0.5" "set bmargin 3.2" \
        "set ylabel 'Phase (°)'" "set yrange \[-270:0\]" "set ytics 45" \
        "set arrow 2 from graph 0, first -180 to graph 1, first -180 nohead ls 9" \
        "plot [join $phases {, }]" "unset multiplot"]
}

# Upper bar of a specification row
proc spec_max {path row} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set name ""
    foreach line [split $text \n] {
        if {[regexp {^\[+(\w+)\]+} $line]} {
            set name ""
        } elseif {[regexp {^name = "(.*)"$} $line -> name]} {
        } elseif {$name eq $row && [regexp {^max = ([0-9.]+)$} $line -> bar]} {
            return $bar
        }
    }
    error "$path: row $row has no max"
}

if {[catch draw_all message]} {
    puts stderr "plots: $message"
    exit 1
}
puts "plots: done; images in $images, data in $folder/data"
