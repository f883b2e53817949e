# adc_analog layout: the modulator macro. make layout runs it after the
# leaves and writes build/layout/adc_analog.gds.

units microns
source [file join [file dirname [info script]] draw.tcl]

# Leaves and kit cells, read as drawn
proc read_cells {} {
    set build [file dirname $::env(LAYOUT_GDS)]
    gds readonly true
    foreach leaf {vi_core integrator comparator bias} {
        gds read [file join $build $leaf.gds]
    }
    gds read [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
}

# Centre of a port label of a leaf placed at x y
proc port_at {cell name x y} {
    load $cell
    select top cell
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    load adc_analog
    return [list [expr {$x + ($x1 + $x2) / 2.0}] [expr {$y + ($y1 + $y2) / 2.0}]]
}

# Straight wires
proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

# via3 and via4 stacked on a metal3 port, with a metal4 pad of the minimum area
proc up5 {x y} {
    cut via3 $x $y
    cut via4 $x $y
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
}

# TopVia1 between metal5 and TopMetal1: Magic cuts it only from a 1.6 um
# square, and TopMetal1 must reach 0.42 um past the cut
proc topvia {x y} {
    rect m6 [expr {$x - 1.4}] [expr {$y - 1.4}] [expr {$x + 1.4}] [expr {$y + 1.4}]
    rect via5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# A port of vi_core's channel stub (metal3) taken up to metal5 and across to
# its own lane, which runs down on metal5 to below the core
proc lane {x y xl ybottom} {
    up5 $x $y
    hwire m5 $y $x $xl 0.5
    vwire m5 $xl $y $ybottom 0.5
    cut via4 $xl $ybottom
}

proc macro {} {
    read_cells
    load adc_analog
    set ::top adc_analog
    set ::pins {}

    # vi_core at the origin, the leaves in a row below it: the integrator with
    # its irev port under the reversal mirror's output, the comparator, the bias
    set core [bbox vi_core]
    set core_bottom [lindex $core 1]
    set row_top [expr {$core_bottom - 13.5}]
    set integ [bbox integrator]
    set comp [bbox comparator]
    set bias [bbox bias]
    load integrator
    select top cell
    findlabel irev
    set irev_local [lindex [box values] 0]
    load adc_analog
    set xi [expr {-41.0 - ($irev_local + 0.15)}]
    set yi [expr {$row_top - [lindex $integ 3]}]
    set integ_right [expr {$xi + [lindex $integ 2]}]
    set xc [expr {$integ_right + 12.0 - [lindex $comp 0]}]
    set yc [expr {$row_top - 10.0 - [lindex $comp 3]}]
    set comp_right [expr {$xc + [lindex $comp 2]}]
    set xb [expr {$comp_right + 12.0 - [lindex $bias 0]}]
    set yb [expr {$row_top - [lindex $bias 3]}]
    place vi_core xcore 0 0 A
    place integrator xint $xi $yi A
    place comparator xcmp $xc $yc A
    place bias xbias $xb $yb A

    # kit cells under the comparator, abutted: clock gate, reset inverter,
    # decision inverter, power-down inverter
    set ykit [expr {$yc + [lindex $comp 1] - 30.0}]
    set xk [expr {$xc + 4.0}]
    set kit_left $xk
    foreach {cell inst} {sg13g2_lgcp_1 xclock sg13g2_inv_1 xrst sg13g2_inv_1 xq sg13g2_inv_1 xen} {
        place $cell $inst $xk $ykit A
        set kit($inst) $xk
        set xk [expr {$xk + [lindex [bbox $cell] 2] + 2.0}]
    }
    set kit_right [expr {$xk - 2.0}]

    # vi_core ports
    foreach name {vin iin ibias_a vref iref ibias_b irev_in irev vdd vss vcp enb} {
        set at($name) [port_at vi_core $name 0 0]
    }
    foreach name {irev int q qb rst rstb vth ib_d en enb vss vdd} {
        set at(int_$name) [port_at integrator $name $xi $yi]
    }
    foreach name {inp inn q qb clk en vss vdd} {
        set at(cmp_$name) [port_at comparator $name $xc $yc]
    }
    foreach name {vth ib_d ib_a ib_b vcp en enb vss vdd} {
        set at(bias_$name) [port_at bias $name $xb $yb]
    }

    # Lanes from vi_core's channels down to the routing channel under it; the
    # B channel mirrors the A channel about the resistor array
    set lane_end [expr {$core_bottom - 1.0}]
    set axis [expr {([lindex $at(vin) 0] + [lindex $at(vref) 0]) / 2.0}]
    lassign $at(ibias_a) x y
    lane $x $y -10.6 $lane_end
    lassign $at(iin) x y
    lane $x $y -9.6 $lane_end
    lassign $at(ibias_b) x y
    lane $x $y [expr {2.0 * $axis + 10.6}] $lane_end
    lassign $at(iref) x y
    lane $x $y [expr {2.0 * $axis + 9.6}] $lane_end

    # vcp from its riser
    lassign $at(vcp) x y
    cut via4 $x [expr {$y + 0.25}]
    vwire m5 $x [expr {$y + 0.25}] $lane_end 0.5
    cut via4 $x $lane_end

    # Routing channel: one metal3 track a net, metal4 drops to the lanes above
    # and the leaves' ports below
    pin int -9.6 $lane_end 4
    pin int {*}$at(int_int) 4
    pin ibias_a -10.6 $lane_end 4
    pin ibias_a {*}$at(bias_ib_a) 4
    pin vcp [lindex $at(vcp) 0] $lane_end 4
    pin vcp {*}$at(bias_vcp) 4
    pin ibias_b [expr {2.0 * $axis + 10.6}] $lane_end 4
    pin ibias_b {*}$at(bias_ib_b) 4
    pin iref [expr {2.0 * $axis + 9.6}] $lane_end 4
    pin iref -43.0 [lindex $at(irev_in) 1] 4

    # the integrator's side ports and the comparator's inputs meet in the
    # 12 um gap between them, which holds a metal4 drop a micron for the
    # integrator's nine side nets; vth and ib_d come from the bias cell's
    # left edge
    set gap [expr {$integ_right + 1.5}]
    set x_int [expr {$gap + 0.0}]
    set x_vth [expr {$gap + 1.0}]
    set x_ibd [expr {$gap + 2.0}]
    set gap2 [expr {$comp_right + 3.0}]
    pin int $x_int [lindex $at(cmp_inp) 1] 4
    pin vth $x_vth [lindex $at(int_vth) 1] 4
    pin vth $x_vth [lindex $at(cmp_inn) 1] 4
    pin vth $gap2 [lindex $at(bias_vth) 1] 4
    pin ib_d $x_ibd [lindex $at(int_ib_d) 1] 4
    pin ib_d [expr {$gap2 + 1.0}] [lindex $at(bias_ib_d) 1] 4

    # enb rises from the bias cell's port to this channel for vi_core
    set x_enb [expr {$gap2 + 2.0}]
    set x_en [expr {$gap2 + 3.0}]
    pin enb $x_enb [lindex $at(bias_enb) 1] 4
    lassign $at(enb) x y
    vwire m5 $x $y $lane_end 0.5
    cut via4 $x $lane_end
    pin enb $x $lane_end 4
    band [expr {$row_top + 1.0}] {iref int ibias_a vcp ibias_b vth ib_d enb}
    drops
    tracks

    # stubs from the side ports to the gap's drops
    foreach {net port x} [list int cmp_inp $x_int vth int_vth $x_vth vth cmp_inn $x_vth ib_d int_ib_d $x_ibd \
            vth bias_vth $gap2 ib_d bias_ib_d [expr {$gap2 + 1.0}] enb bias_enb $x_enb en bias_en $x_en] {
        lassign $at($port) xp yp
        hwire m3 $yp $xp $x
        cut via3 $x $yp
    }

    # irev_in's stub out of the reversal mirror to its drop
    lassign $at(irev_in) x y
    hwire m3 $y -43.0 $x
    cut via3 -43.0 $y

    # steering node: straight up from the integrator's irev to the mirror's output
    lassign $at(int_irev) x y
    lassign $at(irev) xr yr
    vwire m4 $x $y $yr
    cut via3 $x $yr
    hwire m3 $yr $x $xr

    # decisions: q and qb across the gap, crossing once
    set x_q [expr {$gap + 4.0}]
    set x_qb [expr {$gap + 5.0}]
    foreach {net x} [list q $x_q qb $x_qb] {
        lassign $at(int_$net) xa ya
        lassign $at(cmp_$net) xb yb
        hwire m3 $ya $xa $x
        cut via3 $x $ya
        vwire m4 $x $ya $yb
        rect m4 [expr {$x - 0.15}] [expr {($ya + $yb) / 2.0 - 0.3}] [expr {$x + 0.15}] [expr {($ya + $yb) / 2.0 + 0.3}]
        cut via3 $x $yb
        hwire m3 $yb $x $xb
    }

    # Kit cells' rails joined across the gaps between them
    rect m1 $kit_left [expr {$ykit - 0.22}] $kit_right [expr {$ykit + 0.22}]
    rect m1 $kit_left [expr {$ykit + 3.56}] $kit_right [expr {$ykit + 4.0}]

    # Bottom band under the comparator: clock, reset and decision nets
    set x_rst [expr {$gap + 6.0}]
    set x_rstb [expr {$gap + 7.0}]
    set x_int_en [expr {$gap + 8.0}]
    set x_int_enb [expr {$gap + 9.0}]
    foreach {net port x} [list rst int_rst $x_rst rstb int_rstb $x_rstb en int_en $x_int_en enb int_enb $x_int_enb] {
        lassign $at($port) xp yp
        hwire m3 $yp $xp $x
        cut via3 $x $yp
        pin $net $x $yp 4
    }
    pin enb $x_enb [lindex $at(bias_enb) 1] 4
    pin en $x_en [lindex $at(bias_en) 1] 4
    pin qb $x_qb [lindex $at(int_qb) 1] 4
    pin clk_out {*}$at(cmp_clk) 4
    pin rstb {*}$at(cmp_en) 4
    set ports_x [expr {$kit_right + 3.0}]
    foreach {cell inst pins} {sg13g2_lgcp_1 xclock {CLK clk GATE en GCLK clk_out} sg13g2_inv_1 xrst {A rstb Y rst} sg13g2_inv_1 xq {A qb Y q}
            sg13g2_inv_1 xen {A en Y enb}} {
        foreach {name net} $pins {
            lassign [port_at $cell $name $kit($inst) $ykit] x y
            if {$name in {Y GCLK}} { set y [expr {$ykit + 2.8}] }
            pin $net $x $y
        }
    }

    # Macro ports on the bottom edge, on metal4 drops from the band
    set bottom [expr {$yi + [lindex $integ 1] - 8.0}]
    set k 0
    foreach net {clk clk_out rstb q en} {
        set x [expr {$ports_x + $k}]
        pin $net $x $bottom 4
        set edge_x($net) $x
        incr k
    }
    band [expr {$ykit + 5.0}] {clk clk_out rst rstb qb q en enb}
    drops
    tracks
    foreach net {clk clk_out rstb q en} {
        portlabel $net m4 $edge_x($net) [expr {$bottom + 0.1}]
    }

    # Supply straps along the bottom: vdd on metal5 at the edge, vss on
    # TopMetal1 above it
    set left $xi
    set right [lindex $core 2]
    set y_vdd [expr {$bottom + 1.0}]
    set y_vss [expr {$bottom + 4.5}]
    rect m5 $left [expr {$bottom - 0.15}] $right [expr {$bottom + 2.0}]
    rect m6 $left [expr {$y_vss - 1.0}] $right [expr {$y_vss + 1.0}]
    portlabel vdd m5 [expr {$left + 1.0}] [expr {$bottom + 0.1}]
    portlabel vss m6 [expr {$left + 0.1}] $y_vss

    # vi_core's supplies down their own metal5 lanes to the straps
    lassign $at(vdd) x y
    set y [expr {$y + 0.25}]
    cut via4 $x $y
    vwire m5 $x $y $y_vdd 0.5
    lassign $at(vss) x y
    set y [expr {$y - 0.25}]
    cut via4 $x $y
    vwire m5 $x $y $y_vss 0.5
    topvia $x $y_vss

    # the other leaves' supply pads and the kit rails down on metal4
    set drops {}
    foreach leaf {int cmp bias} {
        lappend drops vdd {*}$at(${leaf}_vdd) vss {*}$at(${leaf}_vss)
    }
    set x_kit_vdd [expr {$kit(xrst) - 1.0}]
    set x_kit_vss [expr {$kit(xq) - 1.0}]
    stack $x_kit_vdd [expr {$ykit + 3.78}] 4
    stack $x_kit_vss $ykit 4
    lappend drops vdd $x_kit_vdd [expr {$ykit + 3.78}] vss $x_kit_vss $ykit
    foreach {net x y} $drops {
        if {$net eq "vdd"} {
            vwire m4 $x $y $y_vdd
            cut via4 $x $y_vdd
        } else {
            vwire m4 $x $y $y_vss
            cut via4 $x $y_vss
            topvia $x $y_vss
        }
    }

    # Inputs up to the top edge on TopMetal1
    set top [expr {[lindex $core 3] + 2.0}]
    foreach net {vin vref} {
        lassign $at($net) x y
        up5 $x $y
        topvia $x $y
        vwire m6 $x $y $top 1.8
        portlabel $net m6 $x [expr {$top - 0.1}]
    }
}

# Draw the macro and write it where the Makefile asks; an error writes nothing
if {[info exists ::env(LAYOUT_GDS)]} {
    if {[catch {macro} message]} {
        puts "adc_analog.tcl: $message"
    } else {
        load adc_analog
        gds write $::env(LAYOUT_GDS)
    }
    quit -noprompt
}
