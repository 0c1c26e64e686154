# gic core layout: Magic Tcl from the kit's device generators (sky130A.tcl), one Magic cell a schematic
# subcell, straight tracks per net in fixed channels. Run from an empty folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc gic.tcl
# Writes gic.gds and one .mag a cell; the generators' .mag are rebuilt every run (nothing is committed).
#
# Discipline. Devices stand in rows, gates up, fingers vertical. Every finger's source/drain strip
# (metal1, vertical) runs down into the channel under its row and lands with a via1 on its net's
# metal2 track (horizontal); gate bars and body rings run up or down the same way. A net that needs two
# channels takes a metal3 spine (vertical). Metal4/5 belong to the MIM capacitors.
# Internal units: 200 to the micron (0.005 um grid).
snap internal
set GAP 100   ;# between devices placed left to right (0.5 um)
proc um {v} { expr {round($v * 200)} }
proc r {layer x0 y0 x1 y1} { box values $x0 $y0 $x1 $y1; paint $layer }
proc v1 {x y} { r m1 [expr {$x-26}] [expr {$y-32}] [expr {$x+26}] [expr {$y+32}]
                r m2 [expr {$x-32}] [expr {$y-26}] [expr {$x+32}] [expr {$y+26}]
                r via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}] }
proc v2 {x y} { r m2 [expr {$x-41}] [expr {$y-32}] [expr {$x+41}] [expr {$y+32}]
                r m3 [expr {$x-37}] [expr {$y-37}] [expr {$x+37}] [expr {$y+37}]
                r via2 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}] }
proc v3 {x y} { r m3 [expr {$x-50}] [expr {$y-50}] [expr {$x+50}] [expr {$y+50}]
                r m4 [expr {$x-50}] [expr {$y-50}] [expr {$x+50}] [expr {$y+50}]
                r via3 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}] }
proc v4 {x y} { r m4 [expr {$x-160}] [expr {$y-160}] [expr {$x+160}] [expr {$y+160}]
                r m5 [expr {$x-160}] [expr {$y-160}] [expr {$x+160}] [expr {$y+160}]
                r via4 [expr {$x-118}] [expr {$y-118}] [expr {$x+118}] [expr {$y+118}] }
# a metal2 track and a metal3 spine, 0.26 um wide
proc trk {y x0 x1} { r m2 [expr {$x0-32}] [expr {$y-26}] [expr {$x1+32}] [expr {$y+26}] }
proc spine {x y0 y1} { r m3 [expr {$x-37}] [expr {$y0-37}] [expr {$x+37}] [expr {$y1+37}] }
# a port label on a metal layer at (x, y)
proc pin {name layer x y} { box values $x $y $x $y; label $name c $layer; port make }

# Place a kit device, its centre at (x, y), gate contacts on top only, body ring strapped on the left.
# Records the fingers' strip positions, the gate pad height and the ring's metal1 strap.
proc mos {name type w l nf x y {guard 1}} {
    global D G cur
    set g [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf guard $guard \
               full_metal 1 botc 0 viagl 100]
    if {![info exists G($g)]} {
        load $g
        select top cell; set cb [box values]
        select clear; select area nfet,pfet,nfetlvt,pfetlvt,nnfet,mvnfet,mvnnfet
        set gb [select bbox]
        box values [lindex $cb 0] [lindex $cb 1] [expr {[lindex $gb 0]-60}] [lindex $cb 3]
        select clear; select area m1
        set G($g) [list $gb [select bbox] $cb]
        select clear
    }
    load $cur
    lassign $G($g) gb rb cb
    # x = "+": the next slot of the row, GAP after the previous device placed so
    if {$x eq "+"} { set x [expr {$::RX - [lindex $cb 0]}] }
    set ::RX [expr {$x + [lindex $cb 2] + $::GAP}]
    box values $x $y $x $y
    getcell $g child 0 0 parent $x $y
    identify $name
    set D($name) [list $x $y $gb $rb [um $l] $nf [string match p* $type] $cb]
}
# strip k of a device (0 = left) down to the metal2 track at y
proc sd {name k y} {
    global D
    lassign $D($name) x0 y0 gb rb l nf
    set sx [expr {$x0 + [lindex $gb 0] - 29 + $k*($l + 58)}]
    r m1 [expr {$sx-23}] [expr {$y-32}] [expr {$sx+23}] [expr {$y0 + [lindex $gb 1] + 20}]
    v1 $sx $y; lappend ::TR($y) $sx
}
# all gate pads strapped, then up to the metal2 track at y
proc gate {name y} {
    global D
    lassign $D($name) x0 y0 gb rb l nf isp
    set ph [expr {max($l/2 - 4, 29)}]
    set py [expr {$y0 + [lindex $gb 3] + ($isp ? 41 : 32)}]
    set c0 [expr {$x0 + [lindex $gb 0] + $l/2}]
    set c1 [expr {$x0 + [lindex $gb 2] - $l/2}]
    r m1 [expr {$c0-$ph}] $py [expr {$c1+$ph}] [expr {$py+46}]
    set xc [expr {($c0+$c1)/2}]
    r m1 [expr {$xc-23}] $py [expr {$xc+23}] [expr {$y+32}]
    v1 $xc $y; lappend ::TR($y) $xc
}
# body ring's left strap down to the metal2 track at y
proc body {name y} {
    global D
    lassign $D($name) x0 y0 gb rb
    set bx [expr {$x0 + ([lindex $rb 0] + [lindex $rb 2])/2}]
    r m1 [expr {$bx-23}] [expr {$y-32}] [expr {$bx+23}] [expr {$y0 + [lindex $rb 1] + 40}]
    v1 $bx $y; lappend ::TR($y) $bx
}
# a substrate tap strip (thick-oxide p+ with its contacts) from x0 to x1 centred on y, strapped at
# x0 by metal1 down to the vss track at yv; metal1 strips may cross it (it stops at local interconnect)
proc tapstrip {x0 x1 y yv} {
    tapbar $x0 $x1 $y
    r mcon [expr {$x0+24}] [expr {$y-17}] [expr {$x0+58}] [expr {$y+17}]
    r m1 [expr {$x0+18}] [expr {$yv-32}] [expr {$x0+64}] [expr {$y+32}]
    v1 [expr {$x0+41}] $yv
}
proc tapbar {x0 x1 y} {
    r mvpsubdiff $x0 [expr {$y-60}] $x1 [expr {$y+60}]
    r mvpsc [expr {$x0+24}] [expr {$y-17}] [expr {$x1-24}] [expr {$y+17}]
    r li [expr {$x0+4}] [expr {$y-17}] [expr {$x1-4}] [expr {$y+17}]
}
proc sx {name k} { global D; lassign $D($name) x0 y0 gb rb l; expr {$x0 + [lindex $gb 0] - 29 + $k*($l + 58)} }

