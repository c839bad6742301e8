#!/usr/bin/env tclsh
# comp_sub schematic generator

source [file join [file dirname [info script]] schematic.tcl]

schematic::start comp_sub
schematic::grid 8 400 400
schematic::text -400 -700 "I_PL = max(0, 4 I_PTAT - I_REF), sunk at ipl"

# Ports
schematic::ports -400 {iopin vdda iopin vss ipin ip4 ipin iref_sub opin ipl}

# I_REF mirror
schematic::heading "I_REF mirror, low-voltage cascode"
schematic::device rppd RC {iref_sub gu vss 1e-6 41.3e-6 1 9} "108 kohm: 0.24 V drain headroom for the mirror"
schematic::device nmos MNR1 {gu iref_sub s1 vss 8u 2u} "cascode of the diode side"
schematic::device nmos MNR2 {s1 gu vss vss 8u 20u} "mirror 2.2 uA, 160 um2: 0.4% match"
schematic::device nmos MNR3 {ip4 iref_sub s2 vss 8u 2u} "cascode: keeps the ratio through the breakpoint"
schematic::device nmos MNR4 {s2 gu vss vss 8u 20u} "sinks I_REF from ip4"

# Difference and output sink
schematic::heading "difference into the diode, output sink"
schematic::device nmos MNZ2 {ip4 ip4 vss vss 2u 10u} "takes 4 I_PTAT - I_REF, off below the breakpoint"
schematic::device nmos MNZ3 {ipl ip4 vss vss 2u 10u} "ipl: sinks I_PL from comp_square"

# Wire loads
schematic::heading "wire loads"
foreach {name net value} {CW1 ip4 20f CW2 gu 5f CW3 ipl 20f CW4 iref_sub 5f} {
    schematic::device cpara $name [list $net vss $value] "wire load"
}

schematic::write [file join [file dirname [info script]] comp_sub.sch]
