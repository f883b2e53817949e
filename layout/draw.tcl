# Drawing helpers shared by the block scripts (vi_core.tcl and the others):
# paint and cut, the kit's device generators with their port positions, MOS
# devices with a pin on every stripe, the track band that joins a block's pins
# (metal2 and metal4 drops to one metal3 track a net), tie strips, rows and
# placement. Each block script sources this file and draws its own floorplan.

set pad 0.30
set pins {}

# Paint helpers
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cut {layer x y} {
    set h [expr {$::pad / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Stack vias from metal1 up to the given metal, with the inner pads long
# enough for the minimum metal area
proc stack {x y top} {
    for {set k 1} {$k < $top} {incr k} { cut via$k $x $y }
    for {set k 2} {$k < $top} {incr k} {
        rect m$k [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    }
}

# Place a kit device and return its port positions
proc device {inst generator x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$generator $inst {*}$args
    set cell $::top
    select cell $inst
    set bounds [box values]
    set def [instance list celldef]
    load $def
    select top cell
    set inner [box values]
    set dx [expr {[lindex $bounds 0] - [lindex $inner 0]}]
    set dy [expr {[lindex $bounds 1] - [lindex $inner 1]}]
    set ports {}
    set p [port first]
    while {$p >= 0} {
        set name [port $p name]
        findlabel $name
        set b [box values]
        dict set ports $name [list [expr {[lindex $b 0] + $dx}] [expr {[lindex $b 1] + $dy}]]
        set p [port $p next]
    }
    load $cell
    select clear
    return [dict create bounds $bounds ports $ports]
}

# Record a pin of a net for the block's track band; from 4 is a pin already on
# metal4, which needs only its riser to the track
proc pin {net x y {from 1}} {
    lappend ::pins [list $net $x $y $from]
}

# MOS with its gate bar away from the band and a pin on every diffusion stripe.
# toward is up or down, the side of the band. Pins of alternate stripes are
# staggered by 0.5 um so that short-channel pitches keep their via spacing.
proc mos {inst type w l nf x y gate drain source toward} {
    if {$toward eq "up"} { set bar {topc 0 botc 1} } else { set bar {topc 1 botc 0} }
    set d [device $inst sg13_lv_$type $x $y w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0 conn_gates 1 {*}$bar]
    set ports [dict get $d ports]
    if {$nf > 1} {
        lassign [dict get $ports D0] x0 yc
        set pitch [expr {[lindex [dict get $ports S1] 0] - $x0}]
    } else {
        lassign [dict get $ports D] x0 yc
        set pitch [expr {[lindex [dict get $ports S] 0] - $x0}]
    }
    set reach [expr {$w / 2.0 - 0.25}]
    if {$w < 1.0} { set reach 0.15 }
    set sign [expr {$toward eq "up" ? 1 : -1}]
    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {$i % 2 ? $source : $drain}]
        set stagger [expr {($i % 2 && $w >= 2.0) ? 0.5 : 0.0}]
        pin $net [expr {$x0 + $i * $pitch}] [expr {$yc + $sign * ($reach - $stagger)}]
    }

    # Gate poly out past the right edge to its own contact
    if {[dict exists $ports G]} { lassign [dict get $ports G] xg yg } else { lassign [dict get $ports G0] xg yg }
    lassign [dict get $d bounds] bx1 by1 bx2 by2
    set xp [expr {$bx2 + 0.5}]
    rect poly $xg [expr {$yg - 0.15}] [expr {$xp + 0.15}] [expr {$yg + 0.15}]
    cut pc $xp $yg
    set out [expr {$toward eq "up" ? -1 : 1}]
    rect m1 [expr {$xg - 0.25}] [expr {$yg - 0.08}] [expr {$xg + 0.25}] [expr {$yg + 0.08 + 0.0}]
    if {$out > 0} { rect m1 [expr {$xg - 0.25}] $yg [expr {$xg + 0.25}] [expr {$yg + 0.4}] } else { rect m1 [expr {$xg - 0.25}] [expr {$yg - 0.4}] [expr {$xg + 0.25}] $yg }
    pin $gate $xp $yg
    dict set d right [expr {$xp + 0.4}]
    dict set d yc $yc
    return $d
}

# Track band: one metal3 track for each net, metal2 drops from pins below and
# metal4 drops from pins above
proc band {y0 nets} {
    set k 0
    foreach net $nets {
        set ::track($net) [expr {$y0 + 0.6 + $k * 0.9}]
        set ::span($net) {}
        incr k
    }
    return [expr {$y0 + 0.6 + $k * 0.9 + 0.3}]
}

proc drops {} {
    foreach p $::pins {
        lassign $p net x y from
        if {![info exists ::track($net)]} { error "net $net has no track" }
        set yt $::track($net)
        if {$from == 4} {
            rect m4 [expr {$x - 0.15}] [expr {min($y, $yt) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $yt) + 0.15}]
            cut via3 $x $yt
        } elseif {$y < $yt} {
            cut via1 $x $y
            rect m2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
            rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $yt
            cut via2 $x $yt
        } else {
            stack $x $y 4
            rect m4 [expr {$x - 0.13}] $yt [expr {$x + 0.13}] $y
            cut via3 $x $yt
        }
        lappend ::span($net) $x
    }
    set ::pins {}
}

proc tracks {{edges {}} {xl 0} {xr 0}} {
    foreach net [array names ::track] {
        set xs $::span($net)
        if {[lsearch $edges $net] >= 0} { lappend xs $xl $xr }
        if {[llength $xs] == 0} { continue }
        set xs [lsort -real $xs]
        if {[lindex $xs end] - [lindex $xs 0] < 0.4} { lappend xs [expr {[lindex $xs 0] + 0.4}] }
        set yt $::track($net)
        lappend ::at($::top,$net) $yt
        rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$yt - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$yt + 0.15}]
        if {[lsearch $edges $net] >= 0} {
            box ${xl}um ${yt}um ${xl}um ${yt}um
            label $net c m3
        }
    }
    array unset ::track
    array unset ::span
}

