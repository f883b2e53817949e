# vi_core layout: both converters and the reversal mirror, drawn with the
# kit's device generators. make layout runs it and writes build/layout/vi_core.gds.

units microns
source [file join [file dirname [info script]] draw.tcl]

# Resistor array: both converters' 7.5 kOhm units in one row, common-centroid
# about the middle, with a dummy at each end and one guard ring around all 18.
# Units alternate their ends so that each chain runs src, r1 ... r7, vss.
proc resistor_array {} {
    block res_array
    set order {dummy a b b a b a a b b a a b a b b a dummy}
    set d [device R rppd 0 0 w 3 l 86.4 nx 18 bar 0 guard 1 vias 0]
    set ports [dict get $d ports]
    lassign [dict get $d bounds] bx1 by1 bx2 by2
    array set count {a 0 b 0}
    set ups {}
    set downs {}
    for {set i 0} {$i < 18} {incr i} {
        set side [lindex $order $i]
        if {$side eq "dummy"} {
            lappend ups vss
            lappend downs vss
            continue
        }
        set k [incr count($side)]
        set before [expr {$k == 1 ? "src_$side" : "r[expr {$k - 1}]_$side"}]
        set after [expr {$k == 8 ? "vss" : "r${k}_$side"}]
        if {$k % 2} { lappend ups $before; lappend downs $after } else { lappend ups $after; lappend downs $before }
    }

    # Top ends to the band above
    for {set i 0} {$i < 18} {incr i} {
        lassign [dict get $ports R1_$i] x y
        pin [lindex $ups $i] $x $y
    }
    band [expr {$by2 + 1.0}] [lsort -unique $ups]
    drops
    tracks {src_a src_b vss} [expr {$bx1 - 2}] [expr {$bx2 + 2}]

    # Bottom ends and the guard ring to the band below
    for {set i 0} {$i < 18} {incr i} {
        lassign [dict get $ports R2_$i] x y
        pin [lindex $downs $i] $x $y
    }
    lassign [dict get $ports B] xg yg
    pin vss [expr {$bx2 - 0.6}] $yg
    set below [lsort -unique [concat $downs vss]]
    band [expr {$by1 - 1.6 - 0.9 * [llength $below]}] $below
    drops
    tracks {vss} [expr {$bx1 - 2}] [expr {$bx2 + 2}]
}

# PMOS mirror of one converter: the diode stack (pd) and the output stack (po),
# four 100/7 devices each, in two bands. The two stacks take crossed places in
# every pair of rows, so each stack's centroid is the block's centre. Sizes are
# the schematic's (xschem/vi_conv.sch), 100/7 as ten 10 um fingers.
proc pmos_mirror {name} {
    block $name
    set plan {
        {below {o3 d3} above {d4 o4}}
        {below {d1 o1} above {o2 d2}}
    }
    set y 0.0
    set nets {vdd pd pd1 pd2 pd3 po1 po2 po3 po}
    foreach pair $plan {
        set rows [dict create]
        set y0 [expr {$y + 2.0}]
        ties n 0 153 [expr {$y + 0.8}] vdd [expr {$y0 + 10.74}]
        set ytop 0
        set x 0.0
        foreach device [dict get $pair below] {
            lassign [mirror_nets $device] drain source
            set d [mos M$device pmos 10 7 10 $x $y0 pd $drain $source up]
            set x [expr {[dict get $d right] + 1.0}]
            set ytop [lindex [dict get $d bounds] 3]
        }
        set yb [expr {$ytop + 1.0}]
        set above [band $yb $nets]
        set x 0.0
        foreach device [dict get $pair above] {
            lassign [mirror_nets $device] drain source
            set d [mos M$device pmos 10 7 10 $x [expr {$above + 1.0}] pd $drain $source down]
            set x [expr {[dict get $d right] + 1.0}]
            set ytop [lindex [dict get $d bounds] 3]
        }
        ties n 0 153 [expr {$ytop + 1.2}] vdd [expr {$above + 1.0}]
        drops
        tracks {vdd pd po pd2 po2} -2 155
        set y [expr {$ytop + 1.4}]
    }
    joins {vdd pd po pd2 po2} 155
}

