# Tests of the kit-rule script on small layouts drawn here

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set work [makeDirectory rules_layouts]
if {![info exists ::env(PYTHON_EXE)] || ![file executable $::env(PYTHON_EXE)] || ![info exists ::env(PDK_ROOT)]} {
    puts "rules.test: PYTHON_EXE (a Python with the klayout module) and PDK_ROOT must be set"
    exit 1
}

# Layer numbers from the kit's KLayout rule deck, as the script reads them
proc kit_layer {name} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech/klayout/tech/drc/rule_decks/layers_def.drc]
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp -line "^${name}_drw\\s*=\\s*get_polygons\\((\\d+),\\s*(\\d+)\\)" $text -> layer datatype]} {
        error "no ${name}_drw in $path"
    }
    return "$layer, $datatype"
}

# Layout of boxes {layer x1 y1 x2 y2} in um, written by KLayout's Python module
proc gds {name boxes} {
    set path [file join $::work $name.gds]
    set lines [list "import klayout.db as db" "ly = db.Layout()" "ly.dbu = 0.001" "top = ly.create_cell('$name')"]
    foreach box $boxes {
        lassign $box layer x1 y1 x2 y2
        lappend lines "top.shapes(ly.layer([kit_layer $layer])).insert(db.DBox($x1, $y1, $x2, $y2))"
    }
    lappend lines "ly.write('$path')"
    set script [file join $::work $name.py]
    set f [open $script w]
    puts $f [join $lines \n]
    close $f
    exec $::env(PYTHON_EXE) $script
    return $path
}