proc newcell {name} { global cur TR; set cur $name; array unset TR; load $name; box values 0 0 0 0 }
# a spine on net tracks at heights ys, at x: the tracks reach it
proc link {x args} {
    spine $x [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args]
    foreach y $args { v2 $x $y; lappend ::TR($y) $x }
}
# a spine from a capacitor plate (height y0, no track there) to a track at y
proc drop {x y0 y} { spine $x [expr {min($y0,$y)}] [expr {max($y0,$y)}]; v2 $x $y0; v2 $x $y; lappend ::TR($y) $x }
# every track recorded in the cell: one metal2 segment a height, from its first via to its last
# (a track is cut where SPLIT($y) holds an x between two of its vias)
proc flush {} {
    global TR SPLIT
    foreach y [array names TR] {
        set xs [lsort -integer $TR($y)]
        set cuts [expr {[info exists SPLIT($y)] ? $SPLIT($y) : {}}]
        set a [lindex $xs 0]; set b $a
        foreach x [lrange $xs 1 end] {
            set cut 0
            foreach c $cuts { if {$c > $b && $c < $x} { set cut 1 } }
            if {$cut} { trk $y $a $b; set a $x }
            set b $x
        }
        trk $y $a $b
    }
    array unset TR; array unset SPLIT
}
# port stubs: metal3 from each net's track (height y) down to the cell's floor, stepping left from x0;
# the parent's channel takes them there
proc stubs {cell floor x0 args} {
    global PORT FLOOR
    set PORT($cell) {}; set FLOOR($cell) $floor
    foreach {net y} $args {
        if {$y ne ""} { spine $x0 $floor $y; v2 $x0 $y; lappend ::TR($y) $x0 } else { spine $x0 $floor [expr {$floor+200}] }
        pin $net m3 $x0 $floor
        lappend PORT($cell) $net $x0
        incr x0 -150
    }
}
# an instance of a drawn cell, origin at (x, y); its port stubs run on down from its floor to the
# tracks of the channel under it (chan: net -> height), through map (port -> net)
# (flip 1: mirrored left to right, its stubs then on its right)
proc place {cell inst x y chan map {flip 0}} {
    global PORT FLOOR
    box values $x $y $x $y; getcell $cell {*}[expr {$flip ? "h" : ""}] child 0 0 parent $x $y; identify $inst
    foreach {port px} $PORT($cell) {
        if {![dict exists $map $port]} { set net $port } else { set net [dict get $map $port] }
        if {$net eq ""} continue
        set ty [dict get $chan $net]
        set xp [expr {$flip ? $x - $px : $x + $px}]
        spine $xp $ty [expr {$y + $FLOOR($cell)}]; v2 $xp $ty
        lappend ::TR($ty) $xp
    }
}
# a channel: nets' tracks from height y0 down, 0.6 um apart
proc channel {y0 nets} { set c {}; set k 0; foreach n $nets { dict set c $n [expr {$y0 - 120*$k}]; incr k }; return $c }
# a kit poly resistor centred at (x, y); its two end pads (lo, hi) are recorded: bottom and top for
# a straight one, bottom left and bottom right for a snake of nx (even) segments, whose local
# interconnect ends get a contact and a metal1 pad here
proc res {name type w l x y {nx 1}} {
    global D G cur
    set g [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nx $nx guard 1 full_metal 1 \
               snake [expr {$nx > 1}]]
    if {![info exists G($g)]} {
        load $g
        select top cell; set cb [box values]
        if {$nx > 1} {
            box values [expr {[lindex $cb 0]+100}] [expr {[lindex $cb 1]+150}] \
                [expr {[lindex $cb 2]-100}] [expr {[lindex $cb 1]+700}]
            select clear; select area xpc; lassign [select bbox] a b c d
            set lo [list $a $b [expr {$a+70}] [expr {$b+100}]]
            set hi [list [expr {$c-70}] $b $c [expr {$b+100}]]
        } else {
            box values [lindex $cb 0] [lindex $cb 1] [lindex $cb 2] -1; select clear; select area m1
            set lo [select bbox]
            box values [lindex $cb 0] 1 [lindex $cb 2] [lindex $cb 3]; select clear; select area m1
            set hi [select bbox]
        }
        set G($g) [list $lo $hi $cb]
        select clear
    }
    load $cur
    set cb [lindex $G($g) 2]
    if {$x eq "+"} { set x [expr {$::RX - [lindex $cb 0]}] }
    set ::RX [expr {$x + [lindex $cb 2] + 100}]
    box values $x $y $x $y
    getcell $g child 0 0 parent $x $y
    identify $name
    set D($name) [list $x $y {*}$G($g) [expr {$nx > 1}]]
    if {$nx > 1} {
        foreach p [lrange $G($g) 0 1] {
            set xc [expr {$x + ([lindex $p 0] + [lindex $p 2])/2}]; set yc [expr {$y + [lindex $p 1] + 50}]
            r mcon [expr {$xc-17}] [expr {$yc-17}] [expr {$xc+17}] [expr {$yc+17}]
            r m1 [expr {$xc-23}] [expr {$yc-40}] [expr {$xc+23}] [expr {$yc+40}]
        }
    }
}
# a resistor's end pad (lo or hi) to the track at height y: down from a bottom pad, up from a top one
proc rend {name end y} {
    global D
    lassign $D($name) x0 y0 lo hi cb snake
    set p [expr {$end eq "lo" ? $lo : $hi}]
    set xc [expr {$x0 + ([lindex $p 0] + [lindex $p 2])/2}]
    if {$end eq "lo" || $snake} { r m1 [expr {$xc-23}] [expr {$y-32}] [expr {$xc+23}] [expr {$y0 + [lindex $p 1] + 40}]
    } else { r m1 [expr {$xc-23}] [expr {$y0 + [lindex $p 3] - 40}] [expr {$xc+23}] [expr {$y+32}] }
    v1 $xc $y; lappend ::TR($y) $xc
}
# a snake's segment length for a total length l over nx segments, as Magic extracts it: the ends
# take 4.16 um off, each bend adds 0.131 um (measured on 4 and 48 segments)
proc seg {l nx} { expr {round(200*($l + 4.16 - ($nx-1)*0.131)/$nx)/200.0} }
# a substrate tap ring (thick-oxide p+) round x0 y0 x1 y1 (its centre lines), strapped to metal2 at
# its lower left corner (the strap's height: y0)
proc tapring {x0 y0 x1 y1} {
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        r mvpsubdiff [expr {$a-60}] [expr {$b-60}] [expr {$c+60}] [expr {$d+60}]
        r li [expr {$a-17}] [expr {$b-17}] [expr {$c+17}] [expr {$d+17}]
    }
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
        r mvpsc [expr {$a+60}] [expr {$b-17}] [expr {$c-60}] [expr {$d+17}] }
    foreach {a b c d} [list $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        r mvpsc [expr {$a-17}] [expr {$b+60}] [expr {$c+17}] [expr {$d-60}] }
    r mcon [expr {$x0-17}] [expr {$y0+100}] [expr {$x0+17}] [expr {$y0+134}]
    r m1 [expr {$x0-23}] [expr {$y0+60}] [expr {$x0+23}] [expr {$y0+174}]
    v1 $x0 [expr {$y0+117}]
}

