#!/usr/bin/env tclsh
# core_res schematic generator

source [file join [file dirname [info script]] schematic.tcl]

# Unit segment, about 2.2 kohm
set width 1e-6
set length 8.24e-6

# Series string of unit segments between two nets, with an optional last segment of units in parallel
proc string {name column from to units {parallel 0}} {
    global width length
    set net $from
    set count [expr {$parallel > 0 ? $units + 1 : $units}]
    for {set unit 1} {$unit <= $count} {incr unit} {
        set next [expr {$unit == $count ? $to : "${name}_n$unit"}]
        set y [expr {-400 + (($unit - 1) % 20) * 100}]
        set x [expr {$column + (($unit - 1) / 20) * 120}]
        set copies [expr {$unit > $units ? $parallel : 1}]
        schematic::rppd ${name}_$unit $x $y $net $next vss $width $length $copies
        set net $next
    }
}

schematic::start core_res
schematic::text -400 -760 "every resistor is a string of one rppd unit (w 1 um, l 8.24 um, about 2.2 kohm), so heads and TC cancel in each ratio"

# Ports
schematic::port iopin vref -400
schematic::port iopin vtop -350
schematic::port iopin ra -300
schematic::port iopin lt -250
schematic::port iopin nb -200
schematic::port iopin qb -150
schematic::port iopin vss -100

# Rt: 8 units, sets the 1.2 V scaling with Rb
schematic::text 0 -560 "Rt 8 units: VREF = (1 + Rt/Rb) VTOP + Rt (IA + IB)"
string Rt 0 vref vtop 8

# Rb: 52 units, about 7.9 uA at VTOP
schematic::text 400 -560 "Rb 52 units: with the R2a quarter unit, puts the box-TC minimum at 1.2 V and code 64"
string Rb 400 vtop vss 52

# R2a: 20 units and a quarter unit (four in parallel), sets IA
schematic::text 1000 -560 "R2a 20.25 units: rho = 0.988 at code 64 leaves the hot side to the curvature current"
string R2a 1000 vtop ra 20 4

# R2b: 18 units, the ladder adds 0 to 16 more
schematic::text 1400 -560 "R2b 18 units: ladder in series trims rho"
string R2b 1400 vtop lt 18

# R1: 5 units, IB = dVBE / R1, about 5 uA
schematic::text 1800 -560 "R1 5 units: 5 uA branch current"
string R1 1800 nb qb 5

schematic::write [file join [file dirname [info script]] core_res.sch]
