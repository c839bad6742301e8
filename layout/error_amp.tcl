# error_amp layout

set run build/layout/error_amp
file mkdir $run build/gds
cd $run
drc off
foreach f [glob -nocomplain *.mag *.ext] { file delete $f }
load error_amp -silent
puts "error_amp: drawing"

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

# Paint a rectangle in microns
proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1,$x2)}]] [snap [expr {min($y1,$y2)}]] \
        [snap [expr {max($x1,$x2)}]] [snap [expr {max($y1,$y2)}]]
    paint $layer
}

# Square via centred on a point
proc via {layer x y {h 0.15}} { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }

# Via stack from Metal1 or Metal2 up to Metal4
proc stack {x y {from 1}} {
    if {$from == 1} { via via1 $x $y }
    via via2 $x $y 0.2
    via via3 $x $y 0.2
}

# Stack on a 0.16 um tap ring: its Metal1 pad grows outward only, clear of the gate strap inside
proc ringvia {x y} {
    rect metal1 [expr {$x-0.25}] [expr {$y-0.45}] [expr {$x+0.25}] [expr {$y+0.08}]
    stack $x [expr {$y-0.25}]
}

# Child geometry from its .mag file: bounding box and first position of each label, in microns
proc magread {cell} {
    writeall force $cell
    set f [open $cell.mag]
    set unit 0.01
    set poly {}
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    set layer ""
    while {[gets $f line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set unit [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d] && $layer in {poly polycont ppolyres}} {
            lappend poly [expr {$a * $unit}] [expr {$b * $unit}] [expr {$c * $unit}] [expr {$d * $unit}]
        }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d] && $layer ne "checkpaint"} {
            set x1 [expr {min($x1, $a * $unit)}]; set y1 [expr {min($y1, $b * $unit)}]
            set x2 [expr {max($x2, $c * $unit)}]; set y2 [expr {max($y2, $d * $unit)}]
        }
        if {[regexp {^rlabel \S+ (\S+) (\S+) (\S+) (\S+) \S+ (\S+)} $line -> a b c d name]} {
            set xy [list [expr {($a + $c) * $unit / 2.0}] [expr {($b + $d) * $unit / 2.0}]]
            # Gate label: keep the upper strap
            if {![info exists ::labs($cell,$name)] || ($name eq "G" && [lindex $xy 1] > [lindex $::labs($cell,$name) 1])} {
                set ::labs($cell,$name) $xy
            }
        }
    }
    close $f
    set ::cbb($cell) [list $x1 $y1 $x2 $y2]
    set ::polyx($cell) 0; set ::polyy($cell) 0
    foreach {a b c d} $poly {
        set ::polyx($cell) [expr {max($::polyx($cell), abs($a), abs($c))}]
        set ::polyy($cell) [expr {max($::polyy($cell), abs($b), abs($d))}]
    }
}

# Place a kit device with its lower-left corner at x y
set ::devs {}
proc dev {name gen x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$args
    set ::child($name) [instance list celldef $name]
    if {![info exists ::cbb($::child($name))]} { magread $::child($name) }
    place $name $x $y
    lappend ::devs $name
    return $name
}

# Move a placed device's lower-left corner to x y
proc place {name x y} {
    select clear
    select cell $name
    move to [snap $x] [snap $y]
    set o [select bbox]
    select clear
    lassign $::cbb($::child($name)) a b c d
    set ::cx($name) [expr {[lindex $o 0] - $a}]
    set ::cy($name) [expr {[lindex $o 1] - $b}]
    set ::bbox($name) $o
}

# Label position in parent coordinates
proc lab {name label} {
    lassign $::labs($::child($name),$label) x y
    return [list [expr {$x + $::cx($name)}] [expr {$y + $::cy($name)}]]
}

# Pins: {net kind x y channel}. Every pin gets a stack to Metal4 and a Metal4 stub:
# sd (Metal1 strip), m1 (Metal1 head) and ring (tap ring) go down, g (Metal2 gate strap) goes up
set ::pins {}
proc pin {net kind x y ch} { lappend ::pins [list $net $kind [snap $x] [snap $y] $ch] }

