# integrator layout

units microns
source [file join [file dirname [info script]] draw.tcl]

# MIM unit pitch: leaves 5.5 um between TopMetal1 plates, room for a 2 um
# TopMetal1 line at the 1.64 um TopMetal1 space
set pitch 34.0
set plate 30.05

# Centre of the MIM unit at row and column of the array
proc unit_centre {row column} {
    set half [expr {$::plate / 2.0}]
    return [list [expr {$column * $::pitch + $half}] [expr {$row * $::pitch + $half}]]
}

# Return net of the unit at row and column: vss for the dummy ring, then a
# checkerboard of vss and vdd inside it
proc unit_net {row column} {
    if {$row == 0 || $row == 5 || $column == 0 || $column == 5} { return dummy }
    return [expr {($row + $column) % 2 ? "vdd" : "vss"}]
}

# x of the metal4 strap of one return net under a core column
proc strap_x {column net} {
    return [expr {$column * $::pitch + ($net eq "vss" ? 8.0 : 22.0)}]
}

# C_int: sixteen units in a 4 x 4 checkerboard of vss and vdd returns inside a
# ring of dummies. Top plates (int) are joined in TopMetal1, bottom plates drop
# through Via4 to metal4 straps under each column, and the dummies are joined
# plate to plate in Metal5 and TopMetal1, both at vss.
proc c_int {ybottom} {
    array set names {
        vss {C1a C1b C1c C1d C2a C2b C2c C2d}
        vdd {C3a C3b C3c C3d C4a C4b C4c C4d}
    }
    array set count {vss 0 vdd 0 dummy 0}
    for {set row 0} {$row < 6} {incr row} {
        for {set column 0} {$column < 6} {incr column} {
            set net [unit_net $row $column]
            if {$net eq "dummy"} {
                set name CX[incr count(dummy)]
            } else {
                set name [lindex $names($net) $count($net)]
                incr count($net)
            }
            device $name cap_cmim [expr {$column * $::pitch}] [expr {$row * $::pitch}] w 28.85 l 28.85
        }
    }
    set top [expr {5 * $::pitch + $::plate}]

    # metal4 straps from the bottom edge, a Via4 array into each plate they serve
    foreach column {1 2 3 4} {
        foreach net {vss vdd} {
            set x [strap_x $column $net]
            rect m4 [expr {$x - 1.0}] $ybottom [expr {$x + 1.0}] $top
            for {set row 0} {$row < 6} {incr row} {
                set own [unit_net $row $column]
                if {$own ne $net && !($own eq "dummy" && $net eq "vss")} { continue }
                lassign [unit_centre $row $column] xc yc
                rect via4 [expr {$x - 0.6}] [expr {$yc - 0.6}] [expr {$x + 0.6}] [expr {$yc + 0.6}]
            }
        }
    }

    # int: one TopMetal1 strap along each core row, and a spine up the gap
    # between core columns 3 and 4 and out above the array
    set x1 [expr {$::pitch + 0.8}]
    set x2 [expr {4 * $::pitch + $::plate - 0.8}]
    foreach row {1 2 3 4} {
        lassign [unit_centre $row 1] xc yc
        rect m6 $x1 [expr {$yc - 2.0}] $x2 [expr {$yc + 2.0}]
    }
    set spine [expr {4 * $::pitch - ($::pitch - $::plate) / 2.0}]
    lassign [unit_centre 1 1] xc ylow
    rect m6 [expr {$spine - 1.0}] [expr {$ylow - 2.0}] [expr {$spine + 1.0}] [expr {$top + 3.5}]

    # dummy ring: bridges across every gap between neighbours but the spine's,
    # with a TopVia1 in each so that both plates sit at vss
    set ring {}
    for {set column 0} {$column < 5} {incr column} {
        foreach row {0 5} { lappend ring [list $row $column h] }
    }
    for {set row 0} {$row < 5} {incr row} {
        foreach column {0 5} { lappend ring [list $row $column v] }
    }
    foreach link $ring {
        lassign $link row column direction
        if {$row == 5 && $column == 3 && $direction eq "h"} { continue }
        lassign [unit_centre $row $column] xc yc
        if {$direction eq "h"} {
            set gx [expr {$xc + $::pitch / 2.0}]
            rect m5 [expr {$xc + 14.0}] [expr {$yc - 2.0}] [expr {$xc + $::pitch - 14.0}] [expr {$yc + 2.0}]
            rect m6 [expr {$xc + 13.0}] [expr {$yc - 1.5}] [expr {$xc + $::pitch - 13.0}] [expr {$yc + 1.5}]
            rect via5 [expr {$gx - 0.8}] [expr {$yc - 0.8}] [expr {$gx + 0.8}] [expr {$yc + 0.8}]
        } else {
            set gy [expr {$yc + $::pitch / 2.0}]
            rect m5 [expr {$xc - 2.0}] [expr {$yc + 14.0}] [expr {$xc + 2.0}] [expr {$yc + $::pitch - 14.0}]
            rect m6 [expr {$xc - 1.5}] [expr {$yc + 13.0}] [expr {$xc + 1.5}] [expr {$yc + $::pitch - 13.0}]
            rect via5 [expr {$xc - 0.8}] [expr {$gy - 0.8}] [expr {$xc + 0.8}] [expr {$gy + 0.8}]
        }
    }
    return [list $spine [expr {$top + 2.5}]]
}