# Join the tracks of each net that runs in more than one band: metal3 out
# from the block's edge x0 to a metal4 riser of its own, 0.9 um apart
proc joins {nets x0} {
    set x $x0
    foreach net $nets {
        set x [expr {$x + 0.9}]
        set ys [lsort -real $::at($::top,$net)]
        if {[llength $ys] < 2} { error "net $net runs in one band only" }
        foreach y $ys {
            rect m3 [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
            cut via3 $x $y
        }
        rect m4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
    }
}

# Substrate or well tie strip along a row, with a pin at its right end
proc ties {kind x1 x2 y net {well 0}} {
    # diffusion 0.1 um round the contact strip: its contacts sit on a fixed
    # grid and may come to the strip's very end (Cnt.c)
    if {$kind eq "n"} {
        set y1 [expr {min($y - 0.6, $well)}]
        set y2 [expr {max($y + 0.6, $well)}]
        rect nwell [expr {$x1 - 0.4}] $y1 [expr {$x2 + 0.4}] $y2
        rect nsd [expr {$x1 - 0.1}] [expr {$y - 0.25}] [expr {$x2 + 0.1}] [expr {$y + 0.25}]
        rect nsc $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    } else {
        rect psd [expr {$x1 - 0.1}] [expr {$y - 0.25}] [expr {$x2 + 0.1}] [expr {$y + 0.25}]
        rect psc $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
    pin $net [expr {$x2 - 0.3}] $y
}

# Start a block cell of its own
proc block {name} {
    load $name
    set ::top $name
    set ::pins {}
    array unset ::at $name,*
}

# One row of MOS devices, left to right from x with their bottoms at y. Each
# entry is {inst type w l nf gate drain source}, w per finger. Returns the
# row's right end and top.
proc row {x y toward devices} {
    set top $y
    foreach dev $devices {
        lassign $dev inst type w l nf gate drain source
        set d [mos $inst $type $w $l $nf $x $y $gate $drain $source $toward]
        set x [expr {[dict get $d right] + 1.0}]
        set top [expr {max($top, [lindex [dict get $d bounds] 3])}]
    }
    return [list $x $top]
}

# Bounding box of a drawn block, in its own um
proc bbox {cell} {
    load $cell
    select top cell
    set b [box values]
    load $::top
    return $b
}

# Place a block with its origin at x y, flipped left to right for side B
proc place {cell inst x y side} {
    box ${x}um ${y}um ${x}um ${y}um
    if {$side eq "B"} { getcell $cell h child 0 0 } else { getcell $cell child 0 0 }
    identify $inst
    select clear
}

# Port label on the metal at x y of the top cell
proc portlabel {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Tab of a capacitor plate out to a metal4 pin at x1 + 1: bottom plates on
# Metal5, top plates on TopMetal1 through a TopVia1 pad
proc plate_tab {net plate x1 x2 y} {
    if {$plate eq "bottom"} {
        rect m5 $x1 [expr {$y - 1.5}] $x2 [expr {$y + 1.5}]
    } else {
        rect m6 [expr {$x1 - 0.5}] [expr {$y - 2.0}] $x2 [expr {$y + 2.0}]
        rect via5 [expr {$x1 + 0.2}] [expr {$y - 0.8}] [expr {$x1 + 1.8}] [expr {$y + 0.8}]
    }
    rect via4 [expr {$x1 + 0.8}] [expr {$y - 0.2}] [expr {$x1 + 1.2}] [expr {$y + 0.2}]
    pin $net [expr {$x1 + 1.0}] $y 4
}

# Port label over an area of metal at the block's edge
proc edgeport {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
