#!/usr/bin/env tclsh
# npn_array schematic generator

source [file join [file dirname [info script]] schematic.tcl]

schematic::start npn_array
schematic::text -400 -660 "4 + 32 unit npn13G2, one instance each, so that each draws its own area mismatch"

# Ports
schematic::port iopin qa -400
schematic::port iopin qb -350
schematic::port iopin vss -300

# Q1 group, 4 units
schematic::text 0 -560 "QA: 4 units at node A, 1:8 density against QB"
for {set unit 1} {$unit <= 4} {incr unit} {
    schematic::npn QA$unit [expr {$unit * 200}] -450 qa vss vss
}

# Q8 group, 32 units
schematic::text 0 -310 "QB: 32 units below R1"
for {set unit 1} {$unit <= 32} {incr unit} {
    set column [expr {($unit - 1) % 8}]
    set row [expr {($unit - 1) / 8}]
    schematic::npn QB$unit [expr {200 + $column * 200}] [expr {-200 + $row * 150}] qb vss vss
}

# Dummy ring: drawn only
# The 28 dummies of the 8 x 8 ring have every terminal on vss, so they carry no current and no charge.
# LVS drops such shorted dummies, and the kit's VBIC model stops Newton's first operating point on an
# npn13G2 that is off, so the schematic leaves them out.
schematic::text 0 440 "QD: 28 dummies of the 8 x 8 ring are drawn only (every terminal on vss)"

schematic::write [file join [file dirname [info script]] npn_array.sch]