# Drain and source of a mirror level, d4 being the diode stack's device at vdd
proc mirror_nets {device} {
    set stack [string index $device 0]
    set level [string index $device 1]
    set below [expr {$level == 4 ? "vdd" : "p${stack}$level"}]
    set above [expr {$level == 1 ? "p$stack" : "p${stack}[expr {$level - 1}]"}]
    return [list $above $below]
}

# One converter's amplifier: the OTA with its input pair in common-centroid
# order (M1a M2a M2b M1b), the output stage and its current limit, the clamp,
# the source followers, the leak device, the cascode, the compensation and
# the power-down hold of gate.
# NMOS below the track band, PMOS above, Rz and the four Cc units at the right.
# Sizes are the schematic's (xschem/vi_conv.sch, whose comments give the
# reasons), with w per finger here.
proc amplifier {name} {
    block $name
    set nmos {
        {M3 nmos 12 12 1 x2 x2 vss}
        {M4 nmos 12 12 1 x2 x1 vss}
        {M6 nmos 12 12 4 x1 gate s6}
        {Mlim nmos 12 1 4 nl s6 vss}
        {Mnl nmos 1 1 1 nl nl vss}
        {Mrb nmos 16 0.5 1 cg cg ra}
        {Mra nmos 10 0.13 32 ra ra vss}
        {Mc nmos 4 0.5 1 cg vdd gate}
        {Mf1 nmos 1 0.13 1 gate f1 src}
        {Mf2 nmos 1 0.13 1 gate f2 f1}
        {Mf3 nmos 2 0.13 1 gate pd f2}
        {Mhold nmos 1 0.13 1 enb gate vss}
    }
    set pmos {
        {Mb pmos 2 4 1 ibias ibias vdd}
        {Mt pmos 4 4 1 ibias tail vdd}
        {M1a pmos 5 2 1 inp x1 tail}
        {M2a pmos 5 2 1 src x2 tail}
        {M2b pmos 5 2 1 src x2 tail}
        {M1b pmos 5 2 1 inp x1 tail}
        {M7 pmos 8 4 1 ibias gate vdd}
        {Mpl pmos 2 4 1 ibias nl vdd}
        {Mpr pmos 1 4 1 ibias cg vdd}
        {Mpc pmos 10 1 5 vcp out po}
    }
    set nets {vss vdd ibias tail inp src x1 x2 gate s6 nl zc cg ra f1 f2 pd out po vcp enb}

    # NMOS row over its substrate ties
    lassign [row 0 0 up $nmos] xn ytop
    ties p 0 [expr {$xn + 0.5}] -1.5 vss
    set above [band [expr {$ytop + 1.0}] $nets]

    # PMOS row, its well ties above, and the leak device in a well of its own at out
    set yp [expr {$above + 1.0}]
    lassign [row 0 $yp down $pmos] xp ytopp
    ties n 0 [expr {$xp + 0.5}] [expr {$ytopp + 1.5}] vdd $yp
    set xl [expr {$xp + 4.0}]
    lassign [row $xl $yp down {{Mlk pmos 10 0.13 10 out vss vss}}] xk ytopk
    ties n $xl [expr {$xk + 0.5}] [expr {$ytopk + 1.5}] out $yp

    # Rz upright across the band: zc at the top, gate at the bottom
    set xr [expr {max($xn, $xk) + 3.0}]
    set d [device Rz rppd $xr -1.5 w 0.5 l 60 bar 0 guard 1 vias 0]
    set ports [dict get $d ports]
    lassign [dict get $ports R1] x y
    pin zc $x $y
    lassign [dict get $ports R2] x y
    pin gate $x $y
    lassign [dict get $ports B] x y
    pin vss [expr {$x + 0.8}] $y
    lassign [dict get $d bounds] rx1 ry1 rx2 ry2

    # Cc as four 20 x 20 units in a square: bottom plates (zc) on Metal5 joined,
    # top plates (x1) on TopMetal1 joined, each taken down beside the square
    set xc [expr {$rx2 + 8.0}]
    set yc [expr {$above - 21.2}]
    set k 0
    foreach {i j} {0 0 1 0 0 1 1 1} {
        incr k
        set d [device Cc$k cap_cmim [expr {$xc + $i * 22.0}] [expr {$yc + $j * 22.0}] w 20 l 20]
    }
    rect m5 [expr {$xc - 3.0}] [expr {$yc + 9.0}] $xc [expr {$yc + 12.2}]
    rect m5 [expr {$xc - 3.0}] [expr {$yc + 31.0}] $xc [expr {$yc + 34.2}]
    rect m5 [expr {$xc + 21.0}] $yc [expr {$xc + 23.0}] [expr {$yc + 43.2}]
    rect m6 [expr {$xc + 8.0}] [expr {$yc + 8.0}] [expr {$xc + 36.0}] [expr {$yc + 36.0}]
    rect m6 [expr {$xc - 7.0}] [expr {$yc + 18.0}] [expr {$xc + 10.0}] [expr {$yc + 24.0}]
    rect via5 [expr {$xc - 6.6}] [expr {$yc + 20.2}] [expr {$xc - 5.0}] [expr {$yc + 21.8}]
    rect via4 [expr {$xc - 6.0}] [expr {$yc + 20.85}] [expr {$xc - 5.6}] [expr {$yc + 21.25}]
    pin x1 [expr {$xc - 5.8}] [expr {$yc + 21.0}] 4
    rect via4 [expr {$xc - 2.2}] [expr {$yc + 10.4}] [expr {$xc - 1.8}] [expr {$yc + 10.8}]
    pin zc [expr {$xc - 2.0}] [expr {$yc + 10.6}] 4

    drops
    tracks {vss vdd ibias inp src out pd po vcp enb} -3 [expr {$xc + 47.0}]
}

