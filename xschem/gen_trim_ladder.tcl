#!/usr/bin/env tclsh
# trim_ladder schematic generator

source [file join [file dirname [info script]] schematic.tcl]

# Switch and decoder sizes
set switch_n_w 320u
set switch_n_l 0.45u
set switch_n_ng 16
set nand_n_w 1u
set nand_p_w 0.5u
set inv_n_w 1u
set inv_p_w 2u
set logic_l 0.45u

# String segments: unit rppd, coarse m=4, fine m=32
set unit_w 1e-6
set unit_l 8.24e-6
set coarse_m 4
set fine_m 32

# MOS with its body on the rail: nmos on vss, pmos on vdda
proc nmos {name x y d g s w l ng} {
    schematic::nmos $name $x $y $d $g $s vss $w $l $ng
}

proc pmos {name x y s g d w l ng} {
    schematic::pmos $name $x $y $s $g $d vdda $w $l $ng
}

# String segment: unit rppd, m parallel
proc rppd {name x y plus minus m} {
    global unit_w unit_l
    schematic::rppd $name $x $y $plus $minus vss $unit_w $unit_l $m
}

# Wire loads in one column at x 3400
set cap_count 0
set cap_y 0
proc wire_load {net c} {
    global cap_count cap_y
    incr cap_count
    schematic::cpara C$cap_count 3400 $cap_y $net vss $c
    incr cap_y 200
}

# Switch between a and b, NMOS alone
# The string sits at 0.55 to 0.8 V, where an NMOS with its gate at VDDA conducts fully. A PMOS beside it
# barely conducted, and its p+ junctions in a well at VDDA leaked 3.2 nA into the B string at ff, 105 C,
# an error not proportional to absolute temperature that the trim keeps.
proc switch {name x y a b sel} {
    global switch_n_w switch_n_l switch_n_ng
    nmos ${name}N $x $y $a $sel $b $switch_n_w $switch_n_l $switch_n_ng
}

# Two-input AND: NAND then inverter; output sel (high) and sel_b
# The stack node is pulled up while the lower device is off. A node between two off devices
# floats at zero current and stalls operating points at cold; a deeper stack would still leave
# nodes at a weak NMOS high, so every gate has two inputs.
proc and2 {prefix stack x y upper_input lower_input sel sel_b} {
    global nand_n_w nand_p_w inv_n_w inv_p_w logic_l
    nmos ${prefix}N0 $x $y $sel_b $upper_input ${stack}_stack $nand_n_w $logic_l 1
    nmos ${prefix}N1 [expr {$x + 200}] $y ${stack}_stack $lower_input vss $nand_n_w $logic_l 1
    pmos ${prefix}P0 [expr {$x + 400}] $y vdda $upper_input $sel_b $nand_p_w $logic_l 1
    pmos ${prefix}P1 [expr {$x + 600}] $y vdda $lower_input $sel_b $nand_p_w $logic_l 1
    pmos ${prefix}R [expr {$x + 800}] $y vdda $lower_input ${stack}_stack $nand_p_w $logic_l 1
    nmos ${prefix}IN [expr {$x + 1000}] $y $sel $sel_b vss $inv_n_w $logic_l 1
    pmos ${prefix}IP [expr {$x + 1200}] $y vdda $sel_b $sel $inv_p_w $logic_l 1
}

# Predecoder: the four ANDs of two bits, outputs NAME0 to NAME3 (value = 2*high + low)
proc predecoder {name x y high low} {
    for {set value 0} {$value < 4} {incr value} {
        set upper [expr {$value & 2 ? $high : "${high}b"}]
        set lower [expr {$value & 1 ? $low : "${low}b"}]
        and2 P[string toupper $name]$value ${name}$value $x [expr {$y + 200*$value}] $upper $lower ${name}$value ${name}${value}_b
    }
}

# Header and ports
schematic::start trim_ladder
schematic::text -600 -640 "R(lt to nb) = k*Rc + f*Rf + 2*Rsw, code = 8*k + f, k = t6..t3, f = t2..t0"
schematic::text -600 -610 "Dummy pair ra to qa: two always-on switches identical to the active ones"
set port_y -500
foreach p {vdda vss t6 t5 t4 t3 t2 t1 t0 t6b t5b t4b t3b t2b t1b t0b lt nb ra qa} {
    schematic::port [expr {[regexp {^t[0-6]b?$} $p] ? "ipin" : "iopin"}] $p $port_y
    incr port_y 50
}

