#!/usr/bin/env tclsh
# Model bench: block runs, fitted parameters, model against the whole circuit

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts ngspice.tcl]
source [file join $root scripts fit.tcl]
source [file join $root scripts model_compare.tcl]
set folder [ngspice::setting DIR]
set corner [ngspice::setting CORNER]
set vdd [ngspice::setting VDD]
set target 1.2

# Temperatures of the block runs and the comparison
set temps {}
for {set temp -40} {$temp <= 105} {incr temp 5} {
    lappend temps $temp
}
if {[lsearch -exact $temps 27] < 0} {
    lappend temps 27
    set temps [lsort -integer $temps]
}

# Second supply for the supply terms
set other_vdd [expr {$vdd > 3.0 ? 2.5 : 3.6}]

# Node voltages of the core at this corner, lines in temperature taken from the operating-point guess
# The rppd resistors and the ladder's switches see their own potential, so blocks run apart are held there.
proc node_voltage {net} {
    global root
    set channel [open [file join $root benches guess_full.spice]]
    set text [read $channel]
    close $channel
    set path [expr {$net eq "vref" ? "vref" : [expr {$net in {vtop iamp} ? "xdut.xtop.$net" : "xdut.xtop.xcore.$net"}]}]
    if {![regexp -line "^\\.nodeset v\\([string map {. \\.} $path]\\)='(.*)'\$" $text -> value]} {
        error "the guess has no line for $path"
    }
    return [string map {tguess temper} $value]
}

# Empty guess for blocks that need none; a sweep sets its tguess all the same
# copynodesets starts the npn's inner nodes at a deck's own nodesets: without it the npn pair needed gmin stepping at 105 C.
set no_guess [file join $folder no_guess.spice]
set channel [open $no_guess w]
puts $channel "* no starting guess\n.option copynodesets\n.param tguess=27"
close $channel

# Nodeset lines of the whole circuit's guess, as net and value
proc guess_nodesets {} {
    global root
    set channel [open [file join $root benches guess_full.spice]]
    set text [read $channel]
    close $channel
    set pairs {}
    foreach line [split $text \n] {
        if {[regexp {^\.nodeset v\(xdut\.xtop\.([^)]+)\)=(.*)$} $line -> net value]} {
            lappend pairs $net $value
        }
    }
    return $pairs
}

# Guess file of one block run apart
# copynodesets as in the whole circuit's guess: without it the curvature chain alone needed gmin stepping at 105 C.
proc write_guess {name lines} {
    global folder
    set path [file join $folder guess_$name.spice]
    set channel [open $path w]
    puts $channel [join [list ".option copynodesets" ".param tguess=27" {*}$lines] \n]
    close $channel
    return $path
}

# Starting guess of one block, taken from the whole circuit's guess
# Nets of the top level and of the listed instances keep their names without the xdut.xtop prefix.
proc block_guess {name nets instances} {
    set lines {}
    foreach {net value} [guess_nodesets] {
        set instance [lindex [split $net .] 0]
        if {[lsearch -exact $nets $net] >= 0 || ([string first . $net] > 0 && [lsearch -exact $instances $instance] >= 0)} {
            lappend lines ".nodeset v($net)=$value"
        }
    }
    return [write_guess $name $lines]
}

# Starting guess of one instance of the core run apart at a given supply, from the whole circuit's guess
# Nets inside xdut.xtop.PATH take the instance's own name, and top-level nets listed in tops keep theirs;
# the guess's supply becomes the run's.
proc instance_guess {name path instance supply {tops {}}} {
    set lines {}
    foreach {net value} [guess_nodesets] {
        set value [regsub -all {\mvdd\M} $value $supply]
        if {[string first $path. $net] == 0} {
            lappend lines ".nodeset v($instance.[string range $net [string length $path.] end])=$value"
        } elseif {$net in $tops} {
            lappend lines ".nodeset v($net)=$value"
        }
    }
    return [write_guess $name $lines]
}

# Resistance of a two-terminal path from a sweep: volts over amperes at each point
proc ohms {volts amperes} {
    set result {}
    foreach volt $volts ampere $amperes {
        if {$ampere == 0} {
            error "no current through a resistor"
        }
        lappend result [expr {abs($volt / $ampere)}]
    }
    return $result
}

