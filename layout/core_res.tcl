# core_res layout: rppd unit array, Rt Rb R2a R2b R1 on a shared centroid

puts "core_res: drawing the unit segment"
drc off
snap internal
set unit [magic::gencell_makecell sg13g2::rppd w 1 l 8.24 nx 1 m 1 guard 0 bar 0 vias 0 doports 0]
# EXTBlock 0.18 um past the poly (Rppd.d): Magic writes rppd without it
load $unit
units microns
property MASKHINTS_EXTBLOCK "-0.68 -4.73 0.68 4.73"
units internal
load core_res

# Column pitch 2 um (1 um poly, 1.04 um between head metals)
set px 2.0
# Pads 2 um deep take 2 x 4 vias; tracks 1.2 um wide take 2 x 3 Via1 at a tap
set pd 2.0
set tw 1.2
# Row pitch: segment 8.8 um between heads, channel of two pad zones and four tracks
set py [expr {8.8 + 2 * $pd + 7.1}]
# Head contact centre from the segment centre, half width of the head metal
set hy 4.40
set hw 0.48

proc um {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc cx {c} { return [expr {$c * $::px}] }
proc opp {s} { return [expr {$s eq "t" ? "b" : "t"}] }
# Head: y of its contact row and its outward direction
proc hy {r s} { return [expr {$r * $::py + ($s eq "t" ? $::hy : -$::hy)}] }
proc dir {s} { return [expr {$s eq "t" ? 1 : -1}] }

# Channel c lies below row 2 - c; its tracks count up from its lower heads
proc lower {ch} { return [expr {(1 - $ch) * $::py + $::hy}] }
proc ty {ch k} { return [expr {[lower $ch] + $::pd + 1.0 + 1.7 * $k}] }

# Segments
proc seg {c r} {
    box values [um [cx $c]] [um [expr {$r * $::py}]] [um [cx $c]] [um [expr {$r * $::py}]]
    getcell $::unit child 0 0
}

# Metal1 strap over the heads of columns c1 to c2
proc strap {r s c1 c2} {
    set y [hy $r $s]
    set d [dir $s]
    rect m1 [expr {[cx $c1] - $::hw}] [expr {$y - 0.08 * $d}] [expr {[cx $c2] + $::hw}] [expr {$y + 0.42 * $d}]
}

# Series string through adjacent columns; returns the exit side
proc serp {r cols entry} {
    set s [opp $entry]
    foreach a [lrange $cols 0 end-1] b [lrange $cols 1 end] {
        strap $r $s [expr {min($a, $b)}] [expr {max($a, $b)}]
        set s [opp $s]
    }
    return [opp $s]
}

# Metal2 track k of channel ch over columns c1 to c2
proc track {ch k c1 c2} {
    set y [ty $ch $k]
    rect m2 [expr {[cx $c1] - $::hw}] [expr {$y - $::tw / 2}] [expr {[cx $c2] + $::hw}] [expr {$y + $::tw / 2}]
}

# Head down or up to a track
proc tap {r s c ch k} {
    set y [ty $ch $k]
    rect m1 [expr {[cx $c] - $::hw}] [expr {[hy $r $s] - 0.08 * [dir $s]}] [expr {[cx $c] + $::hw}] [expr {$y + $::tw / 2 * [dir $s]}]
    rect via1 [expr {[cx $c] - $::hw}] [expr {$y - $::tw / 2}] [expr {[cx $c] + $::hw}] [expr {$y + $::tw / 2}]
}

# Pad beside a head, pd deep into the channel; returns its y span
proc pad {r s c layer} {
    set y [hy $r $s]
    set d [dir $s]
    set far [expr {$y + ($::pd + 0.1) * $d}]
    rect m1 [expr {[cx $c] - $::hw}] [expr {$y - 0.08 * $d}] [expr {[cx $c] + $::hw}] $far
    if {$layer ne "m1"} {
        rect $layer [expr {[cx $c] - $::hw}] [expr {$y + 0.1 * $d}] [expr {[cx $c] + $::hw}] $far
    }
    return [list [expr {$y + 0.1 * $d}] $far]
}

# Via stack from a head to Metal3
proc stack {r s c} {
    lassign [pad $r $s $c via1] y1 y2
    rect via2 [expr {[cx $c] - $::hw}] $y1 [expr {[cx $c] + $::hw}] $y2
    return [list $y1 $y2]
}

# Metal3 riser between two stacks in column c, 1.5 um wide
proc riser {c from to} {
    set ys [concat $from $to]
    rect m3 [expr {[cx $c] - 0.75}] [tcl::mathfunc::min {*}$ys] [expr {[cx $c] + 0.75}] [tcl::mathfunc::max {*}$ys]
}

# Metal1 dogleg across channel 1 from an upper head in column a to a lower head in column b
proc dogleg {a b} {
    set yu [hy 1 b]
    set yl [hy 0 t]
    set ym [expr {($yu + $yl) / 2.0}]
    rect m1 [expr {[cx $a] - $::hw}] [expr {$ym - 0.5}] [expr {[cx $a] + $::hw}] [expr {$yu + 0.08}]
    rect m1 [expr {min([cx $a], [cx $b]) - $::hw}] [expr {$ym - 0.5}] [expr {max([cx $a], [cx $b]) + $::hw}] [expr {$ym + 0.5}]
    rect m1 [expr {[cx $b] - $::hw}] [expr {$yl - 0.08}] [expr {[cx $b] + $::hw}] [expr {$ym + 0.5}]
}

proc cols {a b} {
    set step [expr {$b >= $a ? 1 : -1}]
    set out {}
    for {set c $a} {$c != $b + $step} {incr c $step} { lappend out $c }
    return $out
}

# Floorplan, columns -19 to 19. B is T turned about the centre, M is symmetric:
#   T  D D | Rb 8 | R2a 10 | R2b 9 | Rb 8 | D D
#   M  D | Rb 10 | Rt 4 | R2a// 2 | R1 5 | R2a// 2 | Rt 4 | Rb 10 | D
#   B  D D | Rb 8 | R2b 9 | R2a 10 | Rb 8 | D D
puts "core_res: placing 117 segments"
foreach r {1 0 -1} {
    foreach c [cols -19 19] { seg $c $r }
}

# R1: nb at the top of column -2, qb at the end of a link from the bottom of column 2
puts "core_res: R1, Rt and R2a//"
serp 0 [cols -2 2] t
set nb [pad 0 t -2 m1]
set q2 [pad 0 b 2 via1]

# R1 balance link: Metal2 0.4 um wide, pad zone of channel 2, qb pad at its end.
# It gives R1 its share of the R2b link's wiring, so R2b/R1 keeps its ratio.
set qx 16.5 ;# far end, set on the extracted R2b/R1
set qy [lindex $q2 1]
rect m2 [expr {[cx 2] + $hw}] $qy [expr {$qx - $hw}] [expr {$qy + 0.4}]
rect m2 [expr {$qx - $hw}] $qy [expr {$qx + $hw}] [expr {$qy + 2 * $hw}]
set qb [list $qy [expr {$qy + 2 * $hw}]]

# Rt: vref, four left, channel 1 track 1 across, four right, vtop
serp 0 [cols -8 -5] t
serp 0 [cols 5 8] t
set vref [pad 0 t -8 m1]
tap 0 t -5 1 1
tap 0 t 5 1 1
track 1 1 -5 5

# R2a//: four units from n20 (channel 2, track 1) to ra (channel 1, track 0)
foreach pair {{-4 -3} {3 4}} {
    foreach s {t b} { strap 0 $s {*}$pair }
    foreach c $pair {
        tap 0 t $c 1 0
        tap 0 b $c 2 1
    }
}
track 1 0 -4 4
track 2 1 -4 9

# R2a: vtop, T columns -9 to 0, riser in column 0, B columns 0 to 9, n20
puts "core_res: R2a and R2b"
serp 1 [cols -9 0] b
serp -1 [cols 0 9] t
riser 0 [stack 1 b 0] [stack -1 t 0]
tap -1 t 9 2 1

# R2b: vtop, T columns 9 to 1, balance link in channel 0, riser in column -1, B columns -1 to -9, lt
serp 1 [cols 9 1] b
serp -1 [cols -1 -9] t
set jog [pad 1 t 1 via1]
riser -1 $jog [stack -1 t -1]

# R2b balance link: Metal2 out from column 1, Metal3 back to the riser, 0.4 um wide.
# R2a's path sees more wiring (the vtop track's drop from Rt to Rb, the n20 and ra links);
# this link matches it, referred through rho.
set lw 0.4
set lx -18.0 ;# far end, set on the extracted R2b/R2a
set ly [expr {([lindex $jog 0] + [lindex $jog 1]) / 2.0}]
rect m2 [expr {$lx - $hw}] [expr {$ly - $lw / 2}] [expr {[cx 1] - $hw}] [expr {$ly + $lw / 2}]
rect via2 [expr {$lx - $hw}] [expr {$ly - $hw}] [expr {$lx + $hw}] [expr {$ly + $hw}]
rect m3 [expr {$lx - $hw}] [expr {$ly - $lw / 2}] [expr {[cx -1] - 0.75}] [expr {$ly + $lw / 2}]
set lt [pad -1 b -9 m1]

# Rb: vtop, TL, ML, channel 1 track 2, MR, TR, riser in column 10, BR, channel 2 track 0, BL, vss
puts "core_res: Rb"
serp 1 [cols -10 -17] b
dogleg -17 -18
serp 0 [cols -18 -9] t
tap 0 t -9 1 2
tap 0 t 9 1 2
track 1 2 -9 9
serp 0 [cols 9 18] t
dogleg 17 18
serp 1 [cols 17 10] b
riser 10 [stack 1 b 10] [stack -1 t 10]
serp -1 [cols 10 17] t
tap -1 t 17 2 0
tap -1 t -10 2 0
track 2 0 -10 17
serp -1 [cols -10 -17] t

# vtop: channel 1 track 3 from Rb, R2a, R2b and the end of Rt
foreach {r s c} {1 b -10 1 b -9 1 b 9 0 t 8} { tap $r $s $c 1 3 }
track 1 3 -10 9

# Substrate tie ring (P+ active outside NWell), Metal1 over it
puts "core_res: dummies and substrate ring"
set rx 40.0
set ry [expr {$py + $hy + $pd + 0.6}]
# Ring side: 1 um of P+ active and Metal1, contacts 0.2 um inside (Cnt.c, Cnt.g2)
proc ring_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
ring_side [expr {-$rx - 1.0}] [expr {-$ry - 1.0}] [expr {$rx + 1.0}] [expr {-$ry}]
ring_side [expr {-$rx - 1.0}] $ry [expr {$rx + 1.0}] [expr {$ry + 1.0}]
ring_side [expr {-$rx - 1.0}] [expr {-$ry - 1.0}] [expr {-$rx}] [expr {$ry + 1.0}]
ring_side $rx [expr {-$ry - 1.0}] [expr {$rx + 1.0}] [expr {$ry + 1.0}]

# nb balance plate: Metal1 on nb over the substrate, Metal2 on vss above it
# Node A's wiring in npn_array and error_amp has about 14 fF more than node B's; this adds it to nb.
# Channel 1 between the Rb dogleg and the vtop tap, 0.6 um clear of both and of the heads
set plx1 [expr {[cx -17] + $hw + 0.6}]
set plx2 [expr {[cx -10] - $hw - 0.6}]
set ply1 [expr {[hy 0 t] + 0.42 + 0.6}]
set ply2 [expr {[hy 1 b] - 0.42 - 0.6}]
rect m1 $plx1 $ply1 $plx2 $ply2
# nb feed: Metal3 low in the pad zone of channel 1, away from track 0 (ra)
set fy1 [expr {[lindex $nb 0] + 0.5}]
set fy2 [expr {$fy1 + 0.6}]
foreach x [list [expr {[cx -2] - $hw}] [expr {$plx2 - 2 * $hw}]] {
    rect via1 $x $fy1 [expr {$x + 2 * $hw}] $fy2
    rect via2 $x $fy1 [expr {$x + 2 * $hw}] $fy2
}
rect m3 [expr {$plx2 - 2 * $hw}] $fy1 [expr {[cx -2] + $hw}] $fy2
# vss shield: Metal2 from the ring over the plate, 0.6 um clear of the feed
rect m2 [expr {-$rx - 1.0}] $ply1 [expr {$plx2 - 2 * $hw - 0.6}] $ply2
rect via1 [expr {-$rx - 0.9}] [expr {$ply1 + 0.1}] [expr {-$rx - 0.1}] [expr {$ply2 - 0.1}]

# Dummies: both heads on the ring; BL's last head joins the B row's left dummies
foreach side {-1 1} {
    foreach {r s first} {1 t 18 1 b 18 0 t 19 0 b 19 -1 t 18 -1 b 18} {
        if {$side < 0 && $r == -1 && $s eq "t"} { set first 17 }
        set y [hy $r $s]
        set d [dir $s]
        set inner [expr {$side * ([cx $first] - $hw)}]
        rect m1 $inner [expr {$y - 0.08 * $d}] [expr {$side * $rx}] [expr {$y + 0.42 * $d}]
    }
}

# Ports on metal
proc port_label {name layer x1 x2 span} {
    lassign $span y1 y2
    box values [um $x1] [um [expr {min($y1, $y2)}]] [um $x2] [um [expr {max($y1, $y2)}]]
    label $name c $layer
}
foreach {name c} {vref -8 nb -2 lt -9} {
    port_label $name m1 [expr {[cx $c] - $hw}] [expr {[cx $c] + $hw}] [set $name]
}
port_label qb m2 [expr {$qx - $hw}] [expr {$qx + $hw}] $qb
port_label vtop m2 -1.0 1.0 [list [expr {[ty 1 3] - $tw / 2}] [expr {[ty 1 3] + $tw / 2}]]
port_label ra m2 -1.0 1.0 [list [expr {[ty 1 0] - $tw / 2}] [expr {[ty 1 0] + $tw / 2}]]
port_label vss m1 -1.0 1.0 [list [expr {-$ry - 1.0}] [expr {-$ry}]]

file mkdir build/gds
gds write build/gds/core_res.gds
puts "core_res: wrote build/gds/core_res.gds"
quit -noprompt