# Reversal mirror: the input stack (Mi1 ... Mi7 under Mic) and the output stack
# (Mo1 ... Mo7 under Moc), 44/8.4 in two 22 um fingers. Each level's two
# devices sit side by side, in alternating order from row to row, with a
# dummy at both ends of every row. Substrate ties run along both sides of every
# row, so no N+ is far from a tie. Sizes are the schematic's
# (xschem/rev_mirror.sch, whose comments give the reasons); each dummy is a
# 44/8.4 stack device with every terminal at vss, so that the end devices of a
# row see the same neighbours as the rest.
proc reversal_mirror {name} {
    block $name
    set plan {
        {below {X i1 o1 o2 i2 X} above {X o3 i3 i4 o4 X}}
        {below {X i5 o5 o6 i6 X} above {X o7 i7 ic oc X}}
    }
    set nets {vss in a5 sa1 sa2 sa3 sa4 sa5 sa6 b5 sb1 sb2 sb3 sb4 sb5 sb6 out}
    set y 0.0
    set k 0
    foreach pair $plan {
        set y0 [expr {$y + 2.0}]
        ties p 0 130 [expr {$y + 0.8}] vss
        set ytop [reversal_row [dict get $pair below] k $y0 up]
        ties p 0 130 [expr {$ytop + 0.9}] vss
        set above [band [expr {$ytop + 1.6}] $nets]
        ties p 0 130 [expr {$above + 0.6}] vss
        set ytop [reversal_row [dict get $pair above] k [expr {$above + 1.8}] down]
        ties p 0 130 [expr {$ytop + 1.2}] vss
        drops
        tracks {vss in out a5 sa4 sb4} -2 132
        set y [expr {$ytop + 1.4}]
    }
    joins {vss in out a5 sa4 sb4} 132
}

# One row of the reversal mirror from x = 0 with its bottom at y; counter names
# the caller's device count, for the dummies' names. Returns the row's top.
proc reversal_row {devices counter y toward} {
    upvar $counter k
    set x 0.0
    set top $y
    foreach device $devices {
        set d [reversal_device $device [incr k] $x $y $toward]
        set x [expr {[dict get $d right] + 1.0}]
        set top [expr {max($top, [lindex [dict get $d bounds] 3])}]
    }
    return $top
}