# Figure line and the parameter it sets
set parameters {}
proc parameter {name value {figure {}} {scale 1}} {
    global parameters
    measure::numbers $name [list $value]
    dict set parameters $name $value
    if {$figure ne {}} {
        puts "$figure = [format %.6g [expr {$value * $scale}]]"
    }
}

# Core resistors
puts "model: core_res at $corner"
set deck [ngspice::head "arkgap model, core resistors"]
# Nets are named node_NET: 'lt' is an operator in ngspice's control language
append deck "\n.param code=64\nxres node_vref node_vtop node_ra node_lt node_nb node_qb vss core_res\n"
foreach net {vref vtop ra lt nb qb} {
    append deck "B$net ${net}_source 0 v = [node_voltage $net]\nV$net ${net}_source node_$net 0\n"
}
append deck "Vss vss 0 0\n"
lassign [ngspice::temperature_sweep core_res $deck $temps {i(vvref) i(vra) i(vlt) i(vnb) i(vss) v(node_vref) v(node_vtop) v(node_ra) v(node_lt) v(node_nb) v(node_qb)} $no_guess] \
    rt_current r2a_current r2b_current r1_current rb_current vref vtop ra lt nb qb
set resistors [dict create \
    rt [ohms [lmap high $vref low $vtop {expr {$high - $low}}] $rt_current] \
    r2a [ohms [lmap high $vtop low $ra {expr {$high - $low}}] $r2a_current] \
    r2b [ohms [lmap high $vtop low $lt {expr {$high - $low}}] $r2b_current] \
    r1 [ohms [lmap high $nb low $qb {expr {$high - $low}}] $r1_current] \
    rb [ohms $vtop $rb_current]]

# One temperature law for every rppd resistor: each normalised to its 27 C value
set index_27 [lsearch -exact $temps 27]
set all_temps {}
set all_ratios {}
dict for {name values} $resistors {
    set at_27 [lindex $values $index_27]
    parameter [string toupper $name]_0 $at_27 [string tolower $name]_kohm 1e-3
    foreach temp $temps value $values {
        lappend all_temps $temp
        lappend all_ratios [expr {$value / $at_27}]
    }
}
lassign [fit::polynomial $all_temps $all_ratios 2 27] law law_residual
parameter RPPD_TC1 [lindex $law 1] rppd_tc1_ppm 1e6
parameter RPPD_TC2 [lindex $law 2] rppd_tc2_ppm 1e6
puts "rppd_law_residual_ppm = [format %.4g [expr {$law_residual * 1e6}]]"

# Trim ladder: the string and its switches, and the dummy pair
puts "model: trim_ladder at $corner"
proc ladder_sweep {name code supply} {
    global folder temps
    set deck [ngspice::head "arkgap model, trim ladder at code $code"]
    append deck "\n.param code=$code\n"
    append deck "xladder vdda 0 t6 t5 t4 t3 t2 t1 t0 t6b t5b t4b t3b t2b t1b t0b lt nb ra qa trim_ladder\n"
    append deck "Vdda vdda 0 $supply\n"
    for {set bit 0} {$bit < 7} {incr bit} {
        set level [expr {($code >> $bit) & 1}]
        append deck "Vt$bit t$bit 0 [expr {$level * $supply}]\nVt${bit}b t${bit}b 0 [expr {(1 - $level) * $supply}]\n"
    }
    append deck "Bnb nb_source 0 v = [node_voltage nb]\nVnb nb_source nb 0\nIlt 0 lt 5u\n"
    append deck "Bqa qa_source 0 v = [node_voltage qa]\nVqa qa_source qa 0\nIra 0 ra 5u\n"
    append deck "Estring string_drop 0 lt nb 1\nEdummy dummy_drop 0 ra qa 1\n"
    # Without the decoders' states as a guess, the first point needed gmin stepping
    set guess [instance_guess $name xcore.xladder xladder $supply]
    lassign [ngspice::temperature_sweep $name $deck $temps {v(string_drop) v(dummy_drop) i(vnb) i(vqa)} $guess] \
        string dummy string_out dummy_out
    set ohms [lmap column [list $string $dummy] {lmap volt $column {expr {$volt / 5e-6}}}]
    set leaks [lmap column [list $string_out $dummy_out] {lmap current $column {expr {-$current - 5e-6}}}]
    return [concat $ohms $leaks]
}
lassign [ladder_sweep ladder_0 0 $vdd] string_0 dummy
lassign [ladder_sweep ladder_64 64 $vdd] string_64 dummy_64 leak leak_dummy
lassign [ladder_sweep ladder_127 127 $vdd] string_127
lassign [ladder_sweep ladder_0_other 0 $other_vdd] string_0_other dummy_other leak_other leak_dummy_other

