#!/usr/bin/env tclsh
# ptat_gen schematic generator

source [file join [file dirname [info script]] schematic.tcl]

schematic::start ptat_gen
schematic::grid 8 400 400
schematic::text -400 -700 "PTAT current generator with 8 : 64 npn pair: I_PTAT = VT ln8 / R3 = 0.5 uA at 27 C"

# Ports
schematic::ports -400 {iopin vdda iopin vss opin ip4 opin iamp opin iiref opin ivp}

# Self-biased loop
schematic::heading "self-biased loop: branch a 8 npn, branch b R3 + 64 npn"
schematic::device pmos MPA1 {vdda vp da vdda 4u 20u} "loop mirror unit 0.5 uA: W/L 0.2 for strong inversion, 80 um2 for 0.3% match; longer L slows settling past 50 us"
schematic::device pmos MPA2 {da vcasp vn da 4u 2u} "cascode, body tied to source"
schematic::device nmos MNA {vn vn xa vss 30u 30u} "follower pair 900 um2: 0.33 mV VT sigma, 0.6% of I_PTAT"
for {set unit 1} {$unit <= 8} {incr unit} {
    schematic::device npn QA$unit {xa vss vss} [expr {$unit == 1 ? "branch a: 8 separate instances, 62 nA each" : "branch a unit"}]
}
schematic::device pmos MPB1 {vdda vp db vdda 4u 20u} "loop mirror unit, diode side"
schematic::device pmos MPB2 {db vcasp vp db 4u 2u} "low-voltage cascode diode"
schematic::device nmos MNB {vp vn rtop vss 30u 30u} "follower pair, matched to MNA"
schematic::device rppd R3 {rtop xb vss 1e-6 41.3e-6 1 9} "R3 108 kohm: VT ln8 / 0.5 uA; w=1u like R4 so TCs cancel in the ratio"
for {set unit 1} {$unit <= 64} {incr unit} {
    schematic::device npn QB$unit {xb vss vss} [expr {$unit == 1 ? "branch b: 64 separate instances, 8:1 density" : "branch b unit"}]
}

# Cascode bias
schematic::heading "cascode bias"
schematic::device pmos MPC1 {vdda vp dc vdda 4u 20u} "copy of I_PTAT for the bias"
schematic::device pmos MPC2 {dc vcasp vbn dc 4u 2u} "cascode"
schematic::device nmos MNC1 {vbn vbn vss vss 4u 10u} "nmos diode, also feeds the start-up sense"
schematic::device nmos MNC2 {vcasp vbn vss vss 4u 10u} "sink for the cascode diode"
schematic::device pmos MPC3 {vdda vcasp vcasp vdda 2u 20u} "half width: VSG 0.39 to 0.69 V above the cascodes, which is the mirrors' VSD, 0.16 V over saturation at least"

# Start-up
schematic::heading "start-up"
schematic::device cmim CS {start vdda 10e-6 10e-6} "lifts start with the vdda ramp"
schematic::device pmos MPS1 {vdda vcasp start vdda 0.3u 100u} "weak pull-up, gate on vcasp: 15 to 25 nA once running"
schematic::device nmos MNS1 {start vbn vss vss 4u 10u} "releases start when the loop carries current"
schematic::device nmos MNS2 {vp start vn vss 0.5u 10u} "pulls vp and charges the follower gates"
schematic::device nmos MNS3 {vcasp start vn vss 0.5u 10u} "opens the cascodes during start-up"
schematic::device nmos MNS4 {vp start xa vss 0.5u 10u} "needed at ss, 2.5 V, -40 C where vp settles below vn"

# Outputs
schematic::heading "outputs, cascoded, all sourced"
schematic::device pmos MPO1 {vdda vp do1 vdda 16u 20u} "ip4 = 4 I_PTAT, 2 uA to comp_sub"
schematic::device pmos MPO2 {do1 vcasp ip4 do1 16u 2u} "cascode"
schematic::device pmos MPO3 {vdda vp iamp vdda 8u 20u} "iamp = 2 I_PTAT, 1 uA; no cascode, since iamp sits at 1.4 to 1.7 V"
schematic::device pmos MPO5 {vdda vp do3 vdda 8u 20u} "iiref = 2 I_PTAT, 1 uA bias of iref_gen"
schematic::device pmos MPO6 {do3 vcasp iiref do3 8u 2u} "cascode"
schematic::device pmos MPO7 {vdda vp do4 vdda 8u 20u} "ivp = 2 I_PTAT, 1 uA to the test resistor"
schematic::device pmos MPO8 {do4 vcasp ivp do4 8u 2u} "cascode"

# Wire loads
schematic::heading "wire loads"
foreach {name net value} {CW1 vp 20f CW2 vn 10f CW3 xa 10f CW4 xb 20f CW5 vcasp 10f CW6 vbn 5f CW7 start 5f CW8 ip4 20f CW9 iamp 20f CW10 iiref 10f CW11 ivp 20f} {
    schematic::device cpara $name [list $net vss $value] "wire load"
}

schematic::write [file join [file dirname [info script]] ptat_gen.sch]
