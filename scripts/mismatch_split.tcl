#!/usr/bin/env tclsh
# Mismatch record split by block

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spread.tcl]
set out [file join $root build mismatch_split]
set config [file join $root benches mismatch.toml]
set names {tc_ppm departure_mv icomp_105_na error_untrimmed_pct code}

# Options: -samples N, -j N (ngspice processes at once), -keep (reuse finished runs), -out FOLDER (build/mismatch_split),
# -first BENCH,BENCH (run those benches before the other groups)
set samples 30
set cores 3
set keep 0
set first {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set option [lindex $argv $index]
    switch -- $option {
        -samples - -j {
            set value [lindex $argv [incr index]]
            if {![string is integer -strict $value] || $value < ($option eq "-j" ? 1 : 2)} {
                error "mismatch_split: $option takes a whole number, not '$value'"
            }
            set [expr {$option eq "-j" ? "cores" : "samples"}] $value
        }
        -keep {
            set keep 1
        }
        -out {
            set out [file normalize [lindex $argv [incr index]]]
        }
        -first {
            set first [split [lindex $argv [incr index]] ,]
        }
        default {
            error "mismatch_split: unknown option '$option'"
        }
    }
}

# Commit of the run, read before it starts; commits holds those of the runs used
# Changes to what the runs simulate mark it; those to the documents do not.
set simulated {benches layout spice xschem Makefile scripts :!scripts/mismatch_split.tcl}
set commit [string trim [exec git -C $root rev-parse --short HEAD]]
set commits [dict create]
if {[exec git -C $root status --porcelain --untracked-files=no -- {*}$simulated] ne ""} {
    append commit " with uncommitted changes"
}

# Groups: the split benches of the record's configuration and the cells they keep mismatch in
set channel [open $config]
set text [read $channel]
close $channel
set groups {}
foreach {match bench cells} [regexp -all -inline {name = "(split_\w+)"\s*\ncommand = "[^"]*--mismatch-in (\S+)"} $text] {
    if {$cells ne "none"} {
        lappend groups $bench [split $cells ,]
    }
}
if {[llength $groups] == 0} {
    error "mismatch_split: $config has no split bench"
}
foreach bench $first {
    if {![dict exists $groups $bench]} {
        error "mismatch_split: -first names $bench, which is not a split bench"
    }
}

# Figures of one sample, or nothing while it runs
proc finished {bench folder sample} {
    global names
    set where [expr {$sample ? "tt_sample_$sample" : "tt"}]
    if {[catch {spread::sample [file join $folder spec $bench $where] $names} row]} {
        return {}
    }
    return $row
}

# Progress line of one sample
proc report {bench sample count row} {
    puts [format "mismatch_split: %s sample %d of %d  TC %.2f ppm/C  departure %.3f mV  I_COMP %.1f nA  untrimmed %+.3f%%  code %d" \
        $bench $sample $count {*}$row]
}

# Output of signoff while it runs
proc relay {pipe} {
    if {[gets $pipe line] >= 0} {
        puts $line
    } elseif {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        set ::failed [catch {close $pipe} ::message]
        set ::wake done
    }
}

# One signoff run; with -keep, a run that signoff finished is kept while nothing it simulates changed since its commit
# folder names the run's folder under the output folder, the bench's name unless given
proc run {bench count {folder ""}} {
    global out config cores commit keep names root commits simulated
    set folder [file join $out [expr {$folder eq "" ? $bench : $folder}]]
    set stamp [file join $folder commit.txt]
    if {$keep && [file exists $stamp]} {
        set channel [open $stamp]
        lassign [string trim [read $channel]] stamped counted
        close $channel
        if {$counted == $count && ![string match "* *" $commit]
                && ![catch {exec git -C $root diff --quiet $stamped HEAD -- {*}$simulated}]} {
            puts "mismatch_split: $bench kept from its run of commit $stamped"
            dict set commits $stamped 1
            return $folder
        }
    }
    dict set commits $commit 1
    file delete -force $folder
    set started [clock seconds]
    puts "mismatch_split: $bench, [expr {$count ? "$count samples" : "nominal"}], $cores at once"

    # Each sample reported as it ends
    set pipe [open "|signoff sim $config $bench --corner tt --samples $count -j $cores --out $folder 2>@1" r]
    fconfigure $pipe -blocking 0 -buffering line
    fileevent $pipe readable [list relay $pipe]
    set reported {}
    set ::wake ""
    while {$::wake ne "done"} {
        set timer [after 15000 {set ::wake tick}]
        vwait ::wake
        after cancel $timer
        for {set sample 1} {$sample <= $count} {incr sample} {
            if {$sample ni $reported} {
                set row [finished $bench $folder $sample]
                if {$row ne ""} {
                    report $bench $sample $count $row
                    lappend reported $sample
                }
            }
        }
    }
    if {$::failed} {
        puts "mismatch_split: signoff sim of $bench ended with an error: $::message"
    }
    puts "mismatch_split: $bench took [expr {([clock seconds] - $started) / 60}] min"
    set channel [open $stamp w]
    puts $channel "[expr {[string match "* *" $commit] ? "uncommitted" : $commit}] $count"
    close $channel
    return $folder
}

