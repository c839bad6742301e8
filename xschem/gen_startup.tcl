#!/usr/bin/env tclsh
# startup schematic generator

source [file join [file dirname [info script]] schematic.tcl]

schematic::start startup
schematic::grid 4
schematic::text -400 -560 "level-sensitive start-up, 110 to 240 nA once released"
schematic::text -400 -500 "While vref is below 0.64 to 1.01 V, or vdda lacks headroom above it, det is high: MPINJ feeds vref and MPBS speeds the amplifier's bias."
schematic::text -400 -470 "act, which holds pg at a replica of the output device and gates I_COMP off, falls only once det is low and the amplifier's bias (bias) is up as well."
schematic::text -400 -440 "Both senses end in Schmitt triggers, so detb, bokb and act switch from rail to rail and never rest between them."
schematic::text -400 -410 "Once the bias is up, the replica's bias adds a copy of the amplifier's PTAT bias, so the drive follows the core's current and vref passes the sense at every corner."
schematic::text -400 -380 "It is not a latch, so a reference that falls into a wrong state is started again. MNH and MNH2 add hysteresis once released."

# Ports
schematic::port iopin vdda -200
schematic::port iopin vss -150
schematic::port ipin vref -100
schematic::port opin pg -50
schematic::port opin act 0
schematic::port iopin bias 50

# Vref sense against a weak pull-up
schematic::heading "vref and headroom sense"
schematic::device nmos MNS {dn vref vss vss 0.5u 20u} "vref sense: trips at 0.64-1.01 V, above the 0.5 V wrong state"
schematic::device nmos MNH {dn detb hys vss 0.5u 20u} "hysteresis: a second sense once released"
schematic::device nmos MNH2 {hys vref vss vss 0.5u 20u} "hysteresis: re-engages about 30 mV lower"
schematic::device nmos MNOK {det ok dn vss 2u 1u} "vref sense counts only while ok is high"
schematic::device pmos MPU1 {vdda vss pu1 vdda 0.3u 100u} "pull-up: four long in series, 34-107 nA"
schematic::device pmos MPU2 {pu1 vss pu2 vdda 0.3u 100u} "pull-up"
schematic::device pmos MPU3 {pu2 vss pu3 vdda 0.3u 100u} "pull-up"
schematic::device pmos MPU4 {pu3 vss det vdda 0.3u 100u} "pull-up"
# The channel charge of the long pull-ups drove their inner nodes to -9 V in the ramp with wiring alone.
schematic::device cmim CP1 {pu1 vdda 5u 5u} "40 fF: pu1 rides the ramp"
schematic::device cmim CP2 {pu2 vdda 5u 5u} "40 fF: pu2 rides the ramp"
schematic::device cmim CP3 {pu3 vdda 5u 5u} "40 fF: pu3 rides the ramp"

# Schmitt trigger det to detb
schematic::heading "Schmitt trigger det to detb"
schematic::device pmos MPS1 {vdda det p1 vdda 0.5u 2u} "input pair: weak, soft edges"
schematic::device pmos MPS2 {p1 det detb vdda 0.5u 2u} "input pair"
schematic::device pmos MPS3 {p1 detb vss vdda 0.5u 2u} "feedback: weak, soft edges"
schematic::device nmos MNT1 {m1 det vss vss 0.5u 2u} "input pair"
schematic::device nmos MNT2 {detb det m1 vss 0.5u 2u} "input pair"
schematic::device nmos MNT3 {vdda detb m1 vss 0.5u 2u} "feedback: weak, soft edges"

# Supply sense: held active while vdda is less than a PMOS threshold above vref
# Below that the amplifier's stack has no headroom, drives pg to its bottom, and vref overshoots on the return.
schematic::heading "supply sense with hysteresis"
schematic::device pmos MPOK {vdda vref ok vdda 1u 4u} "vdda sense: on once vdda is about a threshold above vref"
schematic::device nmos MNOKL {ok vref okl vss 0.5u 100u} "pull-down of ok: 28-45 nA from vref, not vdda"
schematic::device nmos MNOKL2 {okl vref vss vss 0.5u 100u} "pull-down of ok"
schematic::device nmos MNOKH {ok act vss vss 0.3u 60u} "hysteresis: 0.27-0.54 uA more while active"

# Amplifier's bias sense
schematic::heading "amplifier's bias sense"
schematic::device pmos MPUB {vdda vss bsen vdda 0.3u 400u} "pull-up: 34-107 nA"
schematic::device nmos MNBI {bsen bias vss vss 0.5u 100u} "bias sense: bsen falls as bias nears its final 1.41-1.68 V"
schematic::device cmim CUPB {bsen vdda 12u 12u} "216 fF: bsen starts high against MPUB's channel charge"
schematic::device pmos MPB1 {vdda bsen p2 vdda 0.5u 2u} "Schmitt trigger bsen to bokb: weak, soft edges"
schematic::device pmos MPB2 {p2 bsen bokb vdda 0.5u 2u} "input pair"
schematic::device pmos MPB3 {p2 bokb vss vdda 0.5u 2u} "feedback"
schematic::device nmos MNB1 {m2 bsen vss vss 0.5u 2u} "input pair"
schematic::device nmos MNB2 {bokb bsen m2 vss 0.5u 2u} "input pair"
schematic::device nmos MNB3 {vdda bokb m2 vss 0.5u 2u} "feedback"

