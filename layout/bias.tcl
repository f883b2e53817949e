# bias layout

units microns
source [file join [file dirname [info script]] draw.tcl]

# MOS whose diffusion stripes each take their own net, for interdigitated
# devices that share a gate; stripes lists the nets left to right
proc interdigit {inst type w l gate stripes x y toward} {
    set nf [expr {[llength $stripes] - 1}]
    if {$toward eq "up"} { set bar {topc 0 botc 1} } else { set bar {topc 1 botc 0} }
    set d [device $inst sg13_lv_$type $x $y w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0 conn_gates 1 {*}$bar]
    set ports [dict get $d ports]
    lassign [dict get $ports D0] x0 yc
    set pitch [expr {[lindex [dict get $ports S1] 0] - $x0}]
    set reach [expr {$w < 1.0 ? 0.15 : $w / 2.0 - 0.25}]
    set sign [expr {$toward eq "up" ? 1 : -1}]
    for {set i 0} {$i <= $nf} {incr i} {
        set stagger [expr {($i % 2 && $w >= 2.0) ? 0.5 : 0.0}]
        pin [lindex $stripes $i] [expr {$x0 + $i * $pitch}] [expr {$yc + $sign * ($reach - $stagger)}]
    }

    # gate poly out past the right edge to its own contact
    if {[dict exists $ports G]} { lassign [dict get $ports G] xg yg } else { lassign [dict get $ports G0] xg yg }
    lassign [dict get $d bounds] bx1 by1 bx2 by2
    set xp [expr {$bx2 + 0.5}]
    rect poly $xg [expr {$yg - 0.15}] [expr {$xp + 0.15}] [expr {$yg + 0.15}]
    cut pc $xp $yg
    rect m1 [expr {$xg - 0.25}] [expr {$yg - 0.08}] [expr {$xg + 0.25}] [expr {$yg + 0.08}]
    if {$toward eq "down"} { rect m1 [expr {$xg - 0.25}] $yg [expr {$xg + 0.25}] [expr {$yg + 0.4}] } else { rect m1 [expr {$xg - 0.25}] [expr {$yg - 0.4}] [expr {$xg + 0.25}] $yg }
    pin $gate $xp $yg
    dict set d right [expr {$xp + 0.4}]
    return $d
}

# Single-finger MOS too narrow for the generator's gate contact bar, whose
# metal1 would sit 0.145 um from the stripes' (M1.b): the gate leaves in
# poly away from the band to a contact of its own
proc narrow {inst type w l gate drain source x y toward} {
    set d [device $inst sg13_lv_$type $x $y w $w l $l nf 1 viasrc 0 viadrn 0 viagate 0 conn_gates 0 topc 0 botc 0]
    set ports [dict get $d ports]
    lassign [dict get $ports D] xd yc
    lassign [dict get $ports S] xs
    set sign [expr {$toward eq "up" ? 1 : -1}]
    pin $drain $xd [expr {$yc + $sign * 0.15}]
    pin $source $xs [expr {$yc + $sign * 0.15}]
    set xg [expr {($xd + $xs) / 2.0}]
    set yg [expr {$yc - $sign * 0.9}]
    rect poly [expr {$xg - 0.15}] [expr {min($yc, $yg)}] [expr {$xg + 0.15}] [expr {max($yc, $yg)}]
    cut pc $xg $yg
    pin $gate $xg $yg
    dict set d right [expr {[lindex [dict get $d bounds] 2] + 0.4}]
    return $d
}

# Mixed row: entries of row's form, {interdigit inst type w l gate stripes}
# or {narrow inst type w l gate drain source}
proc mixed_row {x y toward devices} {
    set top $y
    foreach dev $devices {
        if {[lindex $dev 0] eq "interdigit"} {
            lassign $dev - inst type w l gate stripes
            set d [interdigit $inst $type $w $l $gate $stripes $x $y $toward]
        } elseif {[lindex $dev 0] eq "narrow"} {
            lassign $dev - inst type w l gate drain source
            set d [narrow $inst $type $w $l $gate $drain $source $x $y $toward]
        } else {
            lassign $dev inst type w l nf gate drain source
            set d [mos $inst $type $w $l $nf $x $y $gate $drain $source $toward]
        }
        set x [expr {[dict get $d right] + 1.0}]
        set top [expr {max($top, [lindex [dict get $d bounds] 3])}]
    }
    return [list $x $top]
}