# Exit code and the count of one rule, or of the whole run
proc rules {path {rule rules} {kit ihp-sg13g2}} {
    set code 0
    if {[catch {exec $::env(PYTHON_EXE) [file join $::root scripts rules.py] --kit $kit $path} output options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    set count none
    regexp -line "^[string map {. \\.} $rule]: (\\d+) violations" $output -> count
    return [list $code $count]
}

# LU.b: an N+ box of 1 um and a tie of 1 um at a given gap
proc lu {name gap {extra {}}} {
    set tie [expr {$gap > 0 ? [list activ [expr {1 + $gap}] 0 [expr {2 + $gap}] 1] : [list activ [expr {$gap - 1}] 0 $gap 1]}]
    set boxes [list {activ 0 0 1 1} $tie [concat psd [lrange $tie 1 end]]]
    rules [gds $name [concat $boxes $extra]] LU.b
}

test lu-near "a tie 15 um to the right reaches the N+ area" -body {
    lu lu_near 15
} -result {0 0}

test lu-far-right "a tie 25 um to the right leaves the N+ area alone" -body {
    lu lu_far_right 25
} -result {1 1}

test lu-far-left "a tie 25 um to the left leaves the N+ area alone" -body {
    lu lu_far_left -25
} -result {1 1}

test lu-near-left "a tie 15 um to the left reaches the N+ area" -body {
    lu lu_near_left -15
} -result {0 0}

test lu-part "an N+ strip whose far end is 30 um from the tie fails" -body {
    rules [gds lu_part {{activ 0 0 30 1} {activ -1 0 -0.5 1} {psd -1 0 -0.5 1}}] LU.b
} -result {1 1}

test lu-nwell "N+ inside NWell needs no substrate tie" -body {
    lu lu_nwell 40 {{nwell -2 -2 3 3}}
} -result {0 0}

test lu-corner "a tie 15 um away on each axis is 21.2 um away" -body {
    rules [gds lu_corner {{activ 0 0 1 1} {activ 16 16 17 17} {psd 16 16 17 17}}] LU.b
} -result {1 1}

# Wide-metal spacing: line a at x 0 of width wa, line b at wa + gap of width wb, both run long
proc pair {name layer wa gap wb run {rule M1.e}} {
    set xb [expr {$wa + $gap}]
    rules [gds $name [list [list $layer 0 0 $wa $run] [list $layer $xb 0 [expr {$xb + $wb}] $run]]] $rule
}

test m1-wide-narrow "0.2 um from a 0.5 um Metal1 line fails" -body {
    pair m1_wide_narrow metal1 0.5 0.2 0.2 2
} -result {1 1}

test m1-narrow-wide "0.2 um from a 0.5 um Metal1 line fails, narrow line first" -body {
    pair m1_narrow_wide metal1 0.2 0.2 0.5 2
} -result {1 1}

test m1-both-wide "0.2 um between two 0.5 um Metal1 lines fails" -body {
    pair m1_both_wide metal1 0.5 0.2 0.5 2
} -result {1 1}

test m1-spaced "0.22 um from a 0.5 um Metal1 line passes" -body {
    pair m1_spaced metal1 0.5 0.22 0.2 2
} -result {0 0}

test m1-narrow "0.2 um between 0.3 um Metal1 lines passes" -body {
    pair m1_narrow metal1 0.3 0.2 0.3 2
} -result {0 0}

test m1-short "a parallel run of 0.8 um passes" -body {
    pair m1_short metal1 0.5 0.2 0.2 0.8
} -result {0 0}

test m2-wide "0.23 um from a 0.4 um Metal2 line fails" -body {
    pair m2_wide metal2 0.4 0.23 0.2 2 M2.e
} -result {1 1}

test m2-wide-second "0.23 um from a 0.4 um Metal2 line fails, narrow line first" -body {
    pair m2_wide_second metal2 0.2 0.23 0.4 2 M2.e
} -result {1 1}

test m2-width "0.23 um between 0.39 um Metal2 lines passes" -body {
    pair m2_width metal2 0.39 0.23 0.39 2 M2.e
} -result {0 0}

test m5-wide "0.23 um from a 0.4 um Metal5 line fails" -body {
    pair m5_wide metal5 0.4 0.23 0.2 2 M5.e
} -result {1 1}

test m3-huge "0.5 um between 11 um Metal3 lines over 12 um fails" -body {
    pair m3_huge metal3 11 0.5 11 12 M3.f
} -result {1 1}

test m3-huge-spaced "0.6 um between 11 um Metal3 lines passes" -body {
    pair m3_huge_spaced metal3 11 0.6 11 12 M3.f
} -result {0 0}

test m3-huge-short "0.5 um between 11 um Metal3 lines over 9 um passes" -body {
    pair m3_huge_short metal3 11 0.5 11 9 M3.f
} -result {0 0}

test m1-huge-narrow "0.5 um from an 11 um Metal1 line to a 0.2 um line over 12 um fails" -body {
    pair m1_huge_narrow metal1 0.2 0.5 11 12 M1.f
} -result {1 1}

test tm2-wide "4 um beside a 6 um TopMetal2 line over 60 um fails" -body {
    pair tm2_wide topmetal2 6 4 2 60 TM2.bR
} -result {1 1}

test tm2-wide-second "4 um beside a 6 um TopMetal2 line fails, narrow line first" -body {
    pair tm2_wide_second topmetal2 2 4 6 60 TM2.bR
} -result {1 1}

test tm2-spaced "5 um beside a 6 um TopMetal2 line passes" -body {
    pair tm2_spaced topmetal2 6 5 2 60 TM2.bR
} -result {0 0}

test tm2-short "4 um beside a 6 um TopMetal2 line over 40 um passes" -body {
    pair tm2_short topmetal2 6 4 2 40 TM2.bR
} -result {0 0}

test clean-total "a clean layout exits 0 with no violation" -body {
    rules [gds clean {{activ 0 0 1 1} {activ 3 0 4 1} {psd 3 0 4 1} {metal1 0 0 0.5 5} {metal1 1 0 1.5 5}}]
} -result {0 0}

test missing "a missing layout fails" -body {
    lindex [rules [file join $work nosuch.gds]] 0
} -result 2

test garbled "a garbled layout fails" -body {
    lindex [rules [makeFile "not a layout" garbled.gds]] 0
} -result 2

test nokit "a kit with no layer definitions fails" -body {
    lindex [rules [gds nokit {{metal1 0 0 1 1}}] rules nokit] 0
} -result 2

cleanupTests