# One device of the reversal mirror: X a dummy (every terminal at vss), iN or
# oN level N of the input or output stack, ic or oc a cascode
proc reversal_device {device k x y toward} {
    if {$device eq "X"} {
        return [mos MX$k nmos 22 8.4 2 $x $y vss vss vss $toward]
    }
    set side [string index $device 0]
    set level [string range $device 1 end]
    if {$level eq "c"} {
        if {$side eq "i"} {
            return [mos Mic nmos 10 2 2 $x $y in in a5 $toward]
        }
        return [mos Moc nmos 10 2 2 $x $y in out b5 $toward]
    }
    set s [expr {$side eq "i" ? "a" : "b"}]
    set drain [expr {$level == 7 ? "${s}5" : "s$s$level"}]
    set source [expr {$level == 1 ? "vss" : "s$s[expr {$level - 1}]"}]
    return [mos M$side$level nmos 22 8.4 2 $x $y a5 $drain $source $toward]
}

# x on side A as drawn, on side B mirrored about the resistor array's axis
proc gx {side x} {
    if {$side eq "B"} { return [expr {2.0 * $::axis - $x}] }
    return $x
}

# Metal rectangle between x1 and x2 on one side
proc hrect {layer side x1 x2 y1 y2} {
    set a [gx $side $x1]
    set b [gx $side $x2]
    rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

# The channel between one converter's amplifier and mirror and the resistor
# array: a metal4 riser for each net that joins blocks, fed by metal3 stubs
# from the blocks' track ends, and the converter's ports
proc channel {side ox_amp ox_mir oy_mir ox_res} {
    set s [string tolower $side]
    set r [expr {$::xa + 1.5}]
    set risers {}
    foreach net {pd po vdd vcp src vss} { dict set risers $net $r; set r [expr {$r + 1.0}] }
    set amp_end [expr {$ox_amp + [lindex [bbox amp] 2] - 0.3}]
    set ys {}
    foreach net {pd po vdd vcp src vss} {
        set y [lindex $::at(amp,$net) 0]
        hrect m3 $side $amp_end [expr {[dict get $risers $net] + 0.15}] [expr {$y - 0.15}] [expr {$y + 0.15}]
        dict lappend ys $net $y
    }
    foreach net {pd po vdd} {
        set y [expr {$oy_mir + [lindex [lsort -real $::at(mirror,$net)] 0]}]
        hrect m3 $side [expr {$ox_mir + 154.7}] [expr {[dict get $risers $net] + 0.15}] [expr {$y - 0.15}] [expr {$y + 0.15}]
        dict lappend ys $net $y
    }
    set res_end [expr {$ox_res + [lindex [bbox res_array] 0] + 0.3}]
    foreach {net own} [list src src_$s vss vss] {
        foreach y $::at(res_array,$own) {
            hrect m3 $side [expr {[dict get $risers $net] - 0.15}] $res_end [expr {$y - 0.15}] [expr {$y + 0.15}]
            dict lappend ys $net $y
        }
    }
    # vdd and vcp cross to the other side in metal5 above the array
    dict lappend ys vdd $::ycross(vdd)
    dict lappend ys vcp $::ycross(vcp)
    foreach net {pd po vdd vcp src vss} {
        set x [gx $side [dict get $risers $net]]
        set yl [lsort -real [dict get $ys $net]]
        rect m4 [expr {$x - 0.15}] [expr {[lindex $yl 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $yl end] + 0.15}]
        foreach y $yl {
            if {$y == $::ycross(vdd) || $y == $::ycross(vcp)} {
                rect via4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            } else {
                cut via3 $x $y
            }
        }
    }
    # ports on stubs out of the amplifier's tracks
    if {$side eq "A"} { set names {inp vin out iin ibias ibias_a} } else { set names {inp vref out iref ibias ibias_b} }
    foreach {net name} $names {
        set y [lindex $::at(amp,$net) 0]
        hrect m3 $side $amp_end [expr {$::xa + 0.8}] [expr {$y - 0.15}] [expr {$y + 0.15}]
        portlabel $name m3 [gx $side [expr {$::xa + 0.5}]] $y
    }

    # enb on a riser of its own, down to its crossing under the array
    set y [lindex $::at(amp,enb) 0]
    set x [expr {$::xa + 7.5}]
    hrect m3 $side $amp_end [expr {$x + 0.15}] [expr {$y - 0.15}] [expr {$y + 0.15}]
    set x [gx $side $x]
    rect m4 [expr {$x - 0.15}] [expr {$::ycross(enb) - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut via3 $x $y
    cut via3 $x $::ycross(enb)

    if {$side eq "A"} {
        portlabel vdd m4 [gx $side [dict get $risers vdd]] [lindex [dict get $ys vdd] 0]
        portlabel vss m4 [gx $side [dict get $risers vss]] [lindex [dict get $ys vss] 0]
        portlabel vcp m4 [gx $side [dict get $risers vcp]] [lindex [dict get $ys vcp] 0]
    }
}

# vi_core: the resistor array on the axis, the amplifiers beside it and the
# mirrors above them, converter B the mirror image of converter A, and the
# reversal mirror below. Writes build/layout/vi_core.gds.
proc core {} {
    resistor_array
    pmos_mirror mirror
    amplifier amp
    reversal_mirror rev
    set res [bbox res_array]
    set amp [bbox amp]
    set mir [bbox mirror]
    set rev [bbox rev]

    block vi_core
    set ::axis [expr {([lindex $res 0] + [lindex $res 2]) / 2.0}]
    set ::xa [expr {[lindex $res 0] - 9.0}]
    set ox_amp [expr {$::xa - [lindex $amp 2]}]
    set ox_mir [expr {$::xa - [lindex $mir 2]}]
    set oy_mir [expr {[lindex $res 3] + 3.0 - [lindex $mir 1]}]
    set ::ycross(vdd) [expr {[lindex $res 3] + 1.0}]
    set ::ycross(vcp) [expr {[lindex $res 3] + 2.2}]
    set ::ycross(enb) [expr {min([lindex $res 1], [lindex $amp 1]) - 1.5}]
    place res_array xres 0 0 A
    foreach side {A B} {
        set s [string tolower $side]
        place amp xamp_$s [gx $side $ox_amp] 0 $side
        place mirror xmir_$s [gx $side $ox_mir] $oy_mir $side
        channel $side $ox_amp $ox_mir $oy_mir 0
    }
    foreach net {vdd vcp} {
        set y $::ycross($net)
        set x1 [expr {$::xa + 1.5 + ($net eq "vdd" ? 2.0 : 3.0)}]
        rect m5 [expr {$x1 - 0.25}] [expr {$y - 0.25}] [expr {[gx B $x1] + 0.25}] [expr {$y + 0.25}]
    }

    # reversal mirror centred below, its vss taken up to amplifier A's vss track
    set ox_rev [expr {$::axis - ([lindex $rev 0] + [lindex $rev 2]) / 2.0}]
    set oy_rev [expr {min([lindex $res 1], [lindex $amp 1]) - 3.0 - [lindex $rev 3]}]
    place rev xrev $ox_rev $oy_rev A
    set x [expr {$ox_rev - 1.5}]
    set y1 [expr {$oy_rev + [lindex [lsort -real $::at(rev,vss)] end]}]
    set y2 [lindex $::at(amp,vss) 0]
    rect m4 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    cut via3 $x $y1
    cut via3 $x $y2
    foreach {net name end} {in irev_in 0 out irev 0} {
        set y [expr {$oy_rev + [lindex $::at(rev,$net) 0]}]
        set xe [expr {$ox_rev + [lindex $rev $end] + ($end == 0 ? 0.3 : -0.3)}]
        rect m3 [expr {$xe - 0.5}] [expr {$y - 0.15}] [expr {$xe + 0.5}] [expr {$y + 0.15}]
        portlabel $name m3 $xe $y
    }

    # enb across under the array, then down over the reversal mirror on
    # metal5 to its port at the bottom edge
    set x [expr {$::xa + 7.5}]
    set y $::ycross(enb)
    set bottom [expr {$oy_rev + [lindex $rev 1]}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {[gx B $x] + 0.15}] [expr {$y + 0.15}]
    rect via4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m5 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] [expr {$y + 0.2}]
    edgeport enb m5 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] [expr {$bottom + 0.5}]
}

# Draw the core and write it where the Makefile asks; an error writes nothing
if {[info exists ::env(LAYOUT_GDS)]} {
    if {[catch {core} message]} {
        puts "vi_core.tcl: $message"
    } else {
        load vi_core
        gds write $::env(LAYOUT_GDS)
    }
    quit -noprompt
}