# x within lo ... hi at least 0.6 um from every pin above y, whose metal4
# drops come down into the band, for a metal4 riser from below
proc clear_x {lo hi y} {
    for {set x $lo} {$x <= $hi} {set x [expr {$x + 0.05}]} {
        set free 1
        foreach p $::pins {
            if {[lindex $p 2] > $y && abs([lindex $p 1] - $x) < 0.6} { set free 0; break }
        }
        if {$free} { return $x }
    }
    error "no free riser between $lo and $hi"
}

# integrator: C_int at the bottom, the devices above it in a PMOS row, the
# track band and an NMOS row, with the steering pair at the top right
proc integrator {} {
    block integrator
    set ybottom -6.0
    lassign [c_int $ybottom] spine yint
    set xstrip 134.0

    # PMOS row over its well ties
    set ytie [expr {5 * $::pitch + $::plate + 6.5}]
    set yp [expr {$ytie + 1.5}]
    set pmos {
        {Mdb pmos 2 4 1 ib_d ib_d vdd}
        {Mdm pmos 2 4 1 ib_d nb vdd}
        {Mlu pmos 2 4 1 ib_d hn vdd}
        {Md3 pmos 2 4 1 dx dx vdd}
        {Md4 pmos 2 4 1 dx dref vdd}
        {Mlp pmos 4 0.5 1 lp lp dref}
        {Mrp pmos 10 1 2 rstb int vth}
        {Mfp pmos 4 0.5 4 lp vss dump}
        {Mholdp pmos 1 0.5 1 en lp vdd}
    }
    lassign [row $xstrip $yp up $pmos] xp ytopp
    ties n $xstrip [expr {$xp + 0.5}] $ytie vdd $ytopp

    # band: irev and int at the top, under the pair's stripes, and q and qb
    # below dump, so that no q or qb drop crosses int's track
    set nets {vdd vss ib_d vth rstb rst en enb nb dtail dx dref hn lp qb q dump int irev}
    set above [band [expr {$ytopp + 1.0}] $nets]

    # NMOS row: the input pair between dummies and tail halves, then the
    # follower, a gap for int's riser, the steering pair and hn's power-down
    # hold at the corner
    set yn [expr {$above + 1.0}]
    set nmos {
        {Mld nmos 2 4 1 nb lp vss}
        {Mdn nmos 2 4 1 nb nb vss}
        {Mdt1 nmos 2 4 1 nb dtail vss}
        {MdX1 nmos 8 2 1 vss vss vss}
        {Md1 nmos 8 2 1 int dx dtail}
        {Md2 nmos 8 2 1 dump dref dtail}
        {MdX2 nmos 8 2 1 vss vss vss}
        {Mdt2 nmos 2 4 1 nb dtail vss}
        {Mln nmos 2 0.5 1 hn hn dref}
        {Mrn nmos 10 1 2 rst int vth}
        {Mfn nmos 2 0.5 8 hn vdd dump}
    }
    lassign [row $xstrip $yn down $nmos] xn ytopn
    set xint [expr {$xn + 0.5}]
    lassign [row [expr {$xn + 1.5}] $yn down {{Ms1 nmos 1 0.5 1 q int irev}}] xs ytops
    lassign [row $xs $yn down {{Ms2 nmos 1 0.5 1 qb dump irev}}] xs ytops
    set xirev [lindex [lindex $::pins end-1] 1]
    lassign [row $xs $yn down {{Mholdn nmos 1 0.13 1 enb hn vss}}] xs ytops
    set ytopn [expr {max($ytopn, $ytops)}]
    ties p $xstrip [expr {$xs + 0.5}] [expr {$ytopn + 1.2}] vss

    # Cdr left of the rows: dref and vss risers at its left
    set xc [expr {$xstrip - 24.0}]
    set yc [expr {$ytie - 1.0}]
    device Cdr cap_cmim $xc $yc w 14 l 14
    plate_tab vss bottom [expr {$xc - 3.0}] [expr {$xc + 1.0}] [expr {$yc + 3.0}]
    plate_tab dref top [expr {$xc - 6.0}] [expr {$xc + 3.0}] [expr {$yc + 11.0}]

    # int out of the array: TopMetal1 over to its riser, down to metal4
    rect m6 [expr {$spine - 1.0}] [expr {$yint - 1.5}] [expr {$xint + 1.5}] [expr {$yint + 1.5}]
    rect via5 [expr {$xint - 0.8}] [expr {$yint - 0.8}] [expr {$xint + 0.8}] [expr {$yint + 0.8}]
    rect via4 [expr {$xint - 0.2}] [expr {$yint - 0.2}] [expr {$xint + 0.2}] [expr {$yint + 0.2}]
    pin int $xint $yint 4

    # supplies from the array's straps up to their tracks
    set ytop_array [expr {5 * $::pitch + $::plate}]
    foreach column {1 2 3 4} {
        foreach net {vss vdd} {
            set x [strap_x $column $net]
            if {$x < $xstrip} { continue }
            pin $net [clear_x [expr {$x - 0.85}] [expr {$x + 0.85}] $above] $ytop_array 4
        }
    }

    # edges of the block before its ports
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set xright [expr {$bx2 + 1.0}]
    set ytop [expr {$by2 + 1.0}]

    # irev and int risers to the top edge
    pin irev $xirev $ytop 4
    pin int $xint $ytop 4
    drops
    foreach net {q qb rst rstb en enb vth ib_d} { set last($net) [lindex [lsort -real $::span($net)] end] }
    tracks {} 0 0
    foreach net {irev int} x [list $xirev $xint] {
        edgeport $net m4 [expr {$x - 0.15}] [expr {$ytop - 0.5}] [expr {$x + 0.15}] $ytop
    }

    # right-edge ports on their tracks
    foreach net {q qb rst rstb en enb vth ib_d} {
        set y [lindex $::at(integrator,$net) 0]
        rect m3 $last($net) [expr {$y - 0.15}] $xright [expr {$y + 0.15}]
        edgeport $net m3 [expr {$xright - 0.5}] [expr {$y - 0.15}] $xright [expr {$y + 0.15}]
    }

    # vss and vdd buses along the bottom, the straps' ends as ports
    foreach net {vss vdd} y {-2.5 -4.5} {
        set xs {}
        foreach column {1 2 3 4} { lappend xs [strap_x $column $net] }
        rect m3 [expr {[lindex $xs 0] - 1.0}] [expr {$y - 0.5}] [expr {[lindex $xs end] + 1.0}] [expr {$y + 0.5}]
        foreach x $xs {
            foreach dx {-0.5 0.5} { cut via3 [expr {$x + $dx}] $y }
        }
        set x [lindex $xs end]
        edgeport $net m4 [expr {$x - 1.0}] $ybottom [expr {$x + 1.0}] [expr {$ybottom + 2.0}]
    }
}

# Draw the cell and write it where the Makefile asks; an error writes nothing
if {[info exists ::env(LAYOUT_GDS)]} {
    if {[catch {integrator} message]} {
        puts "integrator.tcl: $message"
    } else {
        load integrator
        gds write $::env(LAYOUT_GDS)
    }
    quit -noprompt
}