# MOS terminals: strips alternate drain and source from D0; nets per strip
proc mos {name nets gate bulk band {bulkstrips {}}} {
    set n [llength $nets]
    if {$n == 2} {
        set p0 [lab $name D]; set p1 [lab $name S]
    } else {
        set p0 [lab $name D0]; set p1 [lab $name S1]
    }
    set x0 [lindex $p0 0]
    set pitch [expr {[lindex $p1 0] - $x0}]
    set ys [lindex $p0 1]
    set pb [lab $name B]
    set yb [lindex $pb 1]
    set k 0
    foreach net $nets {
        set xs [expr {$x0 + $k * $pitch}]
        pin $net sd $xs $ys $band
        # Well tap shares a source stub
        if {$net eq $bulk && [lsearch $bulkstrips $k] >= 0} { ringvia $xs $yb }
        incr k
    }
    if {$bulkstrips eq {}} { pin $bulk ring [lindex $pb 0] $yb $band }
    set pg [lab $name G]
    pin $gate g [lindex $pg 0] [lindex $pg 1] [expr {$band + 1}]
}

# Resistor of an even number of straight segments in series, Metal1 jumpers alternating.
# The kit's bent rppd extracts with a negative width in Magic, so the bends are jumpers.
proc res {name a b band n} {
    # EXTBlock 0.18 um past the poly (Rppd.d): Magic writes rppd without it
    set c $::child($name)
    set hx [expr {$::polyx($c) + 0.18}]
    set hy [expr {$::polyy($c) + 0.18}]
    load $c -silent
    property MASKHINTS_EXTBLOCK "-$hx -$hy $hx $hy"
    load error_amp -silent
    for {set k 0} {$k < $n} {incr k} {
        set top($k) [lab $name R1_$k]
        set bot($k) [lab $name R2_$k]
    }
    # Both ends at the bottom, so their stubs cross no head
    for {set k 0} {$k < $n} {incr k 2} {
        set k1 [expr {$k + 1}]
        rect metal1 [lindex $top($k) 0] [expr {[lindex $top($k) 1] - 0.15}] [lindex $top($k1) 0] [expr {[lindex $top($k) 1] + 0.15}]
    }
    for {set k 1} {$k < $n - 1} {incr k 2} {
        set k1 [expr {$k + 1}]
        rect metal1 [lindex $bot($k) 0] [expr {[lindex $bot($k) 1] - 0.15}] [lindex $bot($k1) 0] [expr {[lindex $bot($k) 1] + 0.15}]
    }
    pin $a m1 [lindex $bot(0) 0] [lindex $bot(0) 1] $band
    pin $b m1 [lindex $bot([expr {$n - 1}]) 0] [lindex $bot([expr {$n - 1}]) 1] $band
    set pb [lab $name B]
    pin vss ring [lindex $pb 0] [lindex $pb 1] $band
}

# Band floor: place devices left to right from x0 with a gap
proc band {y x0 gap items} {
    set x $x0
    foreach item $items {
        lassign $item name gen args
        dev $name $gen $x $y {*}$args
        set x [expr {[lindex $::bbox($name) 2] + $gap}]
    }
    return $x
}

proc top_of {names} {
    set t -1e9
    foreach n $names { set t [expr {max($t, [lindex $::bbox($n) 3])}] }
    return $t
}

# Floorplan: four bands of devices, each with its own tap ring, and a channel under
# each band. Sources, drains and taps drop on Metal4 stubs into the channel below,
# gates rise into the channel above; Metal3 tracks, one a net, run to Metal4 columns
# on the right, and CC sits right of the columns.

# Common device settings
# Gate contacts at both ends give the implant room past the gate (pSD.i1, pSD.j1);
# no Metal2 on the strips, whose ends the kit draws 0.15 um from the gate straps (M2.b)
set nm {guard 1 topc 1 botc 1 conn_gates 1 full_metal 1 viasrc 0 viadrn 0}
set rs {bar 0 guard 1 vias 0}
set nseg 16   ;# RN 320 um as 16 segments of 20 um, RP 520 um as 16 of 32.5 um, band 1 about 34 um tall

# Track pitch and channel margin
set pitch 1.0
set margin 2.0
set chan_h 16.0   ;# room for up to 13 tracks

# Band 1: bias resistor, folding pair (AB, shared source), load resistor, cascodes.
# RP sits beside the cascodes: x and pm follow VDDA, and their wiring to quiet nets
# must match pg's, or the mirror turns the difference into a supply error
set y1 [expr {$chan_h}]
band $y1 0 3 [list \
    [list RN rppd [concat w 0.5 l [expr {320.0 / $nseg}] nx $nseg $rs]] \
    [list MNF sg13_hv_nmos [concat w 6 l 100 nf 2 $nm]] \
    [list RP rppd [concat w 0.5 l [expr {520.0 / $nseg}] nx $nseg $rs]] \
    [list MNC1 sg13_hv_nmos [concat w 4 l 2 nf 1 $nm]] \
    [list MNC2 sg13_hv_nmos [concat w 4 l 2 nf 1 $nm]] ]
puts "error_amp: band 1 placed"