# A code step is one fine segment; the switches are what code 0 leaves
set steps {}
foreach low $string_0 high $string_127 {
    lappend steps [expr {($high - $low) / 127.0}]
}
set step_27 [lindex $steps $index_27]
parameter RSTEP_0 $step_27 ladder_step_ohm
set linearity 0.0
foreach low $string_0 middle $string_64 step $steps {
    set linearity [expr {max($linearity, abs($middle - $low - 64 * $step))}]
}
puts "ladder_nonlinearity_ohm = [format %.4g $linearity]"
lassign [fit::polynomial $temps $string_0 2 27] switches switches_residual
parameter RSW_0 [lindex $switches 0] switch_pair_ohm
parameter RSW_1 [lindex $switches 1]
parameter RSW_2 [lindex $switches 2]
parameter RSW_V [expr {([lindex $string_0_other $index_27] - [lindex $string_0 $index_27]) / ($other_vdd - $vdd)}] switch_pair_ohm_per_v
lassign [fit::polynomial $temps $dummy 2 27] pair pair_residual
parameter RDUM_0 [lindex $pair 0] dummy_pair_ohm
parameter RDUM_1 [lindex $pair 1]
parameter RDUM_2 [lindex $pair 2]
parameter RDUM_V [expr {([lindex $dummy_other $index_27] - [lindex $dummy $index_27]) / ($other_vdd - $vdd)}]
parameter VDDA_0 $vdd

# Junction leakage into the string and the dummy pair: the PMOS switches' wells sit at vdda
# It flows in the diodes but not in R2b and R2a, so it shows at the hot end of the fast corner.
foreach {name values others} [list LEAK $leak $leak_other DLEAK $leak_dummy $leak_dummy_other] {
    lassign [fit::polynomial $temps $values 3 27] law
    foreach k {0 1 2 3} {
        parameter ${name}_$k [lindex $law $k]
    }
    set hot [lindex $values end]
    set supply_slope [expr {abs($hot) < 1e-12 ? 0.0 : ([lindex $others end] - $hot) / $hot / ($other_vdd - $vdd)}]
    parameter ${name}_V $supply_slope
    puts "[string tolower $name]_105_na = [format %.4g [expr {$hot * 1e9}]]"
}

# Curvature chain: PTAT and reference currents, subtraction, squarer and test multiplexer
# vtop and the amplifier's bias node are held at the core's values, vref at a level of the bench's choice,
# because I_REF follows vref and moves the turn-on; I_COMP is what vtop's source takes.
puts "model: curvature chain at $corner"
set chain_guess [block_guess chain {ip4 iiref ipl iref_sq iref_sub ivp} {xptat xiref xsub xsquare}]
# Test mode holds the squarer's og at ground, where the guess has its normal level; from there 105 C needed gmin stepping
set channel [open $chain_guess]
set lines [lsearch -all -inline -not -regexp [split [string trimright [read $channel]] \n] {v\(xsquare\.og\)}]
close $channel
set chain_test_guess [file join $folder guess_chain_test.spice]
set channel [open $chain_test_guess w]
puts $channel [join $lines \n]
close $channel
proc chain_sweep {name test level} {
    global vdd temps chain_guess chain_test_guess
    set deck [ngspice::head "arkgap model, curvature chain, test_en $test, vref $level V"]
    append deck "\n.param code=64\n"
    append deck "xptat vdda 0 ip4 iamp iiref ivp ptat_gen\n"
    append deck "xiref vdda 0 vref iiref iref_sub iref_sq iref_gen\n"
    append deck "xsub vdda 0 ip4 iref_sub ipl comp_sub\n"
    append deck "xsquare vdda 0 ipl iref_sq vtop test su comp_square\n"
    append deck "xmux vdda 0 ivp test testb atest test_mux\n"
    append deck "Vdda vdda 0 $vdd\nVref vref 0 $level\n"
    append deck "Bvtop vtop_source 0 v = [node_voltage vtop]\nVtop vtop_source vtop 0\n"
    append deck "Biamp iamp_source 0 v = [node_voltage iamp]\nViamp iamp_source iamp 0\nVsu su 0 0\n"
    append deck "Vtest test 0 [expr {$test * $vdd}]\nVtestb testb 0 [expr {(1 - $test) * $vdd}]\n"
    append deck "Ctester atest 0 10p\nRtester atest 0 10meg\n"
    return [ngspice::temperature_sweep $name $deck $temps {i(vtop) i(viamp) v(atest)} [expr {$test ? $chain_test_guess : $chain_guess}]]
}
set raised [expr {$target * 1.02}]
lassign [chain_sweep chain_normal 0 $target] comp_normal bias_normal
lassign [chain_sweep chain_raised 0 $raised] comp_raised
lassign [chain_sweep chain_test 1 $target] comp_test bias_test atest_test