# One row of rppd units with a dummy at each end. Each unit's ends alternate,
# so neighbours join on metal1 and the chain runs first to last. ends maps a
# unit number to the net that leaves at its far end (0 the chain's start).
proc resistor_row {inst w l units x y first ends} {
    set count [expr {$units + 2}]
    set d [device $inst rppd $x $y w $w l $l nx $count bar 0 guard 1 vias 0]
    set ports [dict get $d ports]
    lassign [dict get $d bounds] bx1 by1 bx2 by2
    foreach i [list 0 [expr {$count - 1}]] {
        foreach end {R1 R2} {
            lassign [dict get $ports ${end}_$i] xe ye
            pin vss $xe $ye
        }
    }
    lassign [dict get $ports B] xg yg
    pin vss [expr {$bx2 - 0.6}] $yg

    # unit k ends at the top when k is even, so the pair k, k+1 joins at the
    # bottom for odd k and at the top for even k
    lassign [dict get $ports R1_1] xs ys
    pin $first $xs $ys
    for {set k 1} {$k <= $units} {incr k} {
        set end [expr {$k % 2 ? "R2" : "R1"}]
        lassign [dict get $ports ${end}_$k] xa ya
        if {[dict exists $ends $k]} { pin [dict get $ends $k] $xa $ya }
        if {$k < $units} {
            lassign [dict get $ports ${end}_[expr {$k + 1}]] xb yb
            rect m1 $xa [expr {$ya - 0.15}] $xb [expr {$ya + 0.15}]
        }
    }
    return $d
}