#################################################################################################
# mosres: one Tsividis unit, 16 native segments (W/L 10/0.9) and the half-2 gate switches.
# Matching: each half is its ga chain and gb chain interleaved A B B A A B B A, so the two devices
# of every Tsividis pair share one centroid (the pair's even-order cancellation rests on their
# match); half 2 repeats the pattern to the right. Segments k of a chain sit in columns
# 0 3 4 7 (A) and 1 2 5 6 (B); each chain's inner nodes need one track under the row.
#################################################################################################
# lower channel: tracks under the row, counted down from the row
set MRY(vss) -1360; set MRY(a) -1480; set MRY(b) -1600; set MRY(ca) -1720; set MRY(cb) -1840
set MRY(vdd) -1960; set MRY(sw) -2080
# upper channel: gate tracks over the row
set MRY(ga) 1300; set MRY(gb) 1420; set MRY(ga2) 1540; set MRY(gb2) 1660; set MRY(enb) 1780; set MRY(en) 1900
# segment pitch: diffusions 0.3 um apart, so that the native (hvntm) marks merge; the segments carry
# no ring of their own, the switches' rings and the row's taps hold the substrate at vss
set MRP 356
proc mosres_cell {cname dummy} {
    global MRY MRP D
    newcell $cname
    set colA {0 3 4 7}; set colB {1 2 5 6}
    set xe [expr {15*$MRP}]
    foreach half {h k} off {0 8} ga {ga ga2} gb {gb gb2} {
        foreach side {a b} cols [list $colA $colB] g [list $ga $gb] {
            set ny [expr {$side eq "a" ? $MRY(ca) : $MRY(cb)}]
            for {set k 0} {$k < 4} {incr k} {
                set c [expr {$off + [lindex $cols $k]}]
                set n x${half}${side}[expr {$k+1}]
                mos $n nfet_03v3_nvt 10 0.9 1 [expr {$c*$MRP}] 0 0
                if {$dummy} { sd $n 0 $MRY(vss); sd $n 1 $MRY(vss); gate $n $MRY(ga); continue }
                # source strip: a for the first segment, else the chain node; drain: b for the last
                sd $n 0 [expr {$k == 0 ? $MRY(a) : $ny}]
                sd $n 1 [expr {$k == 3 ? $MRY(b) : $ny}]
                gate $n $MRY($g)
            }
        }
    }
    # taps under the segments (latch-up: every diffusion within 15 um of one)
    tapstrip [expr {-$MRP}] [expr {$xe + 150}] -1200 $MRY(vss)
    # port stubs (metal3, down to the cell's floor, where the row's channel takes them)
    set x0 -900; set yf -2300
    if {$dummy} {
        # a dummy unit: every strip, gate and ring on vss (shorted devices, which LVS drops)
        trk $MRY(vss) $x0 [expr {$xe+200}]; trk $MRY(ga) $x0 [expr {$xe+200}]
        spine -850 $yf $MRY(ga); v2 -850 $MRY(vss); v2 -850 $MRY(ga)
        pin vss m3 -850 $yf
        return
    }
    # chain nodes: each node's piece of track runs between the two strips it joins
    foreach half {h k} off {0 8} {
        foreach side {a b} cols [list $colA $colB] ty [list $MRY(ca) $MRY(cb)] {
            for {set k 1} {$k < 4} {incr k} {
                trk $ty [sx x${half}${side}$k 1] [sx x${half}${side}[expr {$k+1}] 0]
            }
        }
    }
    # half-2 gate switches right of the segments: pass device (lvt 4/0.35) then pull-down
    # (0.42/0.5) for ga2, the same for gb2, then the en inverter
    set xs [expr {$xe + 1400}]
    mos xsa pfet_01v8_lvt 4 0.35 1 $xs 0
    mos xpa nfet_01v8 0.42 0.5 1 [expr {$xs+800}] 0
    mos xsb pfet_01v8_lvt 4 0.35 1 [expr {$xs+1600}] 0
    mos xpb nfet_01v8 0.42 0.5 1 [expr {$xs+2400}] 0
    mos xip pfet_01v8 0.84 0.15 1 [expr {$xs+3200}] 0
    mos xin nfet_01v8 0.42 0.15 1 [expr {$xs+4000}] 0
    foreach n {xsa xsb xip} { body $n $MRY(vdd) }
    foreach n {xpa xpb xin} { body $n $MRY(vss) }
    # one switch track (sw) in pieces: ga | ga2 | gb | gb2 | enb, each lifted by a spine
    sd xsa 0 $MRY(sw); sd xsa 1 $MRY(sw); sd xpa 0 $MRY(sw); sd xpa 1 $MRY(vss)
    sd xsb 0 $MRY(sw); sd xsb 1 $MRY(sw); sd xpb 0 $MRY(sw); sd xpb 1 $MRY(vss)
    sd xip 0 $MRY(sw); sd xip 1 $MRY(vdd); sd xin 0 $MRY(sw); sd xin 1 $MRY(vss)
    foreach n {xsa xpa xsb xpb} { gate $n $MRY(enb) }
    foreach n {xip xin} { gate $n $MRY(en) }
    foreach {net p0 p1} [list ga [expr {[sx xsa 0]-300}] [sx xsa 0] ga2 [sx xsa 1] [sx xpa 0] \
                             gb [expr {[sx xsb 0]-300}] [sx xsb 0] gb2 [sx xsb 1] [sx xpb 0] \
                             enb [sx xip 0] [sx xin 0]] {
        trk $MRY(sw) $p0 $p1
        set xsp($net) [expr {$net eq "ga" || $net eq "gb" ? $p0 : ($p0+$p1)/2}]
        spine $xsp($net) $MRY(sw) $MRY($net); v2 $xsp($net) $MRY(sw); v2 $xsp($net) $MRY($net)
    }
    # full tracks
    set x1 [expr {$xs + 4700}]
    trk $MRY(vss) $x0 $x1; trk $MRY(a) $x0 [sx xkb1 0]; trk $MRY(b) [sx xhb4 1] [expr {$xe + 500}]
    trk $MRY(vdd) [expr {$xs-400}] $x1
    trk $MRY(ga) $x0 $xsp(ga); trk $MRY(gb) $x0 $xsp(gb)
    trk $MRY(ga2) [expr {8*$MRP}] $xsp(ga2); trk $MRY(gb2) [expr {8*$MRP}] $xsp(gb2)
    trk $MRY(enb) [expr {$xs-200}] $xsp(enb); trk $MRY(en) [expr {$xs+3000}] [expr {$xs+4300}]
    foreach {net x} [list a -850 ga -700 gb -550 b [expr {$xe+500}] en [expr {$xs+4300}] \
                         vdd [expr {$xs+4450}] vss [expr {$xs+4600}]] {
        spine $x $yf $MRY($net); v2 $x $MRY($net)
        pin $net m3 $x $yf
    }
}

#################################################################################################
# rrow: R2 (two mosres units in parallel) and R3, R4, R6 (four stages of two units each), 26 units in
# one common-centroid row, a dummy unit (segments shorted to vss) at each end so the outer units see
# neighbours like the rest. Slots of two units, left to right:
#   D | 44 61 31 43 62 32 2 33 63 42 34 64 41 | D      (stage k of R3, R4, R6 as 3k, 4k, 6k; R2 as 2)
# The resistors interleave 4 6 3 4 6 3 2 3 6 4 3 6 4, and stage k of each stands mirrored about the
# centre with stage 5-k: each resistor's centroid is the row's centre, and its centre tap (m3, m4, m6)
# divides it in two equal halves under a linear gradient. A stage's two units are in parallel, so they
# stand side by side (their sum is what counts), which keeps every mid node to one short span; mirroring
# them instead would have run every mid node across the row. R4's far end (n5) and R6's end on n6 are
# the first slots, next to C5 and n5's follower in the core.
# Each unit's ports come down as metal3 stubs onto the row's channel of metal2 tracks below; the row's
# own stubs stand at its left end for the nets of the blocks on its left, and at its right end for the
# followers on its right (p, n3, n4 and vcm at both: the row's track carries them across).
#################################################################################################
set RRW 12600   ;# unit pitch
# port stub offsets within a unit (see mosres_cell): a ga gb b en vdd vss
set MRS [list a -850 ga -700 gb -550 b [expr {15*$MRP+500}] en [expr {15*$MRP+5700}] \
             vdd [expr {15*$MRP+5850}] vss [expr {15*$MRP+6000}]]
set RROWN {p n3 n4 n5 n6 vcm m3a m3 m3b m4a m4 m4b m6a m6 m6b gp g3 g4 g5 g6 gcm
           gm3a gm3 gm3b gm4a gm4 gm4b gm6a gm6 gm6b en vdd vss}
set RROWL {p n3 n4 n5 n6 vcm g5 g6 en vdd vss}
set RROWR {p n3 n4 vcm gp g3 g4 gcm m3a m3 m3b m4a m4 m4b m6a m6 m6b gm3a gm3 gm3b gm4a gm4 gm4b
           gm6a gm6 gm6b}
proc rrow_cell {} {
    global RRW MRS RROWN RROWL RROWR PORT FLOOR MRP
    set PORT(mosres) $MRS; set FLOOR(mosres) -2300
    newcell rrow
    # slot: two units {a b ga gb}
    set slots {r44 {m4b n5 gm4b g5} r61 {n6 m6a g6 gm6a} r31 {n3 m3a g3 gm3a} r43 {m4 m4b gm4 gm4b}
               r62 {m6a m6 gm6a gm6} r32 {m3a m3 gm3a gm3} r2 {p n3 gp g3} r33 {m3 m3b gm3 gm3b}
               r63 {m6 m6b gm6 gm6b} r42 {m4a m4 gm4a gm4} r34 {m3b n4 gm3b g4} r64 {m6b vcm gm6b gcm}
               r41 {n4 m4a g4 gm4a}}
    set units {D {}}
    foreach {s nets} $slots { lappend units ${s}a $nets ${s}b $nets }
    lappend units D {}
    set i 0
    foreach {u nets} $units {
        set x [expr {$i*$RRW}]
        box values $x 0 $x 0
        if {$u eq "D"} {
            getcell rdum child 0 0 parent $x 0; identify xd$i
            lappend at(vss) [expr {$x-850}]
        } else {
            getcell mosres child 0 0 parent $x 0; identify x$u
            foreach {port off} $MRS {
                set n [dict get [dict create a [lindex $nets 0] b [lindex $nets 1] ga [lindex $nets 2] \
                           gb [lindex $nets 3] en en vdd vdd vss vss] $port]
                lappend at($n) [expr {$x+$off}]
            }
        }
        incr i
    }
    # channel: one track a net, each stub runs down to its net's track
    set k 0
    foreach n $RROWN {
        set y [expr {-2500 - 120*$k}]
        foreach x $at($n) { spine $x $y -2300; v2 $x $y; lappend ::TR($y) $x }
        set Y($n) $y
        incr k
    }
    # the row's own stubs down to its floor under the channel: left end, then right end
    set yf [expr {-2500 - 120*$k - 200}]
    set ports {}
    foreach n $RROWL { lappend ports $n $Y($n) }
    stubs rrow $yf -1200 {*}$ports
    set x [expr {($i-1)*$RRW + 6500}]
    foreach n $RROWR {
        spine $x $yf $Y($n); v2 $x $Y($n); lappend ::TR($Y($n)) $x
        pin $n m3 $x $yf; lappend PORT(rrow) $n $x
        incr x 150
    }
    flush
}