# I_COMP: zero below its turn-on, a cubic in the distance above it
# The squarer's offset makes I_COMP turn on sharply some 15 K above I_PL's breakpoint, so the turn-on
# temperature is searched in 0.1 K steps for the least largest residual.
proc cubic_from {origin x} {
    set distance [expr {max($x - $origin, 0.0) / 10.0}]
    return [list $distance [expr {$distance ** 2}] [expr {$distance ** 3}]]
}
proc comp_residual {origin coefficients x} {
    lassign [cubic_from $origin $x] first second third
    lassign $coefficients a1 a2 a3
    return [expr {$a1 * $first + $a2 * $second + $a3 * $third}]
}
proc comp_fit {temps comp} {
    set best {}
    for {set tenth 400} {$tenth <= 1000} {incr tenth} {
        set origin [expr {$tenth / 10.0}]
        set above_temps {}
        set above_values {}
        set below_residual 0.0
        foreach temp $temps value $comp {
            if {$temp > $origin} {
                lappend above_temps $temp
                lappend above_values $value
            } else {
                set below_residual [expr {max($below_residual, $value)}]
            }
        }
        if {[llength $above_temps] < 4} {
            continue
        }
        set coefficients [fit::linear $above_temps $above_values [list cubic_from $origin]]
        set residual [expr {max($below_residual, [fit::residual $above_temps $above_values [list comp_residual $origin $coefficients]])}]
        if {$best eq {} || $residual < [lindex $best 0]} {
            set best [list $residual $origin $coefficients]
        }
    }
    if {$best eq {}} {
        error "I_COMP never turns on below 100 C"
    }
    return $best
}
set comp [lmap value $comp_normal {expr {abs($value)}}]
lassign [comp_fit $temps $comp] comp_fit_residual turn_on comp_law
lassign [comp_fit $temps [lmap value $comp_raised {expr {abs($value)}}]] raised_residual raised_turn_on
parameter T_ON $turn_on comp_turn_on_c
parameter VREF_CHAIN $target
parameter T_ON_V [expr {($raised_turn_on - $turn_on) / ($raised - $target)}] comp_turn_on_k_per_v
parameter ICOMP_1 [expr {[lindex $comp_law 0] / 10.0}] icomp_linear_na_per_k 1e9
parameter ICOMP_2 [expr {[lindex $comp_law 1] / 100.0}] icomp_square_pa_per_k2 1e12
parameter ICOMP_3 [expr {[lindex $comp_law 2] / 1000.0}] icomp_cube_fa_per_k3 1e15
parameter ICOMP_FLOOR [lindex $comp $index_27] icomp_27_na 1e9
puts "icomp_fit_residual_na = [format %.4g [expr {$comp_fit_residual * 1e9}]]"
puts "icomp_105_na = [format %.6g [expr {[lindex $comp end] * 1e9}]]"
puts "icomp_test_105_na = [format %.6g [expr {abs([lindex $comp_test end]) * 1e9}]]"

# Amplifier bias from ptat_gen
lassign [fit::polynomial $temps [lmap value $bias_normal {expr {abs($value)}}] 2 27] bias_law
puts "amplifier_bias_ua = [format %.6g [expr {[lindex $bias_law 0] * 1e6}]]"