# Band 2: bias diode and tail bias sink
set y2 [expr {[top_of {RN RP MNF MNC1 MNC2}] + $chan_h}]
band $y2 0 3 [list \
    [list MNB sg13_hv_nmos [concat w 4 l 100 nf 1 $nm]] \
    [list MNPB sg13_hv_nmos [concat w 2 l 100 nf 1 $nm]] ]
puts "error_amp: band 2 placed"

# Band 3: tail bias, load pair (AB, shared source), load cascodes, output device at the right
set y3 [expr {[top_of {MNB MNPB}] + $chan_h}]
band $y3 0 4 [list \
    [list MPPB sg13_hv_pmos [concat w 2 l 20 nf 1 $nm]] \
    [list MPT sg13_hv_pmos [concat w 8 l 20 nf 1 $nm]] \
    [list MPL sg13_hv_pmos [concat w 8 l 40 nf 2 $nm]] \
    [list MPL2 sg13_hv_pmos [concat w 10 l 2 nf 1 $nm]] \
    [list MPR2 sg13_hv_pmos [concat w 10 l 2 nf 1 $nm]] \
    [list MOUT sg13_hv_pmos [concat w 10 l 2 nf 4 $nm]] ]
puts "error_amp: band 3 placed"

# Band 4: input quad, halves A (inp) and B (inn) as D A B B A D
set y4 [expr {[top_of {MPPB MPT MPL MPL2 MPR2 MOUT}] + $chan_h}]
set quad {}
foreach q {DL A1 B1 B2 A2 DR} { lappend quad [list MPIN$q sg13_hv_pmos [concat w 30 l 10 nf 4 $nm]] }
set xq [band $y4 0 3 $quad]
puts "error_amp: band 4 placed"

# Output device to the right end, next to the vref column
lassign $::bbox(MOUT) a b c d
place MOUT [expr {$xq - 3 - ($c - $a)}] $b

# Terminals of every device
res RN ibias nb 1 $nseg
res RP pm x 1 $nseg
mos MNF {f1 vss f2} nb vss 1 {1}
mos MNC1 {x f1} ibias vss 1
mos MNC2 {pg f2} ibias vss 1
mos MNB {nb vss} nb vss 2 {1}
mos MNPB {pb vss} nb vss 2 {1}
# MPT first, so the a1 track runs beside pb and not beside cs
mos MPT {cs vdda} pb vdda 3 {1}
mos MPPB {pb vdda} pb vdda 3 {1}
mos MPL {a1 vdda a2} pm vdda 3 {1}
mos MPL2 {pm a1} x vdda 3
mos MPR2 {pg a2} x vdda 3
mos MOUT {vref vdda vref vdda vref} pg vdda 3 {1 3}
# Pin order sets the track order above the quad: inp, cs, inn, so both inputs see one cs neighbour
foreach q {A1 A2} { mos MPIN$q {f1 cs f1 cs f1} inp cs 4 {1 3} }
foreach q {DL DR} { mos MPIN$q {cs cs cs cs cs} cs cs 4 {1 3} }
foreach q {B1 B2} { mos MPIN$q {f2 cs f2 cs f2} inn cs 4 {1 3} }
puts "error_amp: [llength $::pins] terminals"

# Channel extents: channel k lies below band k
set bands [list $y1 $y2 $y3 $y4]
set topband [top_of {MPINDL MPINA1 MPINB1 MPINB2 MPINA2 MPINDR}]
lappend bands [expr {$topband + $chan_h}]

# Right edge of the devices, then the Metal4 columns
set xr -1e9
foreach d $::devs { set xr [expr {max($xr, [lindex $::bbox($d) 2])}] }
# vref first, next to the output device; pg last, next to CC
# f1 and f2 between quiet columns, away from the columns that follow VDDA
set nets {vref vss vdda cs f1 f2 nb ibias pb x pm a1 a2 inp inn pg}
set colx0 [expr {$xr + 4.0}]
set i 0
foreach net $nets { set col($net) [expr {$colx0 + $i * 1.6}]; incr i }