# Predecoders: t6 t5, t4 t3 and t2 t1
predecoder pre_hi 2600 0 t6 t5
predecoder pre_lo 2600 1000 t4 t3
predecoder pre_fine 2600 2000 t2 t1

# Coarse string, switches and 4-to-16 decoder
schematic::text 40 -100 "Coarse segment: unit rppd m=4, about 550 ohm"
schematic::text 440 -100 "Switch NMOS: wide so Ron moves under 15 ohm per pair over VDDA and temperature"
schematic::text 1040 -100 "Decoder: minimum-size static CMOS, only leakage when settled"
for {set k 0} {$k < 16} {incr k} {
    set y [expr {200*$k}]
    set tap [expr {$k == 0 ? "lt" : "coarse_tap$k"}]
    if {$k > 0} {
        set above [expr {$k == 1 ? "lt" : "coarse_tap[expr {$k-1}]"}]
        rppd RC$k 0 $y $above $tap $coarse_m
    }
    switch SC$k 400 $y $tap fine_top coarse_sel$k
    and2 DC$k coarse_nand$k 1000 $y pre_hi[expr {$k >> 2}] pre_lo[expr {$k & 3}] coarse_sel$k coarse_sel${k}_b
}

# Fine string, switches and 3-to-8 decoder
set y0 3600
schematic::text 40 [expr {$y0-100}] "Fine segment: unit rppd m=32, about 68.75 ohm"
for {set f 0} {$f < 8} {incr f} {
    set y [expr {$y0 + 200*$f}]
    set tap [expr {$f == 0 ? "fine_top" : "fine_tap$f"}]
    if {$f > 0} {
        set above [expr {$f == 1 ? "fine_top" : "fine_tap[expr {$f-1}]"}]
        rppd RF$f 0 $y $above $tap $fine_m
    }
    switch SF$f 400 $y $tap nb fine_sel$f
    and2 DF$f fine_nand$f 1000 $y pre_fine[expr {$f >> 1}] [expr {$f & 1 ? "t0" : "t0b"}] fine_sel$f fine_sel${f}_b
}

# Dummy pair
set y [expr {$y0 + 1800}]
schematic::text 40 [expr {$y-100}] "Dummy pair: same switches, always on, cancels 2*Rsw in the branch ratio"
switch SD1 400 $y ra dummy_mid vdda
switch SD2 400 [expr {$y+200}] dummy_mid qa vdda

# Supply coupling balance
schematic::text 40 [expr {$y+300}] "Balance NMOS: gate on VDDA, four switch gates on A; VDDA ripple reaches B through the on switch gates"
schematic::text 40 [expr {$y+330}] "2.7 times as strongly as A through the dummy pair (node resistance 11.8 against 4.6 kohm); this evens it"
nmos BAL 400 [expr {$y+400}] qa vdda qa [expr {4*[string trimright $switch_n_w u]}]u $switch_n_l [expr {4*$switch_n_ng}]

# Wire loads
schematic::text 3440 -100 "Wire loads: 20 fF on the long switch bus fine_top, 10 fF on the select nets"
foreach net {lt nb ra qa} {wire_load $net 5f}
wire_load fine_top 20f
wire_load dummy_mid 2f
for {set k 1} {$k < 16} {incr k} {wire_load coarse_tap$k 2f}
for {set f 1} {$f < 8} {incr f} {wire_load fine_tap$f 2f}
for {set k 0} {$k < 16} {incr k} {wire_load coarse_sel$k 10f; wire_load coarse_sel${k}_b 5f}
for {set f 0} {$f < 8} {incr f} {wire_load fine_sel$f 10f; wire_load fine_sel${f}_b 5f}
foreach p {t6 t5 t4 t3 t2 t1 t0 t6b t5b t4b t3b t2b t1b t0b} {wire_load $p 5f}

schematic::write [file join [file dirname [info script]] trim_ladder.sch]
