#!/usr/bin/env tclsh
# iref_gen schematic generator

source [file join [file dirname [info script]] schematic.tcl]

schematic::start iref_gen
schematic::grid 8 400 400
schematic::text -400 -700 "I_REF = VREF / R4, about 2.2 uA; iref_sub = I_REF and iref_sq = I_REF / 4, both sourced"

# Ports
schematic::ports -400 {iopin vdda iopin vss ipin vref ipin iiref opin iref_sub opin iref_sq}

# Bias
schematic::heading "bias from iiref (1 uA sunk)"
schematic::device nmos MNB1 {iiref iiref vss vss 4u 10u 1 2} "diode for the 1 uA iiref"
schematic::device nmos MNB2 {tail iiref vss vss 4u 10u} "ota tail 0.5 uA"
schematic::device nmos MNB3 {vcasp iiref vss vss 4u 10u} "0.5 uA into the cascode diode"
schematic::device pmos MPB1 {vdda vcasp vcasp vdda 2u 20u} "cascode bias: VSG 57 to 270 mV above the mirror devices', which keep 0.36 to 0.7 V VSD, 92 mV over saturation at least"

# Operational amplifier
schematic::heading "ota, nmos input"
schematic::device nmos MNI1 {dl vfb tail vss 5u 5u} "input from R4: 1.4 mV VT sigma, 0.1% of I_REF; small for the vfb pole"
schematic::device nmos MNI2 {pg vref tail vss 5u 5u} "input from vref, gate only: no DC current"
schematic::device pmos MPL1 {vdda dl dl vdda 4u 20u} "mirror load"
schematic::device pmos MPL2 {vdda dl pg vdda 4u 20u} "mirror load, output side"
schematic::device cmim CC {pg vdda 60e-6 60e-6} "dominant pole 5.4 pF: PM 53 to 54 deg, GM 14.2 to 14.6 dB at the three corners"

# Reference device and R4
schematic::heading "reference device and R4"
schematic::device pmos MPR1 {vdda pg dr1 vdda 16u 20u} "2.2 uA, W/L 0.8, 320 um2"
schematic::device pmos MPR2 {dr1 vcasp vfb dr1 16u 2u} "cascode, body to source"
schematic::device rppd R4 {vfb vss vss 1e-6 41.3e-6 1 48} "R4 about 540 kohm: 4 I_PTAT = I_REF near 61 C; w and segment as R3"

# Outputs
schematic::heading "outputs, cascoded, sourced"
schematic::device pmos MPS1 {vdda pg ds1 vdda 16u 20u} "iref_sub = I_REF"
schematic::device pmos MPS2 {ds1 vcasp iref_sub ds1 16u 2u} "cascode"
schematic::device pmos MPQ1 {vdda pg dq1 vdda 4u 20u} "iref_sq = I_REF / 4"
schematic::device pmos MPQ2 {dq1 vcasp iref_sq dq1 4u 2u} "cascode"

# Wire loads
schematic::heading "wire loads"
foreach {name net value} {CW1 pg 10f CW2 vfb 20f CW3 dl 5f CW4 tail 5f CW5 vcasp 10f CW6 iref_sub 20f CW7 iref_sq 20f} {
    schematic::device cpara $name [list $net vss $value] "wire load"
}

schematic::write [file join [file dirname [info script]] iref_gen.sch]