# V_PTAT on atest in test mode
lassign [fit::polynomial $temps $atest_test 2 27] ptat ptat_residual
parameter VPTAT_0 [lindex $ptat 0] vptat_27_v
parameter VPTAT_1 [lindex $ptat 1] vptat_slope_mv_per_k 1e3
parameter VPTAT_2 [lindex $ptat 2]

# Diode pair at the core's branch currents at code 64, then 10% up for the log-current term
puts "model: npn_array at $corner"
set rho_run [expr {([dict get $parameters R2B_0] + [lindex $string_64 $index_27]) / ([dict get $parameters R2A_0] + [lindex $dummy $index_27])}]
set ib_run [expr {([lindex $nb $index_27] - [lindex $qb $index_27]) / [dict get $parameters R1_0]}]
set ia_run [expr {$rho_run * $ib_run}]
parameter IB_RUN $ib_run npn_run_b_ua 1e6
parameter IA_RUN $ia_run npn_run_a_ua 1e6
proc npn_sweep {name scale} {
    global ia_run ib_run temps no_guess
    set deck [ngspice::head "arkgap model, npn pair at [expr {$scale * 100}]% of the core's currents"]
    append deck "\nxnpn qa qb vss npn_array\nVss vss 0 0\n"
    append deck "Bia 0 qa i = [expr {$scale * $ia_run}] * (temper + 273.15) / 300.15\n"
    append deck "Bib 0 qb i = [expr {$scale * $ib_run}] * (temper + 273.15) / 300.15\n"
    append deck ".nodeset v(qa)=0.67 v(qb)=0.62\n"
    return [ngspice::temperature_sweep $name $deck $temps {v(qa) v(qb)} $no_guess]
}
lassign [npn_sweep npn_run 1.0] vbe1 vbe8
lassign [npn_sweep npn_up 1.1] vbe1_up vbe8_up
lassign [fit::polynomial $temps $vbe1 3 27] vbe1_law vbe1_residual
set dvbe [lmap a $vbe1 b $vbe8 {expr {$a - $b}}]
lassign [fit::polynomial $temps $dvbe 3 27] dvbe_law dvbe_residual
foreach k {0 1 2 3} {
    parameter VBE1_$k [lindex $vbe1_law $k]
    parameter DVBE_$k [lindex $dvbe_law $k]
}
puts "vbe1_27_v = [format %.6g [lindex $vbe1_law 0]]"
puts "dvbe_27_mv = [format %.6g [expr {[lindex $dvbe_law 0] * 1e3}]]"
puts "vbe1_fit_residual_uv = [format %.4g [expr {$vbe1_residual * 1e6}]]"
puts "dvbe_fit_residual_uv = [format %.4g [expr {$dvbe_residual * 1e6}]]"

