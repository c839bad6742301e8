#!/usr/bin/env tclsh
# startup schematic generator

source [file join [file dirname [info script]] schematic.tcl]

schematic::start startup
schematic::grid 4
schematic::text -400 -500 "level-sensitive start-up, about 75 nA once released"
schematic::text -400 -440 "While vref is below 0.64 to 1.01 V, det is high: act high, MPINJ feeds vref, MPBS speeds the amplifier's bias, and pg is held at a replica of the output device at a few uA."
schematic::text -400 -410 "It is not a latch, so a reference that falls into its 0.5 V wrong state is started again. MNH and MNH2 add hysteresis once released."
schematic::text -400 -380 "MPOK holds it active while vdda is less than about a PMOS threshold above vref, where the amplifier has no headroom."

# Ports
schematic::port iopin vdda -200
schematic::port iopin vss -150
schematic::port ipin vref -100
schematic::port opin pg -50
schematic::port opin act 0
schematic::port iopin bias 50

# Vref sense against a weak pull-up
schematic::device nmos MNS {dn vref vss vss 0.5u 20u} "vref sense: trips at 0.64-1.01 V, above the 0.5 V wrong state"
schematic::device nmos MNH {dn detb hys vss 0.5u 20u} "hysteresis: a second sense once released"
schematic::device nmos MNH2 {hys vref vss vss 0.5u 20u} "hysteresis: re-engages about 30 mV lower"
schematic::device pmos MPU1 {vdda vss pu1 vdda 0.3u 100u} "pull-up: four long in series, 34-107 nA"
schematic::device pmos MPU2 {pu1 vss pu2 vdda 0.3u 100u} "pull-up"
schematic::device pmos MPU3 {pu2 vss pu3 vdda 0.3u 100u} "pull-up"
schematic::device pmos MPU4 {pu3 vss det vdda 0.3u 100u} "pull-up"

# Supply sense: start-up held active while vdda is less than a PMOS threshold above vref
# Below that the amplifier's stack has no headroom, drives pg to its bottom, and vref overshoots on the return.
schematic::device pmos MPOK {vdda vref ok vdda 1u 4u} "vdda sense: on once vdda is about a threshold above vref"
schematic::device nmos MNOKL {ok vdda vss vss 0.5u 100u} "weak pull-down of ok"
schematic::device nmos MNOK {det ok dn vss 2u 1u} "vref sense counts only while ok is high"
schematic::device pmos MPI1 {vdda det detb vdda 2u 1u} "inverter"
schematic::device nmos MNI1 {detb det vss vss 1u 1u} "inverter"

# Act driver
schematic::device pmos MPI2 {vdda detb act vdda 2u 1u} "act driver"
schematic::device nmos MNI2 {act detb vss vss 1u 1u} "act driver"

# Start-up drive while act is high
# A plain pull-down on pg drove the output device far past its final current, and vref rose to 3.4 V before the amplifier woke.
schematic::device pmos MPINJ {vdda detb vref vdda 1u 10u} "feeds vref past the trip point: 6-16 uA"
# The amplifier's 1 uA bias alone charged its long devices' gates too late: pg, released unopposed, overshot vref to 1.39 V.
# Much more current lifts the cascode gate (bias) through RN until the input pair cuts off: at 1/20 um start-up locked in a relaxation at ff, 105 C, 3.6 V.
schematic::device pmos MPBS {vdda detb bias vdda 0.5u 100u} "fast bias start: 0.26-0.47 uA (lone device, ss -40 C 2.5 V to ff 105 C 3.6 V), early in the ramp"
schematic::device pmos MPD {vdda x x vdda 11u 2u} "replica of the output device: pg no lower than a few uA of output"
schematic::device pmos MPSW {x detb pg vdda 2u 0.5u} "joins pg to the replica while active"
schematic::device nmos MNPD {x act vss vss 1u 100u} "replica bias: 1.5-4 uA"
schematic::device pmos MPX {vdda act x vdda 0.5u 1u} "released: x to vdda, else it floats at zero current"

# Power-up state
# A 150 fF CUP coupled the supply ramp into det and held the start-up on until the ramp ended, while vref ran past 1.2 V.
schematic::device cmim CUP {det vdda 5u 5u} "40 fF: det starts high, little ramp coupling"
schematic::device cmim CDN {detb vss 10u 10u} "150 fF: detb starts low"

# Wire loads
schematic::device cpara CWDET {det vss 2f} "wire load"
schematic::device cpara CWDETB {detb vss 2f} "wire load"
schematic::device cpara CWACT {act vss 10f} "wire load: long net"

schematic::write [file join [file dirname [info script]] startup.sch]