# Figures of every sample of a run; a sample that printed none (a failed simulation) is an empty row
proc figures {bench folder count} {
    global failures
    set table {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set row [finished $bench $folder $sample]
        if {$row eq ""} {
            puts "mismatch_split: $bench sample $sample printed no figures; see [file join $folder spec $bench tt_sample_$sample]"
            dict lappend failures $bench $sample
        }
        lappend table $row
    }
    if {[llength [lsearch -all -inline -not -exact $table {}]] < 2} {
        error "mismatch_split: $bench has fewer than 2 samples with figures"
    }
    return $table
}

# One column of a table, failed samples left out
proc column {table index} {
    set values {}
    foreach row [lsearch -all -inline -not -exact $table {}] {
        lappend values [lindex $row $index]
    }
    return $values
}

# Check: all cells nominal gives the nominal figures
puts "mismatch_split: check that a run with every cell nominal gives the nominal figures"
set nominal [spread::sample [file join [run record 0 nominal] spec record tt] $names]
set failures [dict create]
set none [figures split_none [run split_none 2] 2]
if {[dict size $failures] > 0} {
    error "mismatch_split: the run with every cell nominal failed"
}
foreach row $none {
    foreach name $names value $row reference $nominal {
        if {abs($value - $reference) > 1e-3 * max(abs($reference), 1e-3)} {
            error "mismatch_split: with every cell nominal, $name is $value against $reference nominal"
        }
    }
}
puts [format "mismatch_split: nominal TC %.3f ppm/C, I_COMP %.2f nA, untrimmed %+.4f%%; every cell nominal gives the same" \
    [lindex $nominal 0] [lindex $nominal 2] [lindex $nominal 3]]

# Groups, then the whole record
set tables [dict create]
foreach bench [concat $first [lsearch -all -inline -not -regexp [dict keys $groups] "^([join [concat $first x] |])\$"]] {
    dict set tables $bench [figures $bench [run $bench $samples] $samples]
}
set tables [dict merge [dict map {bench cells} $groups {dict get $tables $bench}] $tables]
dict set tables record [figures record [run record $samples] $samples]

# Check: every group's sample differs from the whole record's and from nominal
foreach {bench cells} $groups {
    foreach row [dict get $tables $bench] whole [dict get $tables record] {
        if {$row eq "" || $whole eq ""} {
            continue
        }
        if {[lindex $row 0] == [lindex $whole 0] && [lindex $row 3] == [lindex $whole 3]} {
            error "mismatch_split: a sample of $bench equals the whole record's"
        }
        if {abs([lindex $row 3] - [lindex $nominal 3]) < 1e-6} {
            puts "mismatch_split: note: a sample of $bench has the nominal error before trim"
        }
    }
}

# Statistics: TC after trim, error before trim, I_COMP at 105 C
set summary [dict create]
foreach bench [concat [dict keys $groups] record] {
    set table [dict get $tables $bench]
    lassign [spread::statistics [column $table 0]] tc_mean tc_sigma tc_least tc_worst
    lassign [spread::statistics [column $table 3]] error_mean error_sigma
    lassign [spread::statistics [column $table 2]] icomp_mean icomp_sigma
    dict set summary $bench [list $tc_mean $tc_sigma $tc_worst $error_sigma $icomp_mean $icomp_sigma]
    puts [format "mismatch_split: %s  TC mean %.3f sigma %.3f worst %.2f ppm/C  untrimmed sigma %.3f%%  I_COMP mean %.1f sigma %.1f nA" \
        $bench $tc_mean $tc_sigma $tc_worst $error_sigma $icomp_mean $icomp_sigma]
}
foreach index {1 3 5} {
    set sigmas {}
    foreach bench [dict keys $groups] {
        lappend sigmas [lindex [dict get $summary $bench] $index]
    }
    dict set rss $index [spread::rss $sigmas]
}
set total [expr {[dict get $rss 1] ** 2}]
puts [format "mismatch_split: root sum of squares  TC sigma %.3f ppm/C  untrimmed sigma %.3f%%  I_COMP sigma %.1f nA" \
    [dict get $rss 1] [dict get $rss 3] [dict get $rss 5]]