#################################################################################################
# c5: C5 = 16 stacked MIM pairs, 25 x 25 um (m3_1 under m3_2), in a 4 x 4 array inside a ring of 20
# dummy pairs. n5 is every pair's shared middle plate (metal4): metal3 below and metal5 above are
# n6, so n5 sees n6 and nothing else, and the substrate parasitic falls on n6, which buffer A drives.
# One array of identical units: its centroid is the array's centre, and the ring gives every unit
# the same neighbours. Each unit's n6 plates meet at an island on its left (via3 and via4); the
# dummies' three plates are tied there to vss (shorted, dropped by LVS).
#################################################################################################
set CP 7100     ;# unit pitch, x and y (35.5 um)
set XI -3040    ;# a unit's island, left of its plates
# one stacked unit at (x, y). The m3_1 generator brings its bottom plate up to a metal4 bar on one
# edge: the m3_1 unit is mirrored to put that bar on the left, at the island, and the m3_2 unit sits
# 2.3 um to the right, its capacitor 1.34 um clear of the bar and its top contacts clear of the
# m3_1 unit's (the offset Magic's full rules accept).
proc c5unit {name x y dummy} {
    global XI
    set g [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 25 l 25 nx 1 ny 1]
    set g2 [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_2 w 25 l 25 nx 1 ny 1]
    load $::cur
    box values $x $y $x $y
    getcell $g h child 0 0 parent $x $y; identify ${name}a
    getcell $g2 child 0 0 parent [expr {$x+460}] $y; identify ${name}b
    set xi [expr {$x+$XI}]
    v3 $xi $y; v4 $xi $y
    r m4 $xi [expr {$y-160}] [expr {$x-2586}] [expr {$y+160}]
    r m3 $xi [expr {$y-100}] [expr {$x-2600}] [expr {$y+100}]
    r m5 $xi [expr {$y-160}] [expr {$x-2180}] [expr {$y+160}]
    # the m3_2 unit's metal4 plate overhangs the m3_1 unit's metal3 plate on the right: metal3 (n6)
    # under the overhang keeps n5 off the substrate there
    r m3 [expr {$x+2600}] [expr {$y-2540}] [expr {$x+3350}] [expr {$y+2540}]
    if {$dummy} { r m4 $xi [expr {$y-160}] [expr {$x-2280}] [expr {$y+160}] }
}
proc c5_cell {} {
    global CP XI
    newcell c5
    for {set i 0} {$i < 6} {incr i} {
        for {set j 0} {$j < 6} {incr j} {
            set d [expr {$i == 0 || $i == 5 || $j == 0 || $j == 5}]
            c5unit [expr {$d ? "xd" : "xc5"}]_${i}_$j [expr {$i*$CP}] [expr {$j*$CP}] $d
        }
    }
    set xi $XI; set w 100
    # dummies: metal3 round the ring through their islands, out to vss on metal2 at the corner
    foreach j {0 5} { r m3 [expr {$xi-$w}] [expr {$j*$CP-$w}] [expr {5*$CP+$xi+$w}] [expr {$j*$CP+$w}] }
    foreach i {0 5} { r m3 [expr {$i*$CP+$xi-$w}] [expr {-$w}] [expr {$i*$CP+$xi+$w}] [expr {5*$CP+$w}] }
    v2 [expr {$xi-$w}] 0; trk 0 [expr {$xi-1200}] [expr {$xi-$w}]
    pin vss m2 [expr {$xi-1200}] 0
    # n6: metal3 along each inner row through the islands, one bar down the first inner column,
    # out to the left on metal2 under the dummy column
    for {set j 1} {$j < 5} {incr j} {
        r m3 [expr {$CP+$xi-$w}] [expr {$j*$CP-$w}] [expr {4*$CP}] [expr {$j*$CP+$w}]
    }
    r m3 [expr {$CP+$xi-$w}] [expr {$CP-$w}] [expr {$CP+$xi+$w}] [expr {4*$CP+$w}]
    set yo [expr {$CP + 1200}]
    v2 [expr {$CP+$xi}] $yo; trk $yo [expr {$xi-1200}] [expr {$CP+$xi}]
    pin n6 m2 [expr {$xi-1200}] $yo
    # n5: metal4 straps from plate to plate down each inner column, and one lane across them in the
    # gap over the first inner row, which runs out on both sides between two dummies: B's pair on the
    # left, n5's follower and R4's far end on the right. Metal3 on n6 lies under the straps and the
    # lane inside the array, so n5 sees n6 there and not the substrate.
    set yl [expr {$CP + $CP/2}]
    for {set i 1} {$i < 5} {incr i} {
        r m4 [expr {$i*$CP-200}] [expr {$CP}] [expr {$i*$CP+200}] [expr {4*$CP}]
        r m3 [expr {$i*$CP-300}] [expr {$CP}] [expr {$i*$CP+300}] [expr {4*$CP}]
    }
    r m4 -4000 [expr {$yl-200}] [expr {5*$CP + 4000}] [expr {$yl+200}]
    r m3 [expr {$CP+$xi}] [expr {$yl-300}] [expr {4*$CP + 3350}] [expr {$yl+300}]
    # n6 out on the right too: the first inner row's strap on into the gap right of the array's
    # inner columns, down to metal2 there, under the dummy column
    set xg [expr {4*$CP + 2950}]; set xr [expr {5*$CP + 4300}]
    r m3 [expr {4*$CP}] [expr {$CP-$w}] $xg [expr {$CP+$w}]; v2 $xg $CP
    r m2 $xg [expr {$CP-26}] $xr [expr {$CP+26}]
    # stubs down to the floor: n5 from its lane's ends, n6 and vss from their metal2 ends
    set yf -3400; set xn [expr {5*$CP + 3900}]
    v3 $xn $yl; spine $xn $yf $yl; pin n5 m3 $xn $yf
    v3 -3900 $yl; spine -3900 $yf $yl
    spine -4300 $yf $yo; v2 -4300 $yo; r m2 -4340 [expr {$yo-26}] [expr {$xi-1200}] [expr {$yo+26}]
    pin n6 m3 -4300 $yf
    spine $xr $yf $CP; v2 $xr $CP
    spine -4450 $yf 0; v2 -4450 0; r m2 -4490 -26 [expr {$xi-1200}] 26
    pin vss m3 -4450 $yf
    set ::PORT(c5) [list n5 -3900 n5 $xn n6 -4300 n6 $xr vss -4450]; set ::FLOOR(c5) $yf
}

#################################################################################################
# c3: C3 across R3 as two plates (29.6 and 29.0 um squares, C3 and C3c), and C3b (16.3 um) switched
# across it in the 1 MHz range by a transmission gate, with its enable inverter. One m3_1 unit each;
# C3b is mirrored so the two bottom plates' contact bars face away from the metal4 strap that joins
# the top plates of C3b and C3 (n3). C3c, right of C3, is mirrored too: its bar faces C3's (both n4),
# and its top plate (n3) leaves on its right.
#################################################################################################
proc c3_cell {} {
    newcell c3
    # devices in a row, tracks under them: vss vdd n4 c3s enb n3; gate tracks over them: enb en
    set T(vss) -700; set T(vdd) -820; set T(n4) -940; set T(c3s) -1060; set T(enb) -1180; set T(n3) -1300
    set T(genb) 700; set T(gen) 820
    mos xc3n nfet_01v8 2 0.15 1 0 0
    mos xc3p pfet_01v8 4 0.15 1 800 0
    mos xenp pfet_01v8 1 0.15 1 1600 0
    mos xenn nfet_01v8 0.5 0.15 1 2400 0
    foreach {n s d g b} {xc3n c3s n4 genb vss  xc3p c3s n4 gen vdd  xenp enb vdd gen vdd  xenn enb vss gen vss} {
        sd $n 0 $T($s); sd $n 1 $T($d); gate $n $T($g); body $n $T($b)
    }
    # capacitors over the gate tracks
    # a unit's metal3 plate reaches w/2 + 0.93 um from its centre (h: half that, internal units)
    set w3 29.6; set wb 16.3; set wc 29.0
    foreach v {w3 wb wc} { set h($v) [expr {round([set $v]*100) + 186}] }
    # C3b, then C3 with 3 um between their metal3 plates
    set cy 4400; set xb 4000; set x3 [expr {$xb + $h(wb) + 600 + $h(w3)}]
    set g [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w3 l $w3 nx 1 ny 1]
    set gb [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $wb l $wb nx 1 ny 1]
    set gc [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $wc l $wc nx 1 ny 1]
    load c3
    box values $x3 $cy $x3 $cy; getcell $g child 0 0 parent $x3 $cy; identify xc3
    # C3c: its metal3 plate 5 um clear of C3's
    set xc [expr {$x3 + $h(w3) + 1000 + $h(wc)}]
    box values $xc $cy $xc $cy; getcell $gc h child 0 0 parent $xc $cy; identify xc3c
    # n3 from C3c's top plate: metal4 out to its right, down to metal3 clear of its plate
    set xn [expr {$xc + $h(wc) + 600}]
    r m4 [expr {$xc + 1500}] [expr {$cy-100}] $xn [expr {$cy+100}]; v3 $xn $cy
    box values $xb $cy $xb $cy; getcell $gb h child 0 0 parent $xb $cy; identify xc3b
    # n3: top plates joined on metal4 across the gap, down to metal3 in the gap
    set xg [expr {$xb + $h(wb) + 300}]
    r m4 [expr {$xb + 700}] [expr {$cy-100}] [expr {$x3 - 2900}] [expr {$cy+100}]
    v3 $xg $cy
    # spines down to the tracks: n3 from the gap and from right of C3c, c3s from C3b's bottom plate,
    # n4 from C3's and C3c's
    foreach {net x} [list n3 $xg c3s $xb n4 $x3 n4 $xc n3 $xn] { spine $x $T($net) $cy; v2 $x $T($net); set X($net) $x }
    # enb: inverter output up to the transmission gate's nfet gate
    spine 2700 $T(enb) $T(genb); v2 2700 $T(enb); v2 2700 $T(genb)
    set x0 -1300
    trk $T(vss) $x0 2700; trk $T(vdd) $x0 2700; trk $T(n4) $x0 $X(n4); trk $T(c3s) [sx xc3n 0] $X(c3s)
    trk $T(enb) [sx xenp 0] 2700; trk $T(n3) $x0 $X(n3); trk $T(genb) [expr {-100}] 2700
    lappend ::TR($T(gen)) 700 2500
    stubs c3 -1600 -600 n3 $T(n3) n4 $T(n4) en $T(gen) vdd $T(vdd) vss $T(vss)
    flush
}