# Bias cell: MOS rows about one band, resistor rows beside them, the
# capacitors above
proc bias {} {
    block bias
    set nets {vss vdd pg ng rs su su1 ib_a ib_b ib_d vcp lp hn mid vth en enb d12}

    # NMOS row: Mn1 and the sinks interdigitated, two 1 um fingers each
    set nmos {
        {interdigit Mns nmos 1 4 ng {vss vcp vss ib_a vss ib_d vss ng vss ib_b vss lp vss}}
        {Mn2 nmos 2 4 4 ng pg rs}
        {Msd nmos 2 1 1 ng su vss}
        {Msu nmos 0.3 0.13 1 su pg vss}
        {Mdn nmos 2 0.5 1 hn hn mid}
        {Mon1 nmos 2 0.5 12 hn vdd vth}
        {Mng nmos 1 0.5 1 enb ng vss}
        {Mss nmos 1 0.5 1 enb su vss}
    }
    lassign [mixed_row 0 0 up $nmos] xn ytop
    ties p 0 [expr {$xn + 0.5}] -1.5 vss
    set above [band [expr {$ytop + 1.0}] $nets]

    # PMOS row: Mp1 and Mp2 in the order ABBA, four 1 um fingers each; the
    # start-up pull-up Msp1 and Msp2 in series
    set pmos {
        {interdigit Mpp pmos 1 4 pg {vdd pg vdd ng vdd ng vdd pg vdd}}
        {Mlu pmos 4 4 1 pg hn vdd}
        {narrow Msp1 pmos 0.15 10 enb su1 vdd}
        {narrow Msp2 pmos 0.15 10 vss su su1}
        {Mcp pmos 0.7 4 1 vcp vcp vdd}
        {Mdp pmos 4 0.5 1 lp lp mid}
        {Mop1 pmos 4 0.5 12 lp vss vth}
        {Mpu pmos 1 0.5 1 en pg vdd}
        {Mdv pmos 4 0.5 1 enb d12 vdd}
        {Mpua pmos 0.5 0.5 1 en ib_a vdd}
        {Mpub pmos 0.5 0.5 1 en ib_b vdd}
        {Mpud pmos 0.5 0.5 1 en ib_d vdd}
    }
    set yp [expr {$above + 1.0}]
    lassign [mixed_row 0 $yp down $pmos] xp ytopp
    set ywell [expr {$ytopp + 1.5}]
    ties n 0 [expr {$xp + 0.5}] $ywell vdd $yp

    # Rs as ten units, then the vdd/2 divider as twelve from vss up to its
    # switch Mdv
    set xr [expr {max($xn, $xp) + 3.0}]
    set d [resistor_row Rs 1 28.8 10 [expr {$xr + 0.46}] -1.5 rs {10 vss}]
    set xd [expr {[lindex [dict get $d bounds] 2] + 3.0}]
    set d [resistor_row Rd 0.5 57.6 12 [expr {$xd + 0.46}] -1.5 vss {6 mid 12 d12}]
    set xright [lindex [dict get $d bounds] 2]
    set ydiv [lindex [dict get $d bounds] 3]

    # Capacitors: Cng and Cpg in the left column, Cvd1 to Cvd4 and Cvu1 to
    # Cvu4 in rows beside them; plates leave at the left to metal4 risers
    set riser [dict create pg -11.0 vdd -9.5 vth -8.0 ng -6.5 vss -5.0]
    set ya [expr {max($ydiv, $ywell + 0.6) + 4.0}]
    set yb [expr {$ya + 34.2}]
    set pitch 31.8
    set xa 24.2
    device Cng cap_cmim 0 $ya w 20 l 20
    device Cpg cap_cmim 0 $yb w 20 l 20
    set d [device Cvd cap_cmim [expr {$xa + 3 * $pitch}] $ya w 30 l 30 nx 4]
    if {abs([lindex [dict get $d bounds] 0] - $xa) > 0.01} { error "Cvd array at [dict get $d bounds]" }
    set d [device Cvu cap_cmim [expr {$xa + 3 * $pitch}] $yb w 30 l 30 nx 4]
    set ytop_caps [lindex [dict get $d bounds] 3]
    set xcaps [lindex [dict get $d bounds] 2]

    # The generator leaves an array's plates apart, so each plate tab runs
    # across its whole row; Cng shares its bottom (vss) with Cvd, and Cpg its
    # top (vdd) with Cvu
    set xend [expr {$xcaps - 1.0}]
    plate_tab vss bottom [expr {[dict get $riser vss] - 1.0}] $xend [expr {$ya + 3.5}]
    plate_tab ng top [expr {[dict get $riser ng] - 1.0}] 14.0 [expr {$ya + 12.0}]
    plate_tab vth top [expr {[dict get $riser vth] - 1.0}] $xend [expr {$ya + 26.0}]
    plate_tab pg bottom [expr {[dict get $riser pg] - 1.0}] 0.5 [expr {$yb + 3.5}]
    plate_tab vdd top [expr {[dict get $riser vdd] - 1.0}] $xend [expr {$yb + 12.0}]
    plate_tab vth bottom [expr {[dict get $riser vth] - 1.0}] $xend [expr {$yb + 25.0}]

    # ib_a, ib_b and vcp on metal4 risers up to the top edge
    set xport [expr {max($xright, $xcaps) + 2.0}]
    foreach net {ib_a ib_b vcp} {
        pin $net $xport [expr {$ytop_caps - 0.15}] 4
        set xport [expr {$xport + 1.5}]
    }

    # vss and vdd as 2 um metal4 pieces from the bottom edge to their tracks
    select top cell
    set ybottom [expr {min([lindex [box values] 1], -2.5)}]
    set xpad [dict create vss 10.0 vdd 20.0]
    dict for {net x} $xpad {
        pin $net $x [expr {$ybottom + 0.15}] 4
    }

    drops
    tracks {} 0 0
    dict for {net x} $xpad {
        set yt [lindex $::at(bias,$net) 0]
        rect m4 [expr {$x - 1.0}] $ybottom [expr {$x + 1.0}] [expr {$yt + 0.15}]
        foreach dx {-0.6 0.6} { cut via3 [expr {$x + $dx}] $yt }
        edgeport $net m4 [expr {$x - 1.0}] $ybottom [expr {$x + 1.0}] [expr {$ybottom + 2.0}]
    }

    # vth, ib_d, en and enb out to the left edge on metal3
    set xleft [expr {[dict get $riser pg] - 2.0}]
    foreach net {vth ib_d en enb} {
        set y [lindex $::at(bias,$net) 0]
        rect m3 $xleft [expr {$y - 0.15}] [expr {$net in {en enb} ? max($xn, $xp) : 30.0}] [expr {$y + 0.15}]
        edgeport $net m3 $xleft [expr {$y - 0.15}] [expr {$xleft + 0.5}] [expr {$y + 0.15}]
    }

    # top-edge port labels
    set xport [expr {max($xright, $xcaps) + 2.0}]
    foreach net {ib_a ib_b vcp} {
        edgeport $net m4 [expr {$xport - 0.15}] [expr {$ytop_caps - 0.5}] [expr {$xport + 0.15}] $ytop_caps
        set xport [expr {$xport + 1.5}]
    }
}

# Draw the cell and write it where the Makefile asks; an error writes nothing
if {[info exists ::env(LAYOUT_GDS)]} {
    if {[catch {bias} message]} {
        puts "bias.tcl: $message"
    } else {
        load bias
        gds write $::env(LAYOUT_GDS)
    }
    quit -noprompt
}
