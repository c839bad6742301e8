#!/usr/bin/env tclsh
# Shipped model parameters against the whole circuit

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts ngspice.tcl]
source [file join $root scripts model_compare.tcl]
set folder [ngspice::setting DIR]
set corner [ngspice::setting CORNER]
set vdd [ngspice::setting VDD]
set params [file join $root model]
set target 1.2

# Temperatures of the comparison
set temps {}
for {set temp -40} {$temp <= 105} {incr temp 5} {
    lappend temps $temp
}
lappend temps 27
set temps [lsort -integer $temps]

# Codes across the trim range and the one the shipped parameters trim to
set code [model_compare::trimmed_code $folder $params $corner $vdd $target]
puts "model_shipped: the shipped parameters trim to code $code"
puts "code = $code"
set error 0.0
foreach check [lsort -unique -integer [list 0 25 $code 103 127]] {
    puts "model_shipped: code $check at $corner"
    lassign [model_compare::sweep $folder code_$check $check $temps $params $corner $vdd] difference worst
    puts "error_code${check}_mv = [format %.6g $difference]"
    puts "worst_code${check}_c = $worst"
    set error [expr {max($error, $difference)}]
}
puts "error_mv = [format %.6g $error]"
