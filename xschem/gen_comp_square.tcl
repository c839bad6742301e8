#!/usr/bin/env tclsh
# comp_square schematic generator

source [file join [file dirname [info script]] schematic.tcl]

schematic::start comp_square
schematic::grid 8 400 400
schematic::text -400 -700 "I_COMP = 1.22 (I_PL^2 / (8 Ib0) - Ib0/10), Ib0 = iref_sq / 5, sunk from vtop; off when test or su is high"

# Ports
schematic::ports -400 {iopin vdda iopin vss iopin ipl ipin iref_sq iopin vtop ipin test ipin su}

# Bias
schematic::heading "bias Ib0 = iref_sq / 5, about 110 nA"
schematic::device nmos MNQ0 {iref_sq iref_sq vss vss 1u 20u 1 5} "diode for the sourced iref_sq"
schematic::device nmos MNQ1 {bq iref_sq vss vss 1u 20u} "Ib0"
schematic::device pmos MPQ0 {vdda bq bq vdda 2u 40u} "pmos diode for Ib0"
schematic::device pmos MPQ1 {vdda bq top vdda 2u 40u} "Ib0 into the stacked pair"
schematic::device pmos MPQ2 {vdda bq s vdda 4.2u 40u} "2 Ib0 + Ib0/10: the tenth is the rectifier bias, 4 sigma of the residue"
schematic::device pmos MPQ3 {vdda bq bc vdda 2u 40u} "Ib0 into the cascode bias"
schematic::device nmos MNQ4 {bc bc vss vss 1u 120u} "cascode bias diode: bc 1.13 V at 105 C, ff, to 1.21 V at -40 C, ss"

# Input copies
schematic::heading "input copies"
schematic::device pmos MPL0 {vdda ipl ipl vdda 2u 20u} "diode taking I_PL"
schematic::device pmos MPL1 {vdda ipl z vdda 2u 20u} "I_PL injected at z"
schematic::device pmos MPL2 {vdda ipl s vdda 2u 20u} "I_PL subtracted at s"

# Translinear loop
schematic::heading "translinear loop, strong inversion"
schematic::device nmos M1 {a a vss vss 1u 20u} "W/L 0.05: strong inversion at 110 nA"
schematic::device nmos M2 {top top a vss 1u 20u} "stacked on M1"
schematic::device nmos M3 {vdda top z vss 1u 20u} "I3"
schematic::device nmos M4 {z z vss vss 1u 20u} "I4 = I3 + I_PL"
schematic::device nmos M5 {d5 z vss vss 1u 20u 1 2} "2 I4"
schematic::device nmos M6 {s top d5 vss 1u 20u 1 2} "cascode: d5 at z for zero I_PL, 0.33 to 0.38 V below it at 105 C"

# Rectifier and output
schematic::heading "rectifier and output"
schematic::device pmos MPO0 {vdda s s vdda 2u 20u} "conducts 2 I4 - I_PL - 2.1 Ib0 when positive"
schematic::device pmos MPO1 {vdda s og vdda 2.45u 20u} "gain 1.22 sets 117 nA at 105 C, tt: lift near 2 mV"
schematic::device nmos MNO0 {og og vss vss 1u 20u} "output mirror diode"
schematic::device nmos MNO1 {dlim og vss vss 1u 20u} "output sink"
schematic::device nmos MNO2 {vtop bc dlim vss 1u 20u 1 4} "cascode from bc: dlim 0.43 V keeps MNO1 saturated by 0.16 V; at most 24 Ib0 (2.7 uA at 105 C, tt) with MNO1 fully on"
schematic::device nmos MNG1 {og test vss vss 1u 1u} "test high: output off"
schematic::device nmos MNG2 {og su vss vss 1u 1u} "start-up high: output off"

# Bleeds on the zero-current nodes
# Below the breakpoint ipl, og and dlim carry no current and float at cold, so each gets about 2 nA.
schematic::heading "bleeds, 1.5 to 3.3 nA each"
schematic::device nmos MNK1 {ipl iref_sq k1 vss 0.3u 100u} "ipl: 2 nA on I_PL moves the breakpoint 0.3 K"
schematic::device nmos MNK2 {k1 iref_sq k2 vss 0.3u 100u} "three in series"
schematic::device nmos MNK3 {k2 iref_sq vss vss 0.3u 100u} "three in series"
schematic::device nmos MNK4 {og iref_sq k4 vss 0.3u 100u} "og: holds the mirror off at zero output"
schematic::device nmos MNK5 {k4 iref_sq k5 vss 0.3u 100u} "three in series"
schematic::device nmos MNK6 {k5 iref_sq vss vss 0.3u 100u} "three in series"
schematic::device pmos MPK1 {vdda bq k7 vdda 0.3u 100u} "dlim: fed from above, so vtop never carries it"
schematic::device pmos MPK2 {k7 bq k8 vdda 0.3u 100u} "three in series"
schematic::device pmos MPK3 {k8 bq dlim vdda 0.3u 100u} "three in series"

# Clamp on dlim
# Below the breakpoint the bleed alone holds dlim, which then rose to the supply through about 100 Gohm,
# so Newton had to cross 3 V in one step at the breakpoint. Two diodes hold it at 1.1 to 1.5 V on the same 3 nA.
schematic::heading "dlim clamp"
schematic::device nmos MNC1 {dlim dlim c1 vss 1u 20u} "takes the bleed while the output is off"
schematic::device nmos MNC2 {c1 c1 vss vss 1u 20u} "second diode: under 0.05 nA at the 0.43 V of a working output"

# Wire loads
schematic::heading "wire loads"
foreach {name net value} {CW1 top 5f CW2 a 5f CW3 z 5f CW4 s 10f CW5 og 5f CW6 bq 5f CW11 bc 5f CW7 dlim 5f CW8 vtop 20f CW9 ipl 10f CW10 iref_sq 10f} {
    schematic::device cpara $name [list $net vss $value] "wire load"
}

schematic::write [file join [file dirname [info script]] comp_square.sch]
