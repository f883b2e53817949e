# Comparator layout

units microns
source [file join [file dirname [info script]] draw.tcl]

# Draw the band's tracks as tracks does, each net in reach taken on to the
# x values given (the left edge or a riser), with a label on every inner net
proc lines {reach ports} {
    foreach net [array names ::track] {
        set xs $::span($net)
        if {[dict exists $reach $net]} { lappend xs {*}[dict get $reach $net] }
        if {[llength $xs] == 0} { continue }
        set xs [lsort -real $xs]
        if {[lindex $xs end] - [lindex $xs 0] < 0.4} { lappend xs [expr {[lindex $xs 0] + 0.4}] }
        set yt $::track($net)
        lappend ::at($::top,$net) $yt
        set x1 [expr {[lindex $xs 0] - 0.15}]
        rect m3 $x1 [expr {$yt - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$yt + 0.15}]
        if {[lsearch $ports $net] < 0} {
            box [expr {$x1 + 0.15}]um ${yt}um [expr {$x1 + 0.15}]um ${yt}um
            label $net c m3
        }
    }
    array unset ::track
    array unset ::span
}

# Draw a metal4 riser at x through the given metal3 tracks, from y1 if given
proc riser {x width ys {y1 {}}} {
    set ys [lsort -real $ys]
    set h [expr {$width / 2.0}]
    set bottom [expr {$y1 eq {} ? [lindex $ys 0] - 0.15 : $y1}]
    rect m4 [expr {$x - $h}] $bottom [expr {$x + $h}] [expr {[lindex $ys end] + 0.15}]
    foreach y $ys {
        if {$width >= 1.5} {
            cut via3 [expr {$x - 0.5}] $y
            cut via3 [expr {$x + 0.5}] $y
        } else {
            cut via3 $x $y
        }
    }
}

# Move the pin of the tie strip just drawn to x
proc tie_pin {net x y} {
    set ::pins [lrange $::pins 0 end-1]
    pin $net $x $y
}

# Exchange two nets between the tracks ya and yb across x: the net on ya at
# the left goes to yb at the right on the given layer (metal4 or metal2), the
# other takes the same path mirrored on the other layer
proc twist {x ya yb {layer m4}} {
    set g 0.45
    set ym [expr {($ya + $yb) / 2.0}]
    set order [list m4 via3 $ya $yb m2 via2 $yb $ya]
    if {$layer eq "m2"} { set order [list m2 via2 $ya $yb m4 via3 $yb $ya] }
    foreach {layer via y1 y2} $order {
        cut $via [expr {$x - $g}] $y1
        rect $layer [expr {$x - $g - 0.15}] [expr {min($y1, $ym) - 0.15}] [expr {$x - $g + 0.15}] [expr {max($y1, $ym) + 0.15}]
        rect $layer [expr {$x - $g - 0.15}] [expr {$ym - 0.15}] [expr {$x + $g + 0.15}] [expr {$ym + 0.15}]
        rect $layer [expr {$x + $g - 0.15}] [expr {min($y2, $ym) - 0.15}] [expr {$x + $g + 0.15}] [expr {max($y2, $ym) + 0.15}]
        cut $via [expr {$x + $g}] $y2
    }
}