#################################################################################################
# vccs_pair: the degenerated native input pair, its tail, mirror load and compensation.
# The pair is a cross-coupled common-centroid quad: 4 units a side (each a 100/2 um device drawn as
# four 25 um fingers), bottom row B A A B, top row A B B A (A = xm1 on y, B = xm2 on x), so both sides
# share one centroid in x and in y, with one guard ring round the eight. The mirror's four units
# stand A B B A too. Channels bottom to top: C0 under the tail row, C1 under the quad, C2 inside it,
# C3 over it, C4 over the mirror row; the nets cross between channels on spines right of the ring.
#################################################################################################
proc vccs_pair_cell {} {
    newcell vccs_pair
    set QP 1950; set QY 6100; set R1 -4200; set R3 11800
    # tracks: channel heights a net
    array set C0 {vss -5000 t -5120 o -5240}
    array set C1 {s1 -2900 s2 -3020 d1 -3140 o -3260 nb -3400 oz -3520}
    array set C2 {y 2750 x 2870 s1 2990 s2 3110 d1 3230 o 3350}
    array set C3 {y 9000 x 9120 m3 9240 m4 9360 d1 9480 o 9600 vdd 9720}
    array set C4 {d1 13800 vdd 13920}
    # the quad: {unit x row side}
    foreach {n i row} {xm2a 0 0  xm1a 1 0  xm1b 2 0  xm2b 3 0  xm1c 0 1  xm2c 1 1  xm2d 2 1  xm1d 3 1} {
        set A [string match xm1* $n]
        mos $n nfet_05v0_nvt 25 2 4 [expr {$i*$QP}] [expr {$row*$QY}] 0
        set dn [expr {$row ? "C2" : "C1"}]; set up [expr {$row ? "C3" : "C2"}]
        set sn [expr {$A ? "s1" : "s2"}]; set dr [expr {$A ? "d1" : "o"}]; set gn [expr {$A ? "y" : "x"}]
        foreach k {0 2 4} { sd $n $k [set ${dn}($sn)] }
        foreach k {1 3} { sd $n $k [set ${dn}($dr)] }
        gate $n [set ${up}($gn)]
    }
    # the ring, and a tap bar across its middle (latch-up: 15 um to a tap from every diffusion)
    tapring -1250 -2700 [expr {3*$QP + 1250}] 8800
    tapbar -1190 [expr {3*$QP + 1190}] 3200
    link -1250 -2583 $C0(vss)
    # tail row: 32 units of 2/2 on nb as two 16-finger devices, degeneration and lead-zero resistors,
    # the compensation capacitor
    foreach n {xmt1 xmt2} x {2800 10800} {
        mos $n nfet_01v8 2 2 16 $x $R1
        for {set k 0} {$k <= 16} {incr k} { sd $n $k [expr {$k % 2 ? $C0(t) : $C0(vss)}] }
        gate $n $C1(nb); body $n $C0(vss)
    }
    res xrs1 res_high_po_5p73 5.73 1 15500 $R1; rend xrs1 lo $C0(t); rend xrs1 hi $C1(s1)
    res xrs2 res_high_po_5p73 5.73 1 17500 $R1; rend xrs2 lo $C0(t); rend xrs2 hi $C1(s2)
    res xrz res_high_po_0p35 0.35 0.8 19300 $R1; rend xrz lo $C0(o); rend xrz hi $C1(oz)
    # xco 20 x 20 um: bottom plate (metal3) to vss by a via2 in its margin right of the capacitor,
    # top plate (metal4) out to its left onto metal3
    set g [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20 nx 1 ny 1]
    load vccs_pair
    box values 23500 $R1 23500 $R1; getcell $g child 0 0 parent 23500 $R1; identify xco
    link 25600 $C0(vss)
    r m4 21000 [expr {$R1-100}] 22000 [expr {$R1+100}]; v3 21000 $R1
    drop 21000 $R1 $C1(oz)
    # mirror row: lvt 32/1 units as 2 x 16 um fingers, A B B A, each with its 2 x 1 um source resistor
    # (the kit's 1.41 um resistor generator, drawn at the schematic's 2 um width)
    foreach {n x sn dr} {xm3a 0 m3 d1  xm4a 1400 m4 o  xm4b 2800 m4 o  xm3b 4200 m3 d1} {
        mos $n pfet_01v8_lvt 16 1 2 $x $R3
        sd $n 0 $C3($sn); sd $n 2 $C3($sn); sd $n 1 $C3($dr); gate $n $C4(d1); body $n $C3(vdd)
    }
    res xrm3 res_high_po_1p41 2 1 5800 $R3; rend xrm3 lo $C3(m3); rend xrm3 hi $C4(vdd)
    res xrm4 res_high_po_1p41 2 1 7000 $R3; rend xrm4 lo $C3(m4); rend xrm4 hi $C4(vdd)
    # spines right of the ring
    link 7800 $C1(s1) $C2(s1)
    link 8000 $C1(s2) $C2(s2)
    link 8200 $C2(y) $C3(y)
    link 8400 $C2(x) $C3(x)
    link 8600 $C1(d1) $C2(d1) $C3(d1) $C4(d1)
    link 8800 $C0(o) $C1(o) $C2(o) $C3(o)
    link 9000 $C3(vdd) $C4(vdd)
    stubs vccs_pair -5500 -1700 y $C3(y) x $C3(x) o $C1(o) vdd $C4(vdd) vss $C0(vss) nb $C1(nb)
    flush
}

