#!/usr/bin/env tclsh
# Wiring budgets of the drawn core

source [file join [file dirname [info script]] netlist.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] kit.tcl]
set folder [kit::folder budgets]
set extracted [file join $kit::root build extracted]

# Limits of the plan's budget table
set limits {
    r1_wiring_ohm     5
    ab_path_ohm       5
    pg_ground_pct     1.5
    ab_cap_ff         5
}

# Fresh extraction of each drawn cell
foreach cell {npn_array core_res error_amp} {
    puts "budgets: extracting $cell"
    if {[catch {exec signoff extract [file join $kit::root signoff $cell.toml] $cell 2>@1} output]} {
        puts $output
        error "budgets: extraction of $cell failed"
    }
}
foreach cell {npn_array core_res error_amp} {
    set path($cell) [file join $extracted $cell.spice]
    if {![file exists $path($cell)]} {
        error "budgets: $path($cell) is missing"
    }
}

# Resistors of core_res, schematic against extracted, at typical
puts "budgets: core resistors, schematic against extracted"
set text [netlist::read $path(core_res)]
set renamed [netlist::rename_subckt $text core_res core_res_extracted]
set channel [open [file join $folder core_res_extracted.spice] w]
puts $channel $renamed
close $channel
set lines [list "core_res wiring" {*}[kit::header tt] ".include [file join $folder core_res_extracted.spice]" \
    ".option reltol=1e-7 abstol=1e-16 vntol=1e-10"]
foreach {tag cell} {s core_res e core_res_extracted} {
    lappend lines "x$tag ${tag}_ref ${tag}_top ${tag}_a ${tag}_b ${tag}_n ${tag}_q 0 $cell" \
        "V${tag}ref ${tag}_ref 0 1.2" "V${tag}top ${tag}_top 0 0.87" "V${tag}a ${tag}_a 0 0.67" \
        "V${tag}b ${tag}_b 0 0.69" "V${tag}n ${tag}_n 0 0.67" "V${tag}q ${tag}_q 0 0.615"
}
lappend lines ".control" "op"
foreach tag {s e} {
    lappend lines "let r2a_$tag = 0.2 / i(V${tag}a)" "let r2b_$tag = 0.18 / i(V${tag}b)" "let r1_$tag = 0.055 / i(V${tag}q)"
}
lappend lines "print r2a_s r2b_s r1_s r2a_e r2b_e r1_e" ".endc"
set output [kit::run $folder core_res_wiring $lines]
lassign [measure::values $output {r2a_s r2b_s r1_s r2a_e r2b_e r1_e}] r2a_s r2b_s r1_s r2a_e r2b_e r1_e
# Unit heads scale with the unit count and cancel in every ratio, so wiring is taken from the ratios
set core_res_r1 [expr {abs($r1_s * (($r2b_e / $r1_e) / ($r2b_s / $r1_s) - 1))}]
set core_res_ab [expr {abs($r2b_s * (($r2b_e / $r2a_e) / ($r2b_s / $r2a_s) - 1))}]
puts [format "budgets: R1 %.2f ohm extracted against %.2f, R2a %.2f against %.2f, R2b %.2f against %.2f" \
    $r1_e $r1_s $r2a_e $r2a_s $r2b_e $r2b_s]

# npn_array's own metal from the ports to the diodes, measured on its GDS
# Its extraction carries capacitance only, so the script solves the drawn metal and vias as a resistor grid.
puts "budgets: npn_array wiring from its GDS"
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
if {[catch {exec $python [file join $kit::root scripts npn_paths.py] [file join $kit::root build gds npn_array.gds] 2>@1} output]} {
    puts $output
    error "budgets: npn_paths.py failed on npn_array"
}
puts $output
set npn [dict create]
foreach name {npn_a_path_ohm npn_b_path_ohm npn_a_emitter_ohm npn_b_emitter_ohm npn_ab_path_ohm} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
        error "budgets: npn_paths.py printed no $name"
    }
    dict set npn $name $value
}
set figures(ab_path_ohm) [expr {$core_res_ab + [dict get $npn npn_ab_path_ohm]}]
# The B diode's own wiring is in series with R1 as well
set figures(r1_wiring_ohm) [expr {$core_res_r1 + [dict get $npn npn_b_path_ohm] + [dict get $npn npn_b_emitter_ohm]}]
puts [format "budgets: A against B %.3f ohm in core_res and %.3f ohm in npn_array (A %.3f + %.3f, B %.3f + %.3f, collector + emitter)" \
    $core_res_ab [dict get $npn npn_ab_path_ohm] [dict get $npn npn_a_path_ohm] [dict get $npn npn_a_emitter_ohm] \
    [dict get $npn npn_b_path_ohm] [dict get $npn npn_b_emitter_ohm]]

# Compensation capacitor from the schematic's device
puts "budgets: compensation capacitor"
set amp [netlist::read [file join $kit::root build xschem error_amp.spice]]
set device [netlist::device $amp XCC]
set lines [list "compensation capacitor" {*}[kit::header tt] \
    "XCC p 0 cap_cmim [join [lrange $device 4 end]]" "Vp p 0 dc 0 ac 1" \
    ".control" "ac lin 1 1meg 1meg" "let cc = abs(imag(i(Vp))) / (2 * 3.14159265 * 1e6)" "print cc" ".endc"]
set cc [measure::values [kit::run $folder compensation $lines] cc]
set pg_ground [netlist::capacitance [netlist::read $path(error_amp)] pg vss]
set figures(pg_ground_pct) [expr {100 * $pg_ground / $cc}]
puts [format "budgets: pg to ground %.1f fF against CC %.2f pF" [expr {$pg_ground * 1e15}] [expr {$cc * 1e12}]]

# Nodes A and B: npn_array's qa and the amplifier's inn against core_res's nb and the amplifier's inp
set node_a [expr {[netlist::capacitance [netlist::read $path(npn_array)] qa *] \
    + [netlist::capacitance [netlist::read $path(error_amp)] inn *]}]
set node_b [expr {[netlist::capacitance [netlist::read $path(core_res)] nb *] \
    + [netlist::capacitance [netlist::read $path(error_amp)] inp *]}]
set figures(ab_cap_ff) [expr {abs($node_a - $node_b) * 1e15}]
puts [format "budgets: node A %.1f fF, node B %.1f fF of extracted wiring" [expr {$node_a * 1e15}] [expr {$node_b * 1e15}]]

# Figures against the limits; a miss listed in signoff/pending is printed and does not fail
set listed [netlist::pending [file join $kit::root signoff pending]]
set over 0
foreach {name limit} $limits {
    if {$figures($name) <= $limit} {
        set verdict within
    } elseif {[lsearch -exact $listed budget_$name] >= 0} {
        set verdict "over, listed in signoff/pending"
    } else {
        set verdict over
        incr over
    }
    puts [format "%s = %.4g (budget %s, %s)" $name $figures($name) $limit $verdict]
}
puts "budgets: $over over budget and not listed"
exit [expr {$over > 0}]