# One half of the StrongARM and of the SR latch's input side, drawn left of
# the axis at its right edge; the comparator places it twice, the second
# copy flipped. Net names are the left copy's roles: in_a, d_a, out and lq
# are inp, dp, outn and latch_q there, and inn, dn, outp and latch_qb in the
# flipped copy; in_b, d_b, cross and lx the other way round. low and mid are
# hold_mid and reset_mid at the right, vss and set_mid at the left, and hen
# is en at the right and vss at the left, which makes the left M28 a dummy.
proc arm {} {
    block arm
    set nmos {
        {MDn nmos 1 0.3 1 vss vss vss}
        {M28 nmos 0.3 0.13 1 hen low vss}
        {M14 nmos 0.3 0.13 1 out mid low}
        {M13 nmos 0.3 0.13 1 lx lq mid}
        {Mt nmos 0.5 0.13 1 clk_g tail vss}
        {M3 nmos 1 0.3 1 cross out d_a}
        {M1 nmos 2 1 1 in_a d_a tail}
        {M2 nmos 2 1 1 in_b d_b tail}
    }
    set pmos {
        {MDp pmos 0.5 0.13 1 vdd vdd vdd}
        {M11 pmos 0.2 0.13 1 out lq vdd}
        {M12 pmos 0.2 0.13 1 lx lq vdd}
        {M9 pmos 0.5 0.13 1 clk_g d_a vdd}
        {M7 pmos 0.5 0.13 1 clk_g out vdd}
        {M5 pmos 1 0.3 1 cross out vdd}
    }
    set nets {hen vss low mid tail in_a in_b d_a d_b out cross vdd lq lx clk_g}

    # Rows and band
    lassign [row 1.5 1.5 up $nmos] end_nmos top_nmos
    set above [band [expr {$top_nmos + 1.0}] $nets]
    set y_pmos [expr {$above + 1.0}]
    lassign [row 1.5 $y_pmos down $pmos] end_pmos top_pmos
    set axis [expr {max($end_nmos, $end_pmos) + 0.2}]

    # Tie strips up to the axis, their pins at the outer end
    ties p 0.3 $axis 0.0 vss
    tie_pin vss 0.3 0.0
    set y_tie [expr {$top_pmos + 1.2}]
    ties n 0.3 $axis $y_tie vdd $y_pmos
    tie_pin vdd 0.3 $y_tie
    drops

    # Tracks to the axis, or to the twists beside it, and the outer edge for
    # the nets that leave the half there
    set reach [dict create low 0.9 hen 0.15 tail $axis clk_g $axis]
    foreach net {vss vdd} { dict set reach $net [list 0.15 $axis] }
    foreach net {in_a in_b lq} { dict set reach $net [list 0.15 [expr {$axis - 0.45}]] }
    foreach net {d_a d_b out cross lx} { dict set reach $net [expr {$axis - 0.45}] }
    lines $reach {}
    set ::arm_axis $axis
    set ::arm_tie $y_tie
}