#################################################################################################
# lsfol: level-shift follower. Replica chain of eight native segments (the Tsividis segment's L and
# orientation, half its width), its tuning sink, a symmetric OTA: native pair as units A B B A, lvt
# mirror A B B A A B B A.
#################################################################################################
proc lsfol_cell {} {
    newcell lsfol
    array set C0 {vss -1360 vdd -1480 ch -1600 s -1720 t -1840 d1 -1960 g -2080}
    array set C1 {g 1300 in 1420 s 1540 nt 1660 nb 1780 d1 2020 gm 2140 vdd 2260}
    set R2 3400; set C2d1 4500
    # replica chain vdd - r1 - ... - r7 - s at the resistor units' segment pitch, gates on g; inner
    # nodes in pieces on one track
    for {set k 1} {$k <= 8} {incr k} {
        mos xr$k nfet_03v3_nvt 5 0.9 1 [expr {($k-1)*356}] 0 0
        sd xr$k 0 $C0([expr {$k == 1 ? "vdd" : "ch"}]); sd xr$k 1 $C0([expr {$k == 8 ? "s" : "ch"}])
        gate xr$k $C1(g)
        if {$k > 1} { trk $C0(ch) [sx xr[expr {$k-1}] 1] [sx xr$k 0] }
    }
    unset ::TR($C0(ch))
    # the rest of the row stands dx right of where it stood beside four segments
    set dx [expr {4*356}]
    # input pair, W/L 10/4 units: xm1 xm2 xm2b xm1b
    foreach n {xm1 xm2 xm2b xm1b} k {0 1 2 3} {
        set A [string match xm1* $n]
        mos $n nfet_05v0_nvt 10 4 1 [expr {$dx + 2000 + $k*976}] 0 0
        sd $n 0 $C0(t); sd $n 1 $C0([expr {$A ? "d1" : "g"}]); gate $n $C1([expr {$A ? "in" : "s"}])
    }
    tapstrip -400 [expr {$dx + 2000 + 3*976 + 600}] -1200 $C0(vss)
    # tail (2 nb units), 2/2 fingers
    mos xmb nfet_01v8 2 2 2 [expr {$dx + 6500}] 0
    sd xmb 0 $C0(vss); sd xmb 1 $C0(t); sd xmb 2 $C0(vss); gate xmb $C1(nb); body xmb $C0(vss)
    # tuning sink: four nt units as fingers vss | st1 | s | st2 | vss, the two series legs mirrored
    # about s (st1 and st2 are the strips between the fingers of a leg, no track)
    mos xmt nfet_01v8 2 2 4 [expr {$dx + 8400}] 0
    sd xmt 0 $C0(vss); sd xmt 2 $C0(s); sd xmt 4 $C0(vss)
    gate xmt $C1(nt); body xmt $C0(vss)
    # xcf 10 x 10 um, g (top) to s (bottom plate, via2 in its margin)
    set g [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 10 l 10 nx 1 ny 1]
    load lsfol
    set xc [expr {$dx + 11200}]
    box values $xc 0 $xc 0; getcell $g child 0 0 parent $xc 0; identify xcf
    drop [expr {$xc + 1100}] 0 $C1(s)
    r m4 [expr {$xc - 1650}] -100 [expr {$xc - 1000}] 100; v3 [expr {$xc - 1600}] 0; drop [expr {$xc - 1600}] 0 $C1(g)
    # mirror, lvt 8/2 units sharing their rings' sides: xm3 on d1 (diode), xm4 on g
    foreach n {xm3 xm4 xm4b xm3b xm3c xm4c xm4d xm3d} k {0 1 2 3 4 5 6 7} {
        set A [string match xm3* $n]
        mos $n pfet_01v8_lvt 8 2 1 [expr {$k*686}] $R2
        sd $n 0 $C1([expr {$A ? "d1" : "gm"}]); sd $n 1 $C1(vdd); gate $n $C2d1; body $n $C1(vdd)
    }
    # spines, right of the rows
    set xs [expr {$dx + 13000}]
    link $xs $C0(d1) $C1(d1) $C2d1
    link [expr {$xs + 200}] $C0(g) $C1(g) $C1(gm)
    link [expr {$xs + 400}] $C0(s) $C1(s)
    link [expr {$xs + 600}] $C0(vdd) $C1(vdd)
    stubs lsfol -2300 -900 in $C1(in) g $C1(g) vdd $C0(vdd) vss $C0(vss) nb $C1(nb) nt $C1(nt) pb ""
    flush
}

#################################################################################################
# cabuf: class-AB source follower. Parallel schematic units are drawn as fingers of one device
# (LVS merges them): xcf1-8 (8 x 100/0.9) as 40 fingers of 20 um, xmdn1-4 (4 x 100/0.35) as 16 of
# 25 um in one well on x, xmlb1-4 (4 x 8/2) as 4 fingers; xmup 80/0.9 as 8 fingers of 10 um.
#################################################################################################
# strips: even fingers' strips (0, 2, ...) on net e, odd ones on net o
proc strips {name nf e o} { for {set k 0} {$k <= $nf} {incr k} { sd $name $k [expr {$k % 2 ? $o : $e}] } }
proc cabuf_cell {} {
    newcell cabuf
    array set C0 {x -2400 dn -2520 s1 -2640 vdd -2760 gp -2880 nlv -3000 vss -3120}
    array set C1 {in 2400 nlv 2520 x 2760 dp 2880 s1 3000 gp 3120 nlv2 3240 vdd 3360}
    array set C2 {gp 9100 pb 9220}
    set R2 6200
    mos xcf nfet_03v3_nvt 20 0.9 40 5000 0;   strips xcf 40 $C0(gp) $C0(gp); gate xcf $C1(in); body xcf $C0(vss)
    mos xmup nfet_03v3_nvt 10 0.9 8 11500 0;  strips xmup 8 $C0(x) $C0(dn);  gate xmup $C1(in); body xmup $C0(vss)
    mos xmr1 nfet_03v3_nvt 10 0.9 2 13400 0;  strips xmr1 2 $C0(s1) $C0(vdd); gate xmr1 $C1(in); body xmr1 $C0(vss)
    mos xmld nfet_01v8 10 1 4 14800 0;        strips xmld 4 $C0(vss) $C0(nlv); gate xmld $C1(nlv); body xmld $C0(vss)
    mos xmls nfet_01v8 10 1 4 16300 0;        strips xmls 4 $C0(vss) $C0(gp);  gate xmls $C1(nlv); body xmls $C0(vss)
    mos xmdn pfet_01v8_lvt 25 0.35 16 2000 $R2; strips xmdn 16 $C1(x) $C1(dp); gate xmdn $C2(gp); body xmdn $C1(x)
    mos xmr2 pfet_01v8_lvt 25 0.35 4 4500 $R2;  strips xmr2 4 $C1(s1) $C1(gp); gate xmr2 $C2(gp); body xmr2 $C1(s1)
    mos xmlb pfet_01v8_lvt 8 2 4 7000 $R2;      strips xmlb 4 $C1(nlv2) $C1(vdd); gate xmlb $C2(pb); body xmlb $C1(vdd)
    link 17600 $C0(x) $C1(x)
    link 17800 $C0(s1) $C1(s1)
    link 18000 $C0(gp) $C1(gp) $C2(gp)
    link 18200 $C0(nlv) $C1(nlv) $C1(nlv2)
    link 18400 $C0(vdd) $C1(vdd)
    stubs cabuf -3400 -600 in $C1(in) x $C0(x) dn $C0(dn) dp $C1(dp) vdd $C0(vdd) vss $C0(vss) nb "" pb $C2(pb)
    flush
}

#################################################################################################
# vccs_gnd: VCCS B, the pair and its buffer with the buffer's drains on the rails
#################################################################################################
proc vccs_gnd_cell {} {
    newcell vccs_gnd
    set ch [channel -5700 {y x o vdd vss nb pb}]
    place vccs_pair xpair 0 0 $ch {}
    place cabuf xbuf 30000 -2100 $ch {in o dn vdd dp vss nb nb}
    stubs vccs_gnd -6800 -3000 y [dict get $ch y] x [dict get $ch x] vdd [dict get $ch vdd] \
        vss [dict get $ch vss] nb [dict get $ch nb] pb [dict get $ch pb]
    flush
}

