# Model against the whole circuit

namespace eval model_compare {}

# Model in Icarus with the parameter file in params: a list of points (code temp test_en), one output line each
proc model_compare::model_points {folder name points params corner vdd} {
    set root [pwd]
    set bench [file join $folder $name.sv]
    set channel [open $bench w]
    puts $channel "`timescale 1ns/1ps"
    puts $channel "module $name;"
    puts $channel "    real vdda, temp, vref, atest;"
    puts $channel "    logic \[6:0\] trim;"
    puts $channel "    logic test_en;"
    puts $channel "    arkgap dut (.vdda(vdda), .temp(temp), .trim(trim), .test_en(test_en), .vref(vref), .atest(atest));"
    puts $channel "    initial begin"
    puts $channel "        vdda = $vdd;"
    puts $channel "        \$display(\"corner %s\", dut.CORNER);"
    foreach point $points {
        lassign $point code temp test
        puts $channel "        trim = $code; temp = $temp; test_en = $test; #1;"
        puts $channel "        \$display(\"point $code $temp $test %.9f %.9f\", vref, atest);"
    }
    puts $channel "        \$finish;"
    puts $channel "    end"
    puts $channel "endmodule"
    close $channel
    set binary [file join $folder $name.vvp]
    exec iverilog -g2012 -I $params -o $binary [file join $root model arkgap.sv] $bench 2>@ stderr
    set output [exec vvp -n $binary]
    if {![regexp -line {^corner (\S+)$} $output -> model_corner] || $model_corner ne $corner} {
        error "the model did not read the parameters of $corner"
    }
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^point (\d+) (-?\d+) (\d) (\S+) (\S+)$} $line -> code temp test vref atest]} {
            measure::numbers "model at code $code, $temp C" [list $vref $atest]
            dict set values [list $code $temp $test] [list $vref $atest]
        }
    }
    foreach point $points {
        if {![dict exists $values $point]} {
            error "the model printed nothing for $point"
        }
    }
    return $values
}

# Code that the model trims nearest to target at 27 C
proc model_compare::trimmed_code {folder params corner vdd target} {
    set points {}
    for {set code 0} {$code < 128} {incr code} {
        lappend points [list $code 27 0]
    }
    set values [model_points $folder trim_search $points $params $corner $vdd]
    set best 0
    foreach point $points {
        set code [lindex $point 0]
        if {abs([lindex [dict get $values $point] 0] - $target) < abs([lindex [dict get $values [list $best 27 0]] 0] - $target)} {
            set best $code
        }
    }
    return $best
}

# Whole circuit at one code over temps: vref and atest
proc model_compare::circuit {name code temps test} {
    set root [pwd]
    set fixture "[file join $root benches design.spice]\n.include [file join $root benches fixture.spice]"
    set dut "xdut vdda vddd 0 vref atest trim6 trim5 trim4 trim3 trim2 trim1 trim0 test_en arkgap"
    set guess [file join $root benches guess_full.spice]
    set deck [ngspice::head "arkgap model comparison, code $code, test_en $test"]
    append deck "\n.include $fixture\n$dut\n"
    append deck "Vsupply supply 0 {vdd}\nVlogic logic_source 0 {vddd}\n"
    append deck "Vtest test_source 0 [expr {$test ? "{vddd}" : 0}]\n"
    return [ngspice::temperature_sweep $name $deck $temps {v(vref) v(atest)} $guess "alterparam code = $code\nreset"]
}

# Largest difference of model and circuit over temps at one code, in mV, and its temperature
proc model_compare::sweep {folder name code temps params corner vdd} {
    set model [model_points $folder model_$name [lmap temp $temps {list $code $temp 0}] $params $corner $vdd]
    lassign [circuit circuit_$name $code $temps 0] circuit_vref
    set error 0.0
    set worst [lindex $temps 0]
    foreach temp $temps volt $circuit_vref {
        set model_vref [lindex [dict get $model [list $code $temp 0]] 0]
        set difference [expr {($model_vref - $volt) * 1e3}]
        puts [format "model: code %3d, %4d C, model %.6f V, circuit %.6f V, %+.4f mV" $code $temp $model_vref $volt $difference]
        if {abs($difference) > $error} {
            set error [expr {abs($difference)}]
            set worst $temp
        }
    }
    return [list $error $worst]
}