# Release: vref up, headroom and bias up
# Released on vref alone, the reference collapsed once at ff, 105 C, 3.6 V: the amplifier, still unbiased, let pg rise.
schematic::heading "act: released once both senses agree"
schematic::device pmos MPA1 {vdda detb act vdda 0.5u 2u} "NAND: soft edges into act's load"
schematic::device pmos MPA2 {vdda bokb act vdda 0.5u 2u} "NAND"
schematic::device nmos MNA1 {act detb na vss 0.5u 2u} "NAND"
schematic::device nmos MNA2 {na bokb vss vss 0.5u 2u} "NAND"
schematic::device pmos MPI3 {vdda act actb vdda 0.5u 2u} "actb: MPSW, MPBS and the replica follow act's stage; soft edges"
schematic::device nmos MNI3 {actb act vss vss 0.5u 2u} "actb"

# Start-up drive
# A plain pull-down on pg drove the output device far past its final current, and vref rose to 3.4 V before the amplifier woke.
schematic::heading "drive while active"
schematic::device pmos MPINJ {vdda detb vref vdda 1u 10u} "feeds vref up to the trip: 6-16 uA"
# The amplifier's 1 uA bias alone charged its long devices' gates too late: pg, released unopposed, overshot vref to 1.39 V.
schematic::device pmos MPBS {vdda actb bias vdda 0.3u 60u} "fast bias start: 0.21-0.71 uA while active"
schematic::device pmos MPD {vdda x x vdda 16u 2u} "replica of the output device: 24/2 um stuck vref at 0.64 V at ff, 105 C, 2.5 V, 11/2 um overshot it to 1.45 V at ss, -40 C, 3.6 V"
schematic::device pmos MPSW {x actb pg vdda 2u 0.5u} "joins pg to the replica while active"
schematic::device nmos MNPD {x act xo vss 1u 100u} "replica bias: 1.5-4 uA"
# The fixed bias alone fell with temperature and held vref at 0.74 V at ss, 105 C, 2.5 V, on the vref sense's trip.
# The switch on act sits above MNPT: below it, MNPT's source floated once released and a DC sweep found no operating point.
schematic::device nmos MNPTA {x act xa vss 2u 1u} "only while active"
schematic::device nmos MNPT {xa bias xs vss 4u 20u} "replica bias from the amplifier's 1 uA PTAT: five times its bias diode's W/L"
schematic::device rppd RS {xs xr vss 0.5u 64u} "33k, a fifth of the amplifier's RN: the same drop, so MNPT mirrors at about 5 (4.2 to 6.9 uA)"
schematic::device nmos MNPTB {xr bokb xo vss 2u 1u} "only once the bias is up, so MPBS's push is not mirrored"
# In a dip below about vref plus a threshold the output device ran in triode at the replica's gate voltage,
# held vref within 50 mV of VDDA and carried it to 1.44 V on the return; with no headroom it is held off instead.
schematic::device nmos MNPDOK {xo ok vss vss 2u 1u} "replica off while ok is low: pg rises to an idle replica"
schematic::device pmos MPX {vdda act x vdda 0.5u 1u} "released: x to vdda, else it floats at zero current"
# With no headroom the amplifier pulled pg to its bottom past the idle replica, and vref followed VDDA within 50 mV.
schematic::device pmos MPOFF {vdda ok pg vdda 0.5u 1u} "no headroom (ok low): output device off"

# Power-up state
schematic::heading "power-up state"
schematic::device cmim CUP {det vdda 5u 5u} "40 fF: det starts high, little ramp coupling"
schematic::device cmim CDN {detb vss 10u 10u} "150 fF: detb starts low"

# Wire loads
schematic::device cpara CWDET {det vss 2f} "wire load"
schematic::device cpara CWDETB {detb vss 2f} "wire load"
schematic::device cpara CWBSEN {bsen vss 2f} "wire load"
schematic::device cpara CWPU1 {pu1 vss 2f} "wire load"
schematic::device cpara CWPU2 {pu2 vss 2f} "wire load"
schematic::device cpara CWPU3 {pu3 vss 2f} "wire load"
schematic::device cpara CWACT {act vss 10f} "wire load: long net"
schematic::device cpara CWACTB {actb vss 5f} "wire load"
schematic::device cpara CWBOKB {bokb vss 5f} "wire load"
schematic::device cpara CWP1 {p1 vss 1f} "wire load"
schematic::device cpara CWM1 {m1 vss 1f} "wire load"
schematic::device cpara CWP2 {p2 vss 1f} "wire load"
schematic::device cpara CWM2 {m2 vss 1f} "wire load"
schematic::device cpara CWNA {na vss 1f} "wire load"
schematic::device cpara CWXO {xo vss 1f} "wire load"
schematic::device cpara CWXS {xs vss 2f} "wire load"
schematic::device cpara CWXR {xr vss 1f} "wire load"
schematic::device cpara CWXA {xa vss 1f} "wire load"
schematic::device cpara CWOKL {okl vss 5f} "wire load: joins two 100 um devices"

schematic::write [file join [file dirname [info script]] startup.sch]
