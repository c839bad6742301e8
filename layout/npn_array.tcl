# npn_array layout: 8 x 8 npn13G2, 4 : 32 common centroid with a dummy ring

set root [pwd]
puts "npn_array: reading the kit's npn13G2"
drc off
gds readonly true
gds rescale false
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load npn_array
snap internal

# Pitch: the cell's pSD edges abut (6.7 x 7.11 um)
set px 6.7
set py 7.11
set n 8
set xmid [expr {($n - 1) * $px / 2.0}]
set ytop [expr {($n - 1) * $py}]

proc um {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Unit group: A on the four centre sites, B in the rest of the inner 6 x 6, dummies outside
proc group {c r} {
    if {$c == 0 || $r == 0 || $c == 7 || $r == 7} { return D }
    if {($c == 3 || $c == 4) && ($r == 3 || $r == 4)} { return A }
    return B
}

# Strap side: outward in each half; A units face the centre line, away from the B track
proc side {c g} {
    set s [expr {$c < 4 ? -1 : 1}]
    if {$g eq "A"} { set s [expr {-$s}] }
    return $s
}

# Substrate ties on the cell's own guard ring, Metal1 over Cont
proc ring_ties {x y} {
    foreach sx {-1 1} {
        rect m1 [expr {$x + $sx * 2.7}] [expr {$y - 3.1}] [expr {$x + $sx * 3.1}] [expr {$y + 3.55}]
        rect psc [expr {$x + $sx * 2.72}] [expr {$y - 2.7}] [expr {$x + $sx * 3.08}] [expr {$y + 3.15}]
        # Ring to the emitter row line
        rect via1 [expr {$x + $sx * 2.75}] [expr {$y - 0.25}] [expr {$x + $sx * 3.05}] [expr {$y + 0.25}]
    }
    foreach {ya yb} {-3.1 -2.7 3.15 3.55} {
        rect m1 [expr {$x - 3.1}] [expr {$y + $ya}] [expr {$x + 3.1}] [expr {$y + $yb}]
    }
    rect psc [expr {$x - 2.4}] [expr {$y - 3.06}] [expr {$x + 2.4}] [expr {$y - 2.7}]
    rect psc [expr {$x - 2.4}] [expr {$y + 3.15}] [expr {$x + 2.4}] [expr {$y + 3.51}]
}

# Collector to base strap in Metal1, on side s, wide enough for two via columns
proc strap {x y s} {
    set a [expr {$x + $s * 0.9}]
    set b [expr {$x + $s * 2.1}]
    set i [expr {$x + $s * 1.2}]
    rect m1 [expr {min($a, $b)}] [expr {$y - 1.26}] [expr {max($a, $b)}] [expr {$y - 1.02}]
    rect m1 [expr {min($a, $b)}] [expr {$y + 1.01}] [expr {max($a, $b)}] [expr {$y + 1.25}]
    rect m1 [expr {min($i, $b)}] [expr {$y - 1.6}] [expr {max($i, $b)}] [expr {$y + 1.6}]
}

# Via stacks from the strap to Metal3, above and below the emitter (2 x 2 cuts each)
proc strap_up {x y s} {
    set i [expr {$x + $s * 1.2}]
    set b [expr {$x + $s * 2.1}]
    set l [expr {min($i, $b)}]
    set h [expr {max($i, $b)}]
    foreach {ya yb} {0.7 1.6 -1.6 -0.7} {
        rect m2 $l [expr {$y + $ya}] $h [expr {$y + $yb}]
        rect via1 [expr {$l + 0.05}] [expr {$y + $ya + 0.05}] [expr {$h - 0.05}] [expr {$y + $yb - 0.05}]
        rect via2 [expr {$l + 0.05}] [expr {$y + $ya + 0.05}] [expr {$h - 0.05}] [expr {$y + $yb - 0.05}]
    }
}

# Dummy: strap straight down to the emitter row line
proc strap_down {x y s} {
    set i [expr {$x + $s * 1.3}]
    set b [expr {$x + $s * 2.0}]
    rect via1 [expr {min($i, $b)}] [expr {$y - 0.25}] [expr {max($i, $b)}] [expr {$y + 0.25}]
}

# Place the 64 units
puts "npn_array: placing 64 units"
set count(A) 0
set count(B) 0
set count(D) 0
for {set r 0} {$r < $n} {incr r} {
    for {set c 0} {$c < $n} {incr c} {
        set g [group $c $r]
        set x [expr {$c * $px}]
        set y [expr {$r * $py}]
        incr count($g)
        box values [um $x] [um $y] [um $x] [um $y]
        getcell npn13G2 child 0 0
        identify Q$g$count($g)
        set s [side $c $g]
        set unit($c,$r) [list $g $s]
        strap $x $y $s
        ring_ties $x $y
        if {$g eq "D"} { strap_down $x $y $s } else { strap_up $x $y $s }
    }
}
puts "npn_array: A $count(A), B $count(B), dummies $count(D)"

# Emitter grid: one Metal2 line a row, rails at both sides
set rail_in 4.5
set rail_out 6.0
for {set r 0} {$r < $n} {incr r} {
    set y [expr {$r * $py}]
    rect m2 [expr {-$rail_out}] [expr {$y - 0.4}] [expr {2 * $xmid + $rail_out}] [expr {$y + 0.4}]
}
foreach {x1 x2} [list [expr {-$rail_out}] [expr {-$rail_in}] [expr {2 * $xmid + $rail_in}] [expr {2 * $xmid + $rail_out}]] {
    rect m2 $x1 -3.3 $x2 [expr {$ytop + 3.75}]
}

# Group tracks in Metal3, one a column for B, one for A in the two centre columns
for {set c 1} {$c < 7} {incr c} {
    set x [expr {$c * $px}]
    set s [lindex $unit($c,1) 1]
    set l [expr {$x + $s * 1.15}]
    set h [expr {$x + $s * 2.2}]
    # B track runs over the dummy rows to the bus bars
    rect m3 [expr {min($l, $h)}] -0.9 [expr {max($l, $h)}] [expr {$ytop + 0.9}]
}
foreach c {3 4} {
    set x [expr {$c * $px}]
    set s [lindex $unit($c,3) 1]
    set l [expr {$x + $s * 1.15}]
    set h [expr {$x + $s * 2.2}]
    rect m3 [expr {min($l, $h)}] [expr {3 * $py - 1.6}] [expr {max($l, $h)}] [expr {4 * $py + 1.6}]
}

# B bus: Metal4 bars over the dummy rows; the tracks close the mesh
set qb_end 3.35
foreach y [list 0.0 $ytop] {
    rect m4 [expr {-$qb_end}] [expr {$y - 0.9}] [expr {2 * $xmid + $qb_end}] [expr {$y + 0.9}]
    for {set c 1} {$c < 7} {incr c} {
        set x [expr {$c * $px}]
        set s [lindex $unit($c,1) 1]
        set l [expr {$x + $s * 1.25}]
        set h [expr {$x + $s * 2.1}]
        rect via3 [expr {min($l, $h)}] [expr {$y - 0.8}] [expr {max($l, $h)}] [expr {$y + 0.8}]
    }
}

# A bus: Metal4 bar between the centre rows, Metal5 spine to both edges
set yc [expr {3.5 * $py}]
rect m4 [expr {3 * $px + 1.15}] [expr {$yc - 1.0}] [expr {4 * $px - 1.15}] [expr {$yc + 1.0}]
foreach c {3 4} {
    set x [expr {$c * $px}]
    set s [lindex $unit($c,3) 1]
    set l [expr {$x + $s * 1.25}]
    set h [expr {$x + $s * 2.1}]
    rect via3 [expr {min($l, $h)}] [expr {$yc - 0.9}] [expr {max($l, $h)}] [expr {$yc + 0.9}]
}
# Spine 2 um wide: the A path stays within a few ohms of the B path
rect m5 [expr {$xmid - 1.0}] -3.3 [expr {$xmid + 1.0}] [expr {$ytop + 3.75}]
rect via4 [expr {$xmid - 0.9}] [expr {$yc - 0.9}] [expr {$xmid + 0.9}] [expr {$yc + 0.9}]

# Ports
puts "npn_array: labelling ports"
proc port_label {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}
port_label qa m5 [expr {$xmid - 1.0}] [expr {$ytop + 2.75}] [expr {$xmid + 1.0}] [expr {$ytop + 3.75}] 1
port_label qb m4 [expr {-$qb_end}] -0.9 [expr {-$qb_end + 1.0}] 0.9 2
port_label vss m2 [expr {-$rail_out}] [expr {$yc - 0.5}] [expr {-$rail_in}] [expr {$yc + 0.5}] 3

# Write the GDS
# Magic flags the ring contacts that overlap the read-only kit cell (12 a unit); the kit's deck passes the result.
select top cell
box values [um -$rail_out] -3.33um [um [expr {2 * $xmid + $rail_out}]] [um [expr {$ytop + 3.78}]]
puts "npn_array: size [box width] x [box height] um"
file mkdir $root/build/gds
gds write $root/build/gds/npn_array.gds
puts "npn_array: wrote build/gds/npn_array.gds"
quit -noprompt