# Comparator: the two StrongARM halves mirrored about the axis in the lower
# tier, the clock gate and the drivers in the upper tier. The PMOS rows of
# both tiers share one well and the halves' tie strip.
proc comparator {} {
    arm
    set axis $::arm_axis
    set right [expr {2.0 * $axis}]
    block comparator
    place arm xa 0 0 A
    place arm xb $right 0 B
    foreach net {hen vss low mid tail in_a in_b d_a d_b out cross lq lx clk_g vdd} {
        set y($net) [lindex $::at(arm,$net) 0]
    }
    foreach {a b layer} $::twists { twist $axis $y($a) $y($b) $layer }

    set upper_pmos {
        {M27 pmos 0.2 0.13 1 en latch_qb vdd}
        {M19 pmos 0.3 0.13 1 latch_q q_n vdd}
        {M21 pmos 2 0.13 1 q_n q vdd}
        {M23 pmos 0.3 0.13 1 latch_qb qb_n vdd}
        {M25 pmos 2 0.13 1 qb_n qb vdd}
        {Mg5 pmos 2 0.13 1 clk_gn clk_g vdd}
        {Mg1 pmos 1 0.13 1 clk clk_gn vdd}
        {Mg2 pmos 1 0.13 1 en clk_gn vdd}
    }
    set upper_nmos {
        {M20 nmos 0.5 0.13 1 latch_q q_n vss}
        {M22 nmos 0.3 0.5 1 q_n q vss}
        {M24 nmos 0.5 0.13 1 latch_qb qb_n vss}
        {M26 nmos 0.3 0.5 1 qb_n qb vss}
        {Mg6 nmos 1 0.13 1 clk_gn clk_g vss}
        {Mg3 nmos 1 0.13 1 clk clk_gn gate_mid}
        {Mg4 nmos 1 0.13 1 en gate_mid vss}
    }
    set upper {clk_g latch_q latch_qb q_n qb_n clk_gn gate_mid en clk q qb vdd vss}

    # Upper tier: PMOS row in the halves' well, band, NMOS row, tie strip
    set y_latch [expr {$::arm_tie + 1.2}]
    lassign [row 1.5 $y_latch up $upper_pmos] end_pmos top_pmos
    rect nwell -0.1 $::arm_tie [expr {$right + 0.1}] [expr {$top_pmos + 0.3}]
    set above [band [expr {$top_pmos + 1.0}] $upper]
    lassign [row 1.5 [expr {$above + 1.0}] down $upper_nmos] end_nmos top_nmos
    ties p 0.3 [expr {$right - 0.3}] [expr {$top_nmos + 1.2}] vss

    # Outer columns: latch_q at the left, latch_qb, the supplies, en and clk
    # at the right
    set xl -2.0
    set xq -0.6
    set xr [expr {$right + 0.6}]
    set riser [dict create latch_qb $xr vss [expr {$xr + 1.65}] vdd [expr {$xr + 4.25}] \
        en [expr {$xr + 5.95}] clk [expr {$xr + 6.85}]]
    drops
    set reach [dict create q [expr {$xl + 0.15}] qb [expr {$xl + 0.15}] latch_q $xq clk_g $axis]
    foreach net {latch_qb en clk} { dict set reach $net [dict get $riser $net] }
    foreach net {vss vdd} { dict set reach $net [expr {[dict get $riser $net] + 0.5}] }
    lines $reach {vss vdd q qb en clk}

    # Lower tier's outer tracks out to the columns
    foreach {net x} [list lq $xq in_a $xl in_b $xl] {
        rect m3 $x [expr {$y($net) - 0.15}] 0.15 [expr {$y($net) + 0.15}]
    }
    foreach {net x} [list lq $xr hen [dict get $riser en] vss [expr {$xr + 2.15}] vdd [expr {$xr + 4.75}]] {
        rect m3 [expr {$right - 0.15}] [expr {$y($net) - 0.15}] [expr {$x + 0.15}] [expr {$y($net) + 0.15}]
    }

    # Join the tiers and bring the supplies, clk and en to the bottom edge
    set bottom -0.6
    riser $axis 0.3 [list $y(clk_g) [lindex $::at(comparator,clk_g) 0]]
    riser $xq 0.3 [list $y(lq) [lindex $::at(comparator,latch_q) 0]]
    riser 0.9 0.3 [list $y(hen) $y(vss) $y(low)]
    riser $xr 0.3 [list $y(lq) [lindex $::at(comparator,latch_qb) 0]]
    foreach net {vss vdd} {
        riser [dict get $riser $net] 2.0 [list $y($net) [lindex $::at(comparator,$net) 0]] $bottom
        portlabel $net m4 [dict get $riser $net] [expr {$bottom + 0.3}]
    }
    riser [dict get $riser en] 0.3 [concat $y(hen) $::at(comparator,en)] $bottom
    riser [dict get $riser clk] 0.3 $::at(comparator,clk) $bottom
    foreach net {en clk} {
        portlabel $net m4 [dict get $riser $net] [expr {$bottom + 0.15}]
    }

    # Label the inputs and outputs at the left edge
    portlabel inp m3 [expr {$xl + 0.15}] $y(in_a)
    portlabel inn m3 [expr {$xl + 0.15}] $y(in_b)
    foreach net {q qb} {
        portlabel $net m3 [expr {$xl + 0.15}] [lindex $::at(comparator,$net) 0]
    }
}

# Layer of each twist's net that starts on the lower track. The two paths of
# a twist differ only in layer, which on out and cross moves the offset by
# about 1 mV. With these layers the comparator bench decides every edge at
# 1 mV at all three corners; the other way round q stays high at ff_hot.
set twists {in_a in_b m4 d_a d_b m4 out cross m2 lq lx m4}

# Draw the comparator and write it where the Makefile asks; an error writes nothing
if {[info exists ::env(LAYOUT_GDS)]} {
    if {[catch {comparator} message]} {
        puts "comparator.tcl: $message"
    } else {
        load comparator
        gds write $::env(LAYOUT_GDS)
    }
    quit -noprompt
}
