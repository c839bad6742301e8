#!/usr/bin/env tclsh
# Mismatch record: TC after trim, departure and I_COMP at 105 C for 30 samples

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build mismatch]
set samples 30
set cores [expr {[llength $argv] > 0 ? [lindex $argv 0] : 8}]
set names {tc_ppm departure_mv icomp_105_na error_untrimmed_pct code}

# Commit of the run, read before it starts
set commit [string trim [exec git -C $root rev-parse --short HEAD]]
if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
    append commit " with uncommitted changes"
}

# Every sample through signoff, typical corner, extracted core
puts "mismatch: $samples samples of the trim bench at typical, each swept over temperature"
file delete -force $out
set status [catch {exec signoff sim [file join $root benches mismatch.toml] record --corner tt --samples $samples \
    -j $cores --out $out >@ stdout 2>@ stderr} message]
if {$status} {
    puts "mismatch: signoff sim ended with an error: $message"
}

# Figures of each sample from its log
set table {}
for {set sample 1} {$sample <= $samples} {incr sample} {
    set folder [file join $out spec record tt_sample_$sample]
    set text ""
    foreach path [glob -nocomplain -directory $folder *.log] {
        set channel [open $path]
        append text [read $channel] \n
        close $channel
    }
    set row [list $sample]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            error "mismatch: sample $sample printed no $name (see $folder)"
        }
        lappend row $value
    }
    lappend table $row
    puts [format "mismatch: sample %2d  TC %.2f ppm/C  departure %.3f mV  I_COMP %.1f nA  untrimmed %+.3f%%  code %d" {*}$row]
}

# Mean, sigma and worst of each figure
proc statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}] [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}
set summary {}
foreach name {tc_ppm departure_mv icomp_105_na error_untrimmed_pct} column {1 2 3 4} {
    set values {}
    foreach row $table {
        lappend values [lindex $row $column]
    }
    dict set summary $name [statistics $values]
    puts [format "mismatch: %s mean %.4g sigma %.4g least %.4g greatest %.4g" $name {*}[dict get $summary $name]]
}

# Record for doc/mismatch.md
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set lines [list "# Mismatch record" "" \
    "This record shows how the trimmed reference spreads over mismatch at typical (tt, 3.3 V). Each of $samples fixed-seed samples is trimmed by the tester's code search at 27 C, then swept from -40 to 105 C in 15 C steps at that code, on the extracted drawn core. It is a make target (\`make mismatch\`, scripts/mismatch.tcl) and not a CI row, because it takes about [expr {$samples * 19}] whole-circuit operating points." "" \
    "Written by scripts/mismatch.tcl from the run of commit $commit on $date." "" \
    "| Sample | TC after trim (ppm/C) | Largest departure from 1.2 V (mV) | I_COMP at 105 C (nA) | Error before trim (%) | Code |" \
    "|---|---|---|---|---|---|"]
foreach row $table {
    lappend lines [format "| %d | %.2f | %.3f | %.1f | %+.3f | %d |" {*}$row]
}
lappend lines "" "| Figure | Mean | Sigma | Least | Greatest |" "|---|---|---|---|---|"
foreach {name words} {tc_ppm "TC after trim (ppm/C)" departure_mv "Largest departure (mV)" \
        icomp_105_na "I_COMP at 105 C (nA)" error_untrimmed_pct "Error before trim (%)"} {
    lappend lines [format "| %s | %.4g | %.4g | %.4g | %.4g |" $words {*}[dict get $summary $name]]
}
# Sections after the record's own are kept
set path [file join $root doc mismatch.md]
set kept {}
if {[file exists $path]} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set start [lsearch -glob [split $text \n] "## *"]
    if {$start >= 0} {
        set kept [list "" {*}[split [string trimright [join [lrange [split $text \n] $start end] \n] \n] \n]]
    }
}
set channel [open $path w]
puts $channel [join [concat $lines $kept] \n]
close $channel
puts "mismatch: wrote doc/mismatch.md"