# Section of doc/mismatch.md
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set lines [list \
    "The same record with mismatch in one group of cells at a time and every other cell nominal shows which block sets the spread. Run it with \`make mismatch_split\` (scripts/mismatch_split.tcl, benches split_* of the record's configuration); at 1 to 2 CPU-minutes a sample, $samples samples a group take about [format %.1f [expr {($samples * ([llength $groups] / 2 + 1) + 3) * 1.5 / 60 / $cores}]] hours on $cores cores." \
    "" \
    "Each split bench runs the record's trim and sweep on a copy of the cells in which the other cells are nominal: their MOS, npn and MIM devices take mm_ok=0 on the instance, and their resistors are the nominal library's rppd, because the kit's mismatch resistors keep one sigma of shift with mm_ok=0 (nsmm = gauss(1, 1, 0) = 1). A .param mm_ok=0 in an enclosing subcircuit does not reach the devices, since each device's own default mm_ok=1 wins. Nominal devices draw nothing, so seed k falls on other devices than in the whole record's sample k: compare the statistics, not the samples. The root sum of squares takes the groups as independent, which they are, and the figures as linear in the offsets; where the groups' sum falls short of the whole record's sigma, the blocks' offsets act together, not each alone." \
    "" \
    "Written by scripts/mismatch_split.tcl on $date from the runs of [expr {[dict size $commits] > 1 ? "commits [join [dict keys $commits] {, }] (the same circuit and benches)" : "commit [dict keys $commits]"}], $samples samples a group, the whole record rerun with them. With every cell nominal the run gives the nominal figures: TC after trim [format %.3f [lindex $nominal 0]] ppm/C, I_COMP at 105 C [format %.1f [lindex $nominal 2]] nA, error before trim [format %+.3f [lindex $nominal 3]]%." \
    "" \
    "| Mismatch in | Samples | TC after trim, mean (ppm/C) | TC sigma (ppm/C) | TC worst (ppm/C) | Share of the groups' TC variance (%) | Error before trim, sigma (%) | I_COMP at 105 C, mean (nA) | I_COMP sigma (nA) |" \
    "|---|---|---|---|---|---|---|---|---|"]
# Samples with figures, of those run
proc counted {bench} {
    global tables
    set table [dict get $tables $bench]
    return "[llength [lsearch -all -inline -not -exact $table {}]] of [llength $table]"
}
foreach {bench cells} $groups {
    lassign [dict get $summary $bench] tc_mean tc_sigma tc_worst error_sigma icomp_mean icomp_sigma
    lappend lines [format "| %s | %s | %.2f | %.2f | %.2f | %.0f | %.3f | %.1f | %.1f |" [join $cells ", "] [counted $bench] \
        $tc_mean $tc_sigma $tc_worst [expr {100 * $tc_sigma ** 2 / $total}] $error_sigma $icomp_mean $icomp_sigma]
}
lappend lines [format "| Root sum of squares of the groups | | | %.2f | | 100 | %.3f | | %.1f |" \
    [dict get $rss 1] [dict get $rss 3] [dict get $rss 5]]
lassign [dict get $summary record] tc_mean tc_sigma tc_worst error_sigma icomp_mean icomp_sigma
lappend lines [format "| Every cell (whole record) | %s | %.2f | %.2f | %.2f | | %.3f | %.1f | %.1f |" \
    [counted record] $tc_mean $tc_sigma $tc_worst $error_sigma $icomp_mean $icomp_sigma]
lappend lines [format "| No cell (nominal) | 1 | %.2f | | | | | %.1f | |" [lindex $nominal 0] [lindex $nominal 2]]

# Largest share, and the curvature chain against the amplifier
set largest ""
foreach {bench cells} $groups {
    if {$largest eq "" || [lindex [dict get $summary $bench] 1] > [lindex [dict get $summary $largest] 1]} {
        set largest $bench
    }
}
lappend lines "" [format "The largest share of the groups' TC variance is that of %s: a TC sigma of %.2f of the groups' %.2f ppm/C. The groups' root sum of squares is %.0f%% of the whole record's TC sigma (%.2f ppm/C), %.0f%% of its sigma of the error before trim and %.0f%% of its I_COMP sigma." \
    [join [dict get $groups $largest] ", "] [lindex [dict get $summary $largest] 1] [dict get $rss 1] \
    [expr {100 * [dict get $rss 1] / [lindex [dict get $summary record] 1]}] [lindex [dict get $summary record] 1] \
    [expr {100 * [dict get $rss 3] / [lindex [dict get $summary record] 3]}] \
    [expr {100 * [dict get $rss 5] / [lindex [dict get $summary record] 5]}]]
if {[dict size $failures] > 0} {
    set words {}
    dict for {bench list} $failures {
        lappend words "$bench [join $list {, }]"
    }
    lappend lines "" "Samples left out because their simulation failed (see the run's log of each): [join $words {; }]."
}

set path [file join $root doc mismatch.md]
set channel [open $path]
set text [read $channel]
close $channel
set channel [open $path w]
puts -nonewline $channel [spread::section $text "Split by block" $lines]
close $channel
puts "mismatch_split: wrote the section Split by block of doc/mismatch.md"
