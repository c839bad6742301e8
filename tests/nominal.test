# Tests of the nominal copy of a netlist

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts nominal.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]
set kit [file join $cases kit]
set channel [open [file join $cases split_cells.spice]]
set cells [read $channel]
close $channel

# Lines of one cell in a rewritten text
proc cell_lines {text cell} {
    set inside 0
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\.subckt $cell " $line]} {
            set inside 1
        } elseif {$inside && [string match .ends* $line]} {
            set inside 0
        } elseif {$inside} {
            lappend found $line
        }
    }
    return $found
}

# Kit
test kit-kinds "a gated device, a resistor that needs a copy, a plain one" -body {
    set devices [nominal::kit $kit]
    list [dict get $devices nmos] [lindex [dict get $devices rpoly] 0] \
        [file tail [lindex [dict get $devices rpoly] 1]] [dict get $devices cwire]
} -result {gated copy devices_mod.lib plain}

test kit-missing "a folder without model files fails" -body {
    nominal::kit $cases
} -returnCodes error -match glob -result "*no model files*"

# Rewrite
test rewrite-known "the nominal cell's devices take mm_ok=0 or the nominal copy; the kept cell is untouched" -body {
    lassign [nominal::rewrite $cells {bias} $kit] text counts
    list [cell_lines $text amp] [cell_lines $text bias] $counts
} -result {{{XM1 a b vss vss nmos w=2u l=1u mm_ok=0} {XM2 b b vss vss nmos w=2u l=1u mm_ok=0} {XR1 a b vss rpoly_nominal l=4u} {XC1 a vss cwire c=1f}} {{XM1 a a vss vss nmos w=1u l=1u} {XR1 a vss vss rpoly l=2u}} {amp 3 top 0}}

test rewrite-other "the other cell kept gives the other answer" -body {
    lassign [nominal::rewrite $cells {amp} $kit] text counts
    list [llength [regexp -all -inline mm_ok=0 $text]] [llength [regexp -all -inline {rpoly_nominal l} $text]] $counts
} -result {1 1 {bias 2 top 0}}

test rewrite-copy "the nominal copy comes from the nominal library, renamed" -body {
    lassign [nominal::rewrite $cells {} $kit] text counts
    list [regexp {\.subckt rpoly_nominal 1 2 bn} $text] [regexp {sw_mman=0} $text] [regexp {sw_mman=1} $text] \
        [regexp {\.ends rpoly_nominal} $text] $counts
} -result {1 1 0 1 {amp 3 bias 2 top 0}}

test rewrite-all "keeping every cell changes nothing but the joined lines" -body {
    lassign [nominal::rewrite $cells {amp bias top} $kit] text counts
    list [regexp {mm_ok=0|_nominal} $text] $counts
} -result {0 {}}

test rewrite-case "cell names are not case-sensitive" -body {
    lassign [nominal::rewrite $cells {BIAS} $kit] text counts
    dict keys $counts
} -result {amp top}

test rewrite-unknown-cell "a kept cell that is not in the netlist fails" -body {
    nominal::rewrite $cells {amp nocell} $kit
} -returnCodes error -match glob -result "*cell nocell is not in the netlist"

test rewrite-unknown-device "a call of an unknown subcircuit fails" -body {
    set channel [open [file join $cases split_unknown.spice]]
    set text [read $channel]
    close $channel
    nominal::rewrite $text {} $kit
} -returnCodes error -match glob -result "*calls mystery*"

test rewrite-nosubckt "a netlist without subcircuits fails" -body {
    set channel [open [file join $cases split_nosubckt.spice]]
    set text [read $channel]
    close $channel
    nominal::rewrite $text {} $kit
} -returnCodes error -match glob -result "*no subcircuit"

# Models folder
test folder-known "the folder of the first library a header calls" -body {
    nominal::models_folder [makeFile "* tt sample 1\n.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch\n.option seed=1" header.spice]
} -cleanup {removeFile header.spice} -result /kit/models

test folder-none "a header without a library fails" -body {
    nominal::models_folder [makeFile "* tt sample 1\n.option seed=1" header.spice]
} -cleanup {removeFile header.spice} -returnCodes error -match glob -result "*calls no model library"

cleanupTests