#################################################################################################
# zservo: the offset servo. Prefilter (1.19 MOhm snake, 60/8 gate capacitor), weak-inversion pair,
# ten-device tail stack, start point with its 1.1 MOhm filter, and the two 44 um MIMs. The start point
# is a copy of VCCS A's trim source: the same lvt 16/2 unit and 17.3 um high_po source resistor from the
# same generators, both upright, the resistor beside the unit in the pmos row (as vccs_pair's mirror
# resistors stand); its three nb units (xms1-3) are fingers of one device.
#################################################################################################
proc zservo_cell {} {
    newcell zservo
    array set C0 {vss -1400 ch -1520 t -1640 tn -1760 d1 -1880 tr -2000 s -2120 sf -2240 tnf -2360}
    array set C1 {nb 5800 sf 5920 r 6040 d1 6280 tr 6400 tn 6520 vdd 6640 sd 6760}
    # the pmos row stands 2.5 um over the channel under it and 2.5 um under the one over it, as
    # xrd's 23 um ring needs (its pads 10.7 um from its centre)
    set R2 9260
    array set C2 {d1 11760 tn 11880 vdd 12000}
    # tail stack xmt1..10 (0.42/8 on nb), t - t1 - ... - t9 - vss, inner nodes in pieces on one track
    mos xmt1 nfet_01v8 0.42 8 1 0 0
    set P [expr {[lindex $::D(xmt1) 7 2] - [lindex $::D(xmt1) 7 0] + 80}]
    for {set k 1} {$k <= 10} {incr k} {
        if {$k > 1} { mos xmt$k nfet_01v8 0.42 8 1 [expr {($k-1)*$P}] 0 }
        sd xmt$k 0 [expr {$k == 1 ? $C0(t) : $C0(ch)}]; sd xmt$k 1 [expr {$k == 10 ? $C0(vss) : $C0(ch)}]
        gate xmt$k $C1(nb); body xmt$k $C0(vss)
        if {$k > 1} { trk $C0(ch) [sx xmt[expr {$k-1}] 1] [sx xmt$k 0] }
    }
    unset ::TR($C0(ch))
    set ::RX [expr {9*$P + [lindex $::D(xmt1) 7 2] + 300}]
    mos xms nfet_01v8 2 2 3 + 0;  strips xms 3 $C0(vss) $C0(tn); gate xms $C1(nb); body xms $C0(vss)
    mos xcf nfet_01v8 10 8 6 + 0; strips xcf 6 $C0(vss) $C0(vss); gate xcf $C1(sf); body xcf $C0(vss)
    set ::RX [expr {$::RX + 200}]
    mos xm1 nfet_05v0_nvt 2 8 1 + 0; sd xm1 0 $C0(t); sd xm1 1 $C0(d1); gate xm1 $C1(sf); body xm1 $C0(vss)
    mos xm2 nfet_05v0_nvt 2 8 1 + 0; sd xm2 0 $C0(t); sd xm2 1 $C0(tr); gate xm2 $C1(r); body xm2 $C0(vss)
    # snakes, 0.35 um wide: xrf 1200 um (s - sf) and xrr 1100 um (tn - tnf), 48 and 44 segments
    set ::RX [expr {$::RX + 400}]
    res xrf res_high_po_0p35 0.35 [seg 1200 48] + 2600 48; rend xrf lo $C0(s); rend xrf hi $C0(sf)
    res xrr res_high_po_0p35 0.35 [seg 1100 44] + 2600 44; rend xrr lo $C0(tn); rend xrr hi $C0(tnf)
    set x $::RX
    # pmos row: mirror xm3 (diode) and xm4 (lvt 1/4), start point xmd (lvt 16/2, diode) on its source
    # resistor xrd (low pad on sd under the row, high pad on vdd over it), clear of xmd's well
    mos xm3 pfet_01v8_lvt 1 4 1 0 $R2;    sd xm3 0 $C1(d1); sd xm3 1 $C1(vdd); gate xm3 $C2(d1); body xm3 $C1(vdd)
    mos xm4 pfet_01v8_lvt 1 4 1 1600 $R2; sd xm4 0 $C1(tr); sd xm4 1 $C1(vdd); gate xm4 $C2(d1); body xm4 $C1(vdd)
    mos xmd pfet_01v8_lvt 16 2 1 3400 $R2; sd xmd 0 $C1(sd); sd xmd 1 $C1(tn); gate xmd $C2(tn); body xmd $C1(vdd)
    set ::RX [expr {$::RX + 300}]
    res xrd res_high_po_0p35 0.35 17.3 + $R2; rend xrd lo $C1(sd); rend xrd hi $C2(vdd)
    # MIMs, 44 x 44 um, right of the snakes: xcr tnf (top) to vdd, xci tr (top) to tnf
    set g [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 44 l 44 nx 1 ny 1]
    load zservo
    set xm [expr {$x + 5500}]; set xn [expr {$xm + 10200}]; set ym 2800
    foreach {n xc top bot} [list xcr $xm $C0(tnf) $C1(vdd) xci $xn $C1(tr) $C0(tnf)] {
        box values $xc $ym $xc $ym; getcell $g child 0 0 parent $xc $ym; identify $n
        # bottom plate: via2 in its margin right of the capacitor; top plate: metal4 out to its left
        drop [expr {$xc + 4500}] $ym $bot
        r m4 [expr {$xc-4900}] [expr {$ym-100}] [expr {$xc-4300}] [expr {$ym+100}]; v3 [expr {$xc-4900}] $ym
        drop [expr {$xc-4900}] $ym $top
    }
    # spines right of everything
    set xs [expr {$xn + 5200}]
    link $xs $C0(d1) $C1(d1) $C2(d1)
    link [expr {$xs+200}] $C0(tr) $C1(tr)
    link [expr {$xs+400}] $C0(tn) $C1(tn) $C2(tn)
    link [expr {$xs+600}] $C0(sf) $C1(sf)
    link [expr {$xs+800}] $C1(vdd) $C2(vdd)
    stubs zservo -2600 -800 s $C0(s) r $C1(r) tr $C1(tr) vdd $C1(vdd) vss $C0(vss) nb $C1(nb)
    flush
}

