#!/usr/bin/env tclsh
# error_amp schematic generator

source [file join [file dirname [info script]] schematic.tcl]

schematic::start error_amp
schematic::grid 6
schematic::text -400 -500 "folded-cascode error amplifier and output device"
schematic::text -400 -440 "PMOS input, NMOS folding, PMOS cascode mirror load; pg rises with inp - inn."
schematic::text -400 -410 "All bias from ibias (1 uA PTAT in). Dominant pole: CC from pg to vdda."

# Ports
schematic::port iopin vdda -200
schematic::port iopin vss -150
schematic::port ipin inp -100
schematic::port ipin inn -50
schematic::port ipin ibias 0
schematic::port opin pg 50
schematic::port opin vref 100

# Bias
schematic::device rppd RN {ibias nb vss 0.5u 320u} "164k: fold sinks and input pair both 50 mV over saturation"
schematic::device nmos MNB {nb nb vss vss 4u 100u} "bias diode: long for offset"
schematic::device nmos MNPB {pb nb vss vss 2u 100u} "0.5 uA to tail bias"
schematic::device pmos MPPB {vdda pb pb vdda 2u 20u} "tail bias diode"
schematic::device pmos MPT {vdda pb cs vdda 8u 20u} "tail 2 uA: 4x bias diode"

# Input pair, body on the common source
schematic::device pmos MPINP {cs inp f1 cs 240u 10u 8} "input: 0.13 mV sigma"
schematic::device pmos MPINN {cs inn f2 cs 240u 10u 8} "input: 0.13 mV sigma"

# Folding sinks and cascodes
schematic::device nmos MNF1 {f1 nb vss vss 6u 100u} "fold 1.5 uA: low gm for offset"
schematic::device nmos MNF2 {f2 nb vss vss 6u 100u} "fold 1.5 uA: low gm for offset"
schematic::device nmos MNC1 {x ibias f1 vss 4u 2u} "cascode: small cap"
schematic::device nmos MNC2 {pg ibias f2 vss 4u 2u} "cascode: small cap at pg"

# PMOS cascode mirror load
schematic::device rppd RP {pm x vss 0.5u 520u} "267k: load pair 50 mV over saturation at ss, -40 C"
schematic::device pmos MPL2 {a1 x pm vdda 10u 2u} "cascode: weak inversion"
schematic::device pmos MPR2 {a2 x pg vdda 10u 2u} "cascode: weak inversion"
schematic::device pmos MPL1 {vdda pm a1 vdda 8u 40u} "load: long for offset, wide for VSG at ff, 105 C"
schematic::device pmos MPR1 {vdda pm a2 vdda 8u 40u} "load: long for offset, wide for VSG at ff, 105 C"

# Output device and compensation
schematic::device pmos MOUT {vdda pg vref vdda 40u 2u 4} "output: 14.5-22 uA over the corners and crossings, VSG margin"
schematic::device cmim CC {pg vdda 50u 50u 4} "15 pF dominant pole to vdda"

schematic::write [file join [file dirname [info script]] error_amp.sch]