# Tracks: in each channel the nets of stubs from above take the upper tracks and the
# nets of gate stubs from below the lower ones, so stubs of the two sides never overlap
foreach net $nets { set lo($net) 1e9; set hi($net) -1e9 }
# Channel 4: cs beside the band 3 gates, so neither folding node runs beside pb
set first(4) {f1 f2}
for {set ch 1} {$ch <= 5} {incr ch} {
    set used {}
    if {[info exists first($ch)]} { foreach net $first($ch) { lappend used [list $net down] } }
    foreach side {down up} {
        foreach p $::pins {
            lassign $p net kind x y c
            set s [expr {$kind eq "g" ? "up" : "down"}]
            if {$c == $ch && $s eq $side && [lsearch $used [list $net $side]] < 0} { lappend used [list $net $side] }
        }
    }
    set ytop [expr {[lindex $bands [expr {$ch - 1}]] - $margin}]
    set k 0
    foreach u $used {
        lassign $u net side
        set ty [snap [expr {$ytop - $k * $pitch}]]
        set xmin $col($net); set xmax $col($net)
        foreach p $::pins {
            lassign $p n kind x y c
            set s [expr {$kind eq "g" ? "up" : "down"}]
            if {$n ne $net || $c != $ch || $s ne $side} continue
            set xmin [expr {min($xmin, $x)}]; set xmax [expr {max($xmax, $x)}]
            # Input tracks equally long, from the quad's left end
            if {$net in {inp inn}} { set xmin [expr {min($xmin, [lindex $::bbox(MPINA1) 0])}] }
            switch $kind {
                sd   { stack $x $y }
                m1   { rect metal1 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]; stack $x $y }
                ring { ringvia $x $y; set y [expr {$y-0.25}] }
                g    { stack $x $y 2 }
            }
            rect metal4 [expr {$x-0.15}] $y [expr {$x+0.15}] $ty
            via via3 $x $ty 0.2
        }
        rect metal3 [expr {$xmin-0.2}] [expr {$ty-0.2}] [expr {$xmax+0.2}] [expr {$ty+0.2}]
        via via3 $col($net) $ty 0.2
        set lo($net) [expr {min($lo($net), $ty)}]; set hi($net) [expr {max($hi($net), $ty)}]
        incr k
    }
    puts "error_amp: channel $ch, [llength $used] tracks"
}

# Compensation cap: four 50 um cmim units right of the columns, top plate pg, bottom plate vdda
set ccx [expr {$colx0 + [llength $nets] * 1.6 + 6.0}]
dev CC cap_cmim $ccx $y3 w 50 l 50 nx 2 ny 2 lmax 75 wmax 75
lassign $::bbox(CC) c1 c2 c3 c4
set ccm [expr {($c1 + $c3) / 2.0}]
puts "error_amp: CC placed at $::bbox(CC)"

# One bottom plate under all four units
rect metal5 $c1 $c2 $c3 $c4

# Top plates of the two columns joined in each row, as the kit joins the rows
set yr0 [expr {$c2 + ($c4 - $c2) * 0.25}]
set yr1 [expr {$c2 + ($c4 - $c2) * 0.75}]
foreach yr [list $yr0 $yr1] { rect metal6 [expr {$ccm - 2}] [expr {$yr - 0.82}] [expr {$ccm + 2}] [expr {$yr + 0.82}] }

# pg: top plate to a TopVia1 landing left of the cap, down to its column
set ypg $yr0
rect metal6 [expr {$col(pg) - 1.1}] [expr {$ypg - 0.82}] [expr {$c1 + 13.0}] [expr {$ypg + 0.82}]
rect metal6 [expr {$col(pg) - 1.1}] [expr {$ypg - 1.1}] [expr {$col(pg) + 1.1}] [expr {$ypg + 1.1}]
via via5 $col(pg) $ypg 0.7
via via4 $col(pg) $ypg 0.3
set lo(pg) [expr {min($lo(pg), $ypg)}]; set hi(pg) [expr {max($hi(pg), $ypg)}]

# vdda: bottom plate strap on Metal5 to its column
set yvd [expr {$c2 + 2.0}]
rect metal5 [expr {$col(vdda) - 0.5}] [expr {$yvd - 0.5}] $c1 [expr {$yvd + 0.5}]
via via4 $col(vdda) $yvd 0.3
set lo(vdda) [expr {min($lo(vdda), $yvd)}]; set hi(vdda) [expr {max($hi(vdda), $yvd)}]

# Metal4 columns
foreach net $nets {
    if {$lo($net) > $hi($net)} continue
    rect metal4 [expr {$col($net)-0.3}] [expr {$lo($net)-0.3}] [expr {$col($net)+0.3}] [expr {$hi($net)+0.3}]
}

# Ports on the Metal4 columns
foreach net {vdda vss inp inn ibias pg vref} {
    box values [snap [expr {$col($net)-0.3}]] [snap $hi($net)] [snap [expr {$col($net)+0.3}]] [snap [expr {$hi($net)+0.3}]]
    label $net c metal4
    port make
}

gds write ../../gds/error_amp.gds
puts "error_amp: wrote build/gds/error_amp.gds"
quit -noprompt