# Emission coefficient of each group from the 10% step, a line in temperature
set thermal {}
foreach temp $temps {
    lappend thermal [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
}
foreach group {1 8} {
    set values [set vbe$group]
    set raised [set vbe${group}_up]
    set emission [lmap low $values high $raised vt $thermal {expr {($high - $low) / ($vt * log(1.1))}}]
    lassign [fit::polynomial $temps $emission 1 27] law
    parameter N${group}_0 [lindex $law 0] npn_emission_$group
    parameter N${group}_1 [lindex $law 1]
}

# Amplifier's input error, A less B, in a loop that holds its output near 1.2 V into the core's load
# The bench's own feedback stands for the core's, 0.09 from vref to B less A; the input common mode follows VBE1.
puts "model: error_amp at $corner"
set load_27 [expr {[lindex $vtop $index_27] / [dict get $parameters RB_0] + $ia_run + $ib_run}]
proc amp_sweep {name supply} {
    global vbe1_law bias_law load_27 temps target
    set deck [ngspice::head "arkgap model, error amplifier at $supply V"]
    append deck "\n.param code=64\n"
    append deck "xamp vdda 0 b a ibias pg vref error_amp\nVdda vdda 0 $supply\n"
    lassign $vbe1_law c0 c1 c2 c3
    append deck "Bcommon a 0 v = $c0 + $c1 * (temper - 27) + $c2 * (temper - 27)^2 + $c3 * (temper - 27)^3\n"
    append deck "Bfeedback b 0 v = v(a) + 0.09 * (v(vref) - $target)\n"
    lassign $bias_law b0 b1 b2
    append deck "Bbias vdda ibias i = $b0 + $b1 * (temper - 27) + $b2 * (temper - 27)^2\n"
    append deck "Bload vref 0 i = $load_27 * (temper + 273.15) / 300.15\nCload vref 0 5p\n"
    append deck "Eerror error 0 a b 1\n"
    # The guess follows the supply: at the other supply the corner's guess needed gmin stepping
    set guess [instance_guess $name xcore.xamp xamp $supply pg]
    return [ngspice::temperature_sweep $name $deck $temps {v(error) v(vref)} $guess]
}
lassign [amp_sweep amp $vdd] error amp_out
lassign [amp_sweep amp_other $other_vdd] error_other
lassign [fit::polynomial $temps $error 2 27] error_law error_residual
parameter ERR_0 [lindex $error_law 0] amp_error_27_uv 1e6
parameter ERR_1 [lindex $error_law 1] amp_error_slope_nv_per_k 1e9
parameter ERR_2 [lindex $error_law 2]
parameter ERR_V [expr {([lindex $error_other $index_27] - [lindex $error $index_27]) / ($other_vdd - $vdd)}] amp_error_uv_per_v 1e6

# Parameter file of the model
set path [file join $folder arkgap_params.svh]
set channel [open $path w]
puts $channel "// arkgap model parameters at $corner"
puts $channel "// Written by benches/model.tcl from block runs at this corner; the committed typical set by make model_parameters. Do not edit."
puts $channel "localparam string CORNER = \"$corner\";"
foreach name [lsort [dict keys $parameters]] {
    puts $channel "localparam real $name = [format %.12g [dict get $parameters $name]];"
}
close $channel
puts "model: parameters in $path"

# Code that the model trims to 1.2 V at 27 C
set points {}
for {set code 0} {$code < 128} {incr code} {
    lappend points [list $code 27 0]
}
lappend points {64 27 1}
set at_27 [model_compare::model_points $folder model_27 $points $folder $corner $vdd]
set code [model_compare::trimmed_code $folder $folder $corner $vdd $target]
puts "model: trims to code $code"
puts "code = $code"

# Whole circuit at 27 C first: codes 0, 64, 127 and the trimmed one, then test mode
# Each run sweeps down to 27 C from 105 C, where the curvature chain is on at every corner. The chain may be on
# at 27 C too (a planted fault of comp_sub turns it on below 27 C), and from the guess at 27 C, where it is off,
# Newton did not reach it.
set error_27 0.0
foreach check [lsort -unique -integer [list 0 64 127 $code]] {
    lassign [model_compare::circuit circuit_$check $check {105 27} 0] circuit_vref
    set circuit_vref [lindex $circuit_vref end]
    set model_vref [lindex [dict get $at_27 [list $check 27 0]] 0]
    set difference [expr {([lindex $model_vref 0] - $circuit_vref) * 1e3}]
    puts [format "model: code %d at 27 C, model %.6f V, circuit %.6f V, %+.4f mV" $check $model_vref $circuit_vref $difference]
    set error_27 [expr {max($error_27, abs($difference))}]
}
lassign [model_compare::circuit circuit_test 64 {105 27} 1] test_vref test_atest
lassign [dict get $at_27 {64 27 1}] model_test_vref model_test_atest
set test_difference [expr {($model_test_vref - [lindex $test_vref end]) * 1e3}]
set atest_difference [expr {($model_test_atest - [lindex $test_atest end]) * 1e3}]
puts [format "model: test mode at 27 C, vref %+.4f mV, atest %+.4f mV against the circuit" $test_difference $atest_difference]
set error_27 [expr {max($error_27, abs($test_difference))}]
puts "error_27_mv = [format %.6g $error_27]"
puts "atest_error_27_mv = [format %.6g [expr {abs($atest_difference)}]]"

# Trimmed code over temperature, model and circuit
lassign [model_compare::sweep $folder sweep $code $temps $folder $corner $vdd] error worst_temp
if {$error_27 > $error} {
    set error $error_27
    set worst_temp 27
}
puts "worst_temp_c = $worst_temp"
puts "error_mv = [format %.6g $error]"