#################################################################################################
# vccs: VCCS A. The pair and buffer instances stand on the cell's bottom channel (CI); above them,
# device rows, each between a channel under it (its strips, its body, a resistor's low pad) and one
# over it (its gates, a resistor's high pad):
#   RN  the NMOS fold's source resistors     N  the NMOS fold units (8/2), each over its resistor
#   RP  the PMOS fold's source resistors     P  the PMOS fold units (lvt 16/2), each over its resistor
#   M   NMOS misc: gate capacitors, cascode amplifier, native NMOS cascode
#   Q   PMOS misc: gate capacitors, PMOS cascode, amplifiers
#   SN  the 1 MOhm filter snakes and the cascode references' resistors
# A net that spans channels has one spine at the cell's left; the fold units' source nodes are
# short pieces of one track between a unit and the resistor under it.
#################################################################################################
# a channel's part: nets' tracks from height y0 up, 0.6 um apart; returns net -> height
proc part {y0 nets} { set c {}; set k 0; foreach n $nets { dict set c $n [expr {$y0 + 120*$k}]; incr k }; return $c }
# a device in a row: even strips on s, odd on d, gate on g (channel over), body on b (channel under)
proc dev {name type w l nf x y dn up s d g b} {
    mos $name $type $w $l $nf $x $y
    for {set k 0} {$k <= $nf} {incr k} { sd $name $k [dict get $dn [expr {$k % 2 ? $d : $s}]] }
    gate $name [dict get $up $g]; body $name [dict get $dn $b]
}
proc vccs_cell {} {
    global NETY
    newcell vccs
    set CI [channel -5700 {y x o vdd vss nb pb dn dp z tr}]
    place vccs_pair xpair 0 0 $CI {}
    place cabuf xbuf 30000 -2100 $CI {in o}
    # rows: centre heights and channel parts (see the header)
    set chA [part 14500 {vss}]
    set yRN 17200
    set chB [part 19900 {sn dp nfr vss}]
    set yN 21680
    set chCl [part 22980 {nf nfr}]; set chCu [part 23220 {vdd}]
    set yRP 25720
    set chD [part 28220 {sp dn pfr nfr vdd}]
    set yP 30920
    set chEl [part 33020 {pf pfr tr}]
    set chEu [part 33380 {vss rf rnf pfr r yp tpa ypa yna yn dp z}]
    set yM 38040
    set chFl [part 41140 {nf vdd yn nb dn rf yna}]
    set chFu [part 42100 {vdd z dn ypa yp rn yn tna yna}]
    set yQ 46400
    set chGl [part 49500 {pf yp ypa pb dp rnf}]
    set chGu [part 50460 {pfr pf nfr nf r rf rn rnf vdd vss}]
    set ySN 54640
    # NMOS fold: units xmn1-25 on dp, xmnd the reference diode;
    # each over its 19.5 um source resistor, at the units' pitch; sources on one track in pieces
    # (NN and NP: the NMOS and PMOS folds' unit counts, as cells/vccs.spice has them)
    set P 686
    set NN 25; set NP 24
    set kd [expr {$NN + 1}]
    for {set k 1} {$k <= $kd} {incr k} {
        set x [expr {($k-1)*$P}]
        set n [expr {$k == $kd ? "xmnd" : "xmn$k"}]; set rn [expr {$k == $kd ? "xrnd" : "xrn$k"}]
        res $rn res_high_po_0p35 0.35 19.5 $x $yRN; rend $rn lo [dict get $chA vss]; rend $rn hi [dict get $chB sn]
        set dr [expr {$k == $kd ? "nfr" : "dp"}]
        dev $n nfet_01v8 8 2 1 $x $yN $chB $chCl sn $dr [expr {$k == $kd ? "nfr" : "nf"}] vss
        trk [dict get $chB sn] [sx $n 0] [lindex $::TR([dict get $chB sn]) end-1]
    }
    unset ::TR([dict get $chB sn])
    # PMOS fold: xmp1-24 on dn, xmpd the reference diode, xmpc the NMOS fold's
    # reference copy, xmtr the trim source; each over its 17.3 um source resistor
    set units {}
    for {set k 1} {$k <= $NP} {incr k} { lappend units xmp$k xrp$k dn pf }
    lappend units xmpd xrpd pfr pfr xmpc xrpc nfr pf xmtr xrtr dn tr
    set k 0
    foreach {n rn dr g} $units {
        set x [expr {$k*$P}]
        res $rn res_high_po_0p35 0.35 17.3 $x $yRP; rend $rn lo [dict get $chCu vdd]; rend $rn hi [dict get $chD sp]
        dev $n pfet_01v8_lvt 16 2 1 $x $yP $chD $chEl sp $dr $g vdd
        trk [dict get $chD sp] [sx $n 0] [lindex $::TR([dict get $chD sp]) end-1]
        incr k
    }
    unset ::TR([dict get $chD sp])
    # M row
    set ::RX 0
    dev xcnf nfet_01v8 20 10 8 + $yM $chEu $chFl vss vss nf vss
    dev xcn nfet_01v8 10 8 8 + $yM $chEu $chFl vss vss yn vss
    # the native cascode 2 um clear of its thin-oxide neighbours on both sides, as xcrf and xcrnf
    set ::RX [expr {$::RX + 400}]
    dev xmcn nfet_03v3_nvt 20 0.5 12 + $yM $chEu $chFl dp z yn vss
    set ::RX [expr {$::RX + 400}]
    dev xmpr nfet_01v8 2 2 2 + $yM $chEu $chFl vss pfr nb vss
    dev xmrs nfet_01v8 2 2 1 + $yM $chEu $chFl vss r nb vss
    dev xmpt nfet_01v8 2 2 1 + $yM $chEu $chFl vss tpa nb vss
    dev xmpa nfet_01v8 1 4 1 + $yM $chEu $chFl tpa yp dn vss
    dev xmpb nfet_01v8 1 4 1 + $yM $chEu $chFl tpa ypa rf vss
    dev xmnl1 nfet_01v8 2 2 1 + $yM $chEu $chFl vss yna yna vss
    dev xmnl2 nfet_01v8 2 2 1 + $yM $chEu $chFl vss yn yna vss
    set ::RX [expr {$::RX + 400}]
    dev xcrf nfet_03v3_nvt 25 0.9 28 + $yM $chEu $chFl rf rf vdd vss
    set ::RX [expr {$::RX + 400}]
    dev xcrnf nfet_03v3_nvt 25 0.9 28 + $yM $chEu $chFl rnf rnf vdd vss
    # Q row: separate wells 1.4 um apart
    set ::RX 0; set ::GAP 280
    dev xcpf pfet_01v8_lvt 20 10 8 + $yQ $chFu $chGl vdd vdd pf vdd
    set ::RX [expr {$::RX + 200}]
    dev xcp pfet_01v8_lvt 10 8 8 + $yQ $chFu $chGl vdd vdd yp vdd
    set ::RX [expr {$::RX + 300}]
    dev xmcp pfet_01v8_lvt 25 0.5 6 + $yQ $chFu $chGl dn z yp dn
    set ::RX [expr {$::RX + 300}]
    dev xmpl1 pfet_01v8_lvt 4 1 1 + $yQ $chFu $chGl vdd ypa ypa vdd
    dev xmpl2 pfet_01v8_lvt 4 1 1 + $yQ $chFu $chGl vdd yp ypa vdd
    dev xmrn pfet_01v8_lvt 8 2 1 + $yQ $chFu $chGl vdd rn pb vdd
    dev xmnt pfet_01v8_lvt 8 2 1 + $yQ $chFu $chGl vdd tna pb vdd
    dev xmna pfet_01v8_lvt 4 1 1 + $yQ $chFu $chGl tna yn dp vdd
    dev xmnb pfet_01v8_lvt 4 1 1 + $yQ $chFu $chGl tna yna rnf vdd
    set ::GAP 100
    # SN row: 1000 um snakes (40 segments), the references' 95 and 90 um resistors (4 segments)
    set ::RX 0
    foreach {n l nx a b} {xrpf 1000 40 pfr pf  xrnf 1000 40 nfr nf  xrrf 1000 40 r rf  xrrnf 1000 40 rn rnf
                          xrr 95 4 vdd r  xrrn 90 4 rn vss} {
        res $n res_high_po_0p35 0.35 [seg $l $nx] + $ySN $nx
        rend $n lo [dict get $chGu $a]; rend $n hi [dict get $chGu $b]
    }
    # spines at the left: every net with tracks in two channels or more
    array unset NETY
    foreach c [list $CI $chA $chB $chCl $chCu $chD $chEl $chEu $chFl $chFu $chGl $chGu] {
        dict for {n y} $c { if {[info exists ::TR($y)] || $c eq $CI} { lappend NETY($n) $y } }
    }
    set x -4000
    foreach n [lsort [array names NETY]] {
        if {[llength $NETY($n)] > 1} { link $x {*}$NETY($n); incr x -200 }
    }
    set x [expr {$x - 400}]
    set ports {}
    foreach n {y x z tr vdd vss nb pb} { lappend ports $n [dict get $CI $n] }
    stubs vccs -7400 $x {*}$ports
    flush
}

#################################################################################################
# gic: the core. Every block stands on one floor over the core's channel, one track a net. C5 sits
# between VCCS B (mirrored, its y input on its right) and n5's follower, then the resistor row with
# R4's far end first: n5's tracks run from C5's two sides to their neighbours only, and n6's are cut
# under C5 the same way (C5's own plates join the two pieces). The other followers stand right of the
# row in the order of their nodes; p, n3, n4 and vcm are cut under the row, whose own track joins them.
#################################################################################################
proc cellbox {cell} { global cur; load $cell; select top cell; set b [box values]; load $cur; return $b }
proc gic_cell {} {
    global FLOOR
    newcell gic
    set CH [channel -300 {p n3 n4 n5 n6 vcm m3a m3 m3b m4a m4 m4b m6a m6 m6b gp g3 g4 g5 g6 gcm
                          gm3a gm3 gm3b gm4a gm4 gm4b gm6a gm6 gm6b en vdd vss nb pb nt tr}]
    set blocks {
        zservo xsv {s n6 r vcm} 0
        vccs xa {y p x n6 z n4} 0
        c3 xc3 {} 0
        lsfol xf6 {in n6 g g6} 0
        vccs_gnd xb {y n5 x n3} 1
        c5 xc5 {} 0
        lsfol xf5 {in n5 g g5} 0
        rrow xr {} 0
        lsfol xfp {in p g gp} 0
        lsfol xf3 {in n3 g g3} 0
        lsfol xfm3a {in m3a g gm3a} 0
        lsfol xfm3 {in m3 g gm3} 0
        lsfol xfm3b {in m3b g gm3b} 0
        lsfol xf4 {in n4 g g4} 0
        lsfol xfm4a {in m4a g gm4a} 0
        lsfol xfm4 {in m4 g gm4} 0
        lsfol xfm4b {in m4b g gm4b} 0
        lsfol xfm6a {in m6a g gm6a} 0
        lsfol xfm6 {in m6 g gm6} 0
        lsfol xfm6b {in m6b g gm6b} 0
        lsfol xfcm {in vcm g gcm} 0
    }
    set x 0
    foreach {cell inst map flip} $blocks {
        set b [cellbox $cell]
        set xi [expr {$flip ? $x + [lindex $b 2] : $x - [lindex $b 0]}]
        place $cell $inst $xi [expr {-$FLOOR($cell)}] $CH $map $flip
        if {$inst in {xc5 xr}} { set xm($inst) [expr {$xi + ([lindex $b 0] + [lindex $b 2])/2}] }
        set x [expr {$flip ? $xi - [lindex $b 0] + 1000 : $xi + [lindex $b 2] + 1000}]
    }
    # n5 and n6 cut under C5; p, n3, n4 and vcm under the resistor row
    foreach n {n5 n6} { lappend ::SPLIT([dict get $CH $n]) $xm(xc5) }
    foreach n {p n3 n4 vcm} { lappend ::SPLIT([dict get $CH $n]) $xm(xr) }
    set ports {}
    foreach n {p vcm gp en vdd vss nb pb nt} { lappend ports $n [dict get $CH $n] }
    stubs gic -5200 -1000 {*}$ports
    flush
}

#################################################################################################
# build: every cell, its Magic DRC count, and one GDS a cell (signoff reads gic.gds)
#################################################################################################
proc finish {cname} {
    load $cname; select top cell
    drc check; drc catchup
    puts "DRC $cname [drc list count total]"
    gds write $cname.gds
}
mosres_cell mosres 0; finish mosres
mosres_cell rdum 1; finish rdum
rrow_cell; finish rrow
c5_cell; finish c5
c3_cell; finish c3
vccs_pair_cell; finish vccs_pair
lsfol_cell; finish lsfol
cabuf_cell; finish cabuf
vccs_gnd_cell; finish vccs_gnd
zservo_cell; finish zservo
vccs_cell; finish vccs
gic_cell; finish gic
writeall force
quit -noprompt
