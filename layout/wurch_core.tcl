# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/wurch_core.tcl
# coordinates in um; every device comes from the PDK's generators

# generator geometry of the 5 V devices
set diff_y0 {n 0.965 p 1.01}
set pad_gap {n 0.16 p 0.205}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# contacts centred on a point
# via1 and via3 need the wider enclosure in one direction: "h" runs it along x, "v" along y
proc cut {type x y {run h}} {
    set size [dict get {viali {0.17 0.17} via1 {0.32 0.26} via2 {0.33 0.33} via3 {0.38 0.32}} $type]
    lassign $size a b
    if {$run eq "v"} {lassign [list $b $a] a b}
    rect $type [expr {$x - $a / 2.0}] [expr {$y - $b / 2.0}] [expr {$x + $a / 2.0}] [expr {$y + $b / 2.0}]
}

# metal patches on the layers between keep each via's enclosure and area legal
proc stack {x y from to} {
    set order {li m1 m2 m3 m4}
    set cuts {viali via1 via2 via3}
    set first [lsearch $order $from]
    set last [lsearch $order $to]
    for {set i [expr {$first + 1}]} {$i < $last} {incr i} {
        rect [lindex $order $i] [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    for {set i $first} {$i < $last} {incr i} {
        cut [lindex $cuts $i] $x $y
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# Place a 5 V MOS with its lower left corner at (x, y), strap its fingers and
# return the points that routes attach to. Source strips are the even ones.
#   gate: m1 bars on both contact rows, m2 line over the top bar
#   source: m2 strap near the top of the strips, drain: m2 strap near the bottom
#   shield: gate-tied m1 over every finger, between the source and drain strips
proc mos {name type w nf x y {shield 0} {l 0.5}} {
    global diff_y0 pad_gap
    set pitch [expr {$l + 0.29}]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__${type}fet_g5v0d10v5 $name w $w l $l nf $nf
    set d0 [expr {$y + [dict get $diff_y0 $type]}]
    set d1 [expr {$d0 + $w}]
    set gap [dict get $pad_gap $type]
    set left [expr {$x + 0.45}]
    set right [expr {$x + 0.89 + $nf * $pitch}]

    # gate bars and line
    set bottom_bar [list [expr {$y + 0.575}] [expr {$y + 0.805}]]
    set top_bar [list [expr {$d1 + $gap - 0.015}] [expr {$d1 + $gap + 0.245}]]
    set gx0 [expr {$x + 0.835}]
    set gx1 [expr {$x + 0.795 + $l + ($nf - 1) * $pitch}]
    rect m1 $gx0 {*}[lindex $bottom_bar 0] $gx1 [lindex $bottom_bar 1]
    rect m1 $gx0 [lindex $top_bar 0] $gx1 [lindex $top_bar 1]
    set gate_y [expr {$d1 + $gap + 0.115}]
    rect m2 [expr {$gx0 - 0.1}] [expr {$gate_y - 0.21}] [expr {$gx1 + 0.1}] [expr {$gate_y + 0.21}]
    for {set k 0} {$k < $nf} {incr k} {
        set cx [expr {$x + 0.815 + $l / 2.0 + $k * $pitch}]
        cut via1 $cx $gate_y
        if {$shield} {
            rect m1 [expr {$cx - 0.07}] [lindex $bottom_bar 1] [expr {$cx + 0.07}] [lindex $top_bar 0]
        }
    }

    # source and drain straps
    # Below 2 um the two straps would touch, so a single finger gets an m2 pad on each strip at
    # mid-width instead, and left and right are then the source and drain pads.
    if {$w < 2} {
        set source_y [expr {($d0 + $d1) / 2.0}]
        set drain_y $source_y
        set left [expr {$x + 0.67}]
        set right [expr {$left + $pitch}]
        foreach sx [list $left $right] {
            rect m2 [expr {$sx - 0.2}] [expr {$source_y - 0.25}] [expr {$sx + 0.2}] [expr {$source_y + 0.25}]
        }
    } else {
        set source_y [expr {$d1 - 0.4}]
        set drain_y [expr {$d0 + 0.4}]
        rect m2 $left [expr {$source_y - 0.21}] $right [expr {$source_y + 0.21}]
        rect m2 $left [expr {$drain_y - 0.21}] $right [expr {$drain_y + 0.21}]
    }
    for {set j 0} {$j <= $nf} {incr j} {
        set sx [expr {$x + 0.67 + $j * $pitch}]
        set sy [expr {$j % 2 == 0 ? $source_y : $drain_y}]
        rect m1 [expr {$sx - 0.13}] [expr {$sy - 0.25}] [expr {$sx + 0.13}] [expr {$sy + 0.25}]
        cut via1 $sx $sy v
    }

    # guard ring side centres
    set ring_x1 [expr {$x + 1.34 + $nf * $pitch}]
    return [dict create left $left right $right gate_y $gate_y gate_x0 $gx0 gate_x1 $gx1 \
        source_y $source_y drain_y $drain_y ring_x0 $x ring_x1 $ring_x1 \
        ring_y0 $y ring_y1 [expr {$d1 + [dict get $diff_y0 $type]}]]
}

# body contact on the left or right side of a device's guard ring, at height y
proc tie {device side y} {
    set x [dict get $device [expr {$side eq "left" ? "ring_x0" : "ring_x1"}]]
    rect li [expr {$x - 0.085}] [expr {$y - 0.3}] [expr {$x + 0.085}] [expr {$y + 0.3}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.3}] [expr {$x + 0.115}] [expr {$y + 0.3}]
    cut viali $x $y
    return $x
}

# sampling, cancelling and dummy gates with the hold capacitor
# The cancelling side is the sampling side mirrored about the hold axis. Devices are
# translated, not flipped, since a generated device couples the same either way.
proc draw_gates {x y} {
    set axis [expr {$x + 14.74}]
    set west [expr {$x - 12.5}]
    set east [expr {2 * $axis - $x + 1.5}]

    # rails
    set avss_y [list [expr {$y - 1.6}] [expr {$y - 0.6}]]
    set avdd_y [list [expr {$y + 9.2}] [expr {$y + 10.2}]]
    rect m4 $west {*}[lindex $avss_y 0] $east [lindex $avss_y 1]
    rect m4 $west [lindex $avdd_y 0] $east [lindex $avdd_y 1]

    # sampling gate left of the axis, cancelling gate right of it, dummy above the cancelling gate
    set sn [mos xsn n 6 10 [expr {$x + 4.2}] $y 1]
    set sp [mos xsp p 4 1 $x [expr {$y + 1.91}] 1]
    set cn [mos xcn n 6 10 [expr {2 * $axis - $x - 13.44}] $y 1]
    set cp [mos xcp p 4 1 [expr {2 * $axis - $x - 2.13}] [expr {$y + 1.91}] 1]
    set dummy_y [expr {$y + 11.6}]
    set dn [mos xdn n 6 10 [dict get $cn ring_x0] $dummy_y 1]
    set dp [mos xdp p 4 1 [dict get $cp ring_x0] [expr {$dummy_y + 1.91}] 1]

    foreach {side n p} [list sample $sn $sp cancel $cn $cp dummy $dn $dp] {
        set sign [expr {$side eq "sample" ? 1 : -1}]

        # input: pmos source strap to nmos source strap
        set sy [dict get $p source_y]
        set ny [dict get $n source_y]
        if {$sign > 0} {
            rect m2 [dict get $p right] [expr {$ny - 0.21}] [dict get $n left] [expr {$sy + 0.21}]
        } else {
            rect m2 [dict get $n right] [expr {$ny - 0.21}] [dict get $p left] [expr {$sy + 0.21}]
        }
        dict set ports ${side}_in [expr {($sy + $ny) / 2.0}]

        # held side: pmos drain strap down to the nmos drain strap
        set pd [dict get $p drain_y]
        set nd [dict get $n drain_y]
        if {$sign > 0} {
            set jog [expr {[dict get $p right] + 1.4}]
            rect m2 [dict get $p right] [expr {$pd - 0.21}] [expr {$jog + 0.21}] [expr {$pd + 0.21}]
            rect m2 [expr {$jog - 0.21}] [expr {$nd - 0.21}] [dict get $n left] [expr {$nd + 0.21}]
        } else {
            set jog [expr {[dict get $p left] - 1.4}]
            rect m2 [expr {$jog - 0.21}] [expr {$pd - 0.21}] [dict get $p left] [expr {$pd + 0.21}]
            rect m2 [dict get $n right] [expr {$nd - 0.21}] [expr {$jog + 0.21}] [expr {$nd + 0.21}]
        }
        rect m2 [expr {$jog - 0.21}] [expr {$nd - 0.21}] [expr {$jog + 0.21}] [expr {$pd + 0.21}]

        # bodies, and the gates of the always-off devices on their body
        set nx [tie $n [expr {$sign > 0 ? "left" : "right"}] [expr {[dict get $n ring_y0] + 0.69}]]
        set px [tie $p [expr {$sign > 0 ? "left" : "right"}] [expr {[dict get $p ring_y1] - 0.69}]]
        if {$side ne "sample"} {
            set ny0 [expr {[dict get $n ring_y0] + 0.575}]
            rect m1 [dict get $n gate_x0] $ny0 [expr {$nx + 0.115}] [expr {$ny0 + 0.23}]
            set py0 [expr {[dict get $p ring_y0] + 0.575}]
            rect m1 [dict get $p gate_x0] $py0 [expr {$px + 0.115}] [expr {$py0 + 0.23}]
            rect m1 [expr {$px - 0.115}] $py0 [expr {$px + 0.115}] [dict get $p ring_y1]
        }
        dict set ports ${side}_ties [list $nx $px]
    }

    # sampling side bodies: nmos ring to the avss rail, pmos ring to the avdd rail
    lassign [dict get $ports sample_ties] nx px
    set ty [expr {[dict get $sn ring_y0] + 0.69}]
    rect m1 [expr {$nx - 0.115}] [expr {$y - 1.3}] [expr {$nx + 0.115}] $ty
    rect m1 [expr {$nx - 0.16}] [expr {$y - 1.3}] [expr {$nx + 0.16}] [expr {$y - 0.9}]
    stack $nx [expr {$y - 1.1}] m1 m4
    set ty [expr {[dict get $sp ring_y1] - 0.69}]
    rect m1 [expr {$px - 0.115}] $ty [expr {$px + 0.115}] [expr {$y + 9.9}]
    stack $px [expr {$y + 9.7}] m1 m4

    # cancelling side: nmos body and gate to avss, pmos body and gate to avdd
    lassign [dict get $ports cancel_ties] nx px
    rect m1 [expr {$nx - 0.115}] [expr {$y - 1.3}] [expr {$nx + 0.115}] [expr {$y + 0.69}]
    stack $nx [expr {$y - 1.1}] m1 m4
    rect m1 [expr {$px - 0.115}] [expr {$y + 7}] [expr {$px + 0.115}] [expr {$y + 9.9}]
    stack $px [expr {$y + 9.7}] m1 m4

    # dummy: pmos body and gate down to the avdd rail, held side and nmos by the east edge to avss
    lassign [dict get $ports dummy_ties] nx px
    rect m1 [expr {$px - 0.115}] [expr {$y + 9.5}] [expr {$px + 0.115}] [dict get $dp ring_y1]
    set dummy_held [dict get $dn drain_y]
    rect m1 [expr {$nx - 0.115}] [expr {$dummy_y + 0.69}] [expr {$nx + 0.115}] [expr {$dummy_held + 0.13}]
    rect m1 [expr {$nx - 0.16}] [expr {$dummy_held - 0.13}] [expr {$nx + 0.16}] [expr {$dummy_held + 0.13}]
    cut via1 $nx $dummy_held
    set avss_x [expr {$east - 0.7}]
    rect m2 [dict get $dn right] [expr {$dummy_held - 0.21}] [expr {$avss_x + 0.2}] [expr {$dummy_held + 0.21}]
    rect m3 [expr {$avss_x - 0.2}] [expr {$y - 1.3}] [expr {$avss_x + 0.2}] [expr {$dummy_held + 0.2}]
    cut via2 $avss_x $dummy_held
    stack $avss_x [expr {$y - 1.1}] m3 m4

    # inputs enter on opposite edges at one height
    set in_y [dict get $ports sample_in]
    rect m2 $west [expr {$in_y - 0.21}] [dict get $sp left] [expr {$in_y + 0.21}]
    rect m2 [dict get $cp right] [expr {$in_y - 0.21}] $east [expr {$in_y + 0.21}]
    set inbt_y [dict get $ports dummy_in]
    rect m2 [dict get $dp right] [expr {$inbt_y - 0.21}] $east [expr {$inbt_y + 0.21}]

    # hold: both nmos drain straps meet on the axis, m3 down past the avss rail
    set hold_y [dict get $sn drain_y]
    rect m2 [dict get $sn right] [expr {$hold_y - 0.21}] [dict get $cn left] [expr {$hold_y + 0.21}]
    set cap_top [expr {$y - 4.5}]
    set via_y [expr {$y - 2.6}]
    rect m3 [expr {$axis - 0.3}] [expr {$via_y - 0.3}] [expr {$axis + 0.3}] [expr {$hold_y + 0.2}]
    cut via2 $axis $hold_y

    # hold capacitor below the sampling side, flipped so that its bottom plate leaves on the west
    # Its metal3 plate stays 1.2 um from the hold riser.
    set cap_x [expr {$axis - 0.3 - 1.24 - 24.06}]
    set cap_y [expr {$cap_top - 22.6}]
    box values ${cap_x}um ${cap_y}um ${cap_x}um ${cap_y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xch w 22.2 l 22.2
    sideways
    set plate_x [expr {$cap_x + 23.665 - 1.0}]
    cut via3 $axis $via_y
    rect m4 $plate_x [expr {$via_y - 0.3}] [expr {$axis + 0.5}] [expr {$via_y + 0.3}]
    rect m4 $plate_x [expr {$cap_top - 1.0}] [expr {$plate_x + 1.0}] [expr {$via_y + 0.3}]
    rect m4 [expr {$cap_x + 0.02}] [expr {$cap_top - 1.0}] [expr {$cap_x + 0.5}] [lindex $avss_y 1]

    return [dict create west $west east $east axis $axis in_y $in_y inbt_y $inbt_y hold_y $hold_y \
        phi [list [dict get $sn gate_x0] [dict get $sn gate_x1] [dict get $sn gate_y]] \
        phib [list [dict get $sp gate_x0] [dict get $sp gate_x1] [dict get $sp gate_y]] \
        avss $avss_y avdd $avdd_y]
}

# m3 riser at x from y0 to y1, with a via2 and an m2 landing at each y in args
proc clock_wire {x y0 y1 args} {
    set lo [expr {min($y0, $y1) - 0.2}]
    set hi [expr {max($y0, $y1) + 0.2}]
    rect m3 [expr {$x - 0.2}] $lo [expr {$x + 0.2}] $hi
    foreach yv $args {
        rect m2 [expr {$x - 0.25}] [expr {$yv - 0.21}] [expr {$x + 0.25}] [expr {$yv + 0.21}]
        cut via2 $x $yv
    }
}

# m2 track at height y from x0 to x1
proc clock_track {y x0 x1 {half 0.21}} {
    rect m2 [expr {$x0 - 0.25}] [expr {$y - $half}] [expr {$x1 + 0.25}] [expr {$y + $half}]
}

# via1 onto the lower gate bar of a device, returns the landing height
proc clock_bar {device x} {
    set yb [expr {[dict get $device ring_y0] + 0.69}]
    rect m1 [expr {$x - 0.22}] [expr {$yb - 0.13}] [expr {$x + 0.22}] [expr {$yb + 0.13}]
    cut via1 $x $yb
    return $yb
}

# body tie on the ring at source height, joined to the source strap
proc clock_body {device side} {
    set y [dict get $device source_y]
    set x [tie $device $side $y]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
    cut via1 $x $y v
    set end [dict get $device [expr {$side eq "left" ? "left" : "right"}]]
    rect m2 [expr {min($x - 0.25, $end)}] [expr {$y - 0.21}] [expr {max($x + 0.25, $end)}] [expr {$y + 0.21}]
    return $x
}

# lengthen a source or drain strap to x
proc clock_reach {device strap x} {
    set y [dict get $device ${strap}_y]
    set x0 [expr {min($x, [dict get $device left])}]
    set x1 [expr {max($x, [dict get $device right])}]
    rect m2 $x0 [expr {$y - 0.21}] $x1 [expr {$y + 0.21}]
}

proc clock_x {device dx} {
    expr {[dict get $device ring_x0] + $dx}
}

# nmos row under avss, pmos row over avdd, three m2 tracks in the channel between
# The power-down column stands west of x, where the input stage starts.
proc draw_clock {x y} {
    set yp [expr {$y + 0.6}]
    set yn [expr {$yp + 10.42}]
    set top [expr {$yn + 7.3}]
    set left [expr {$x - 7.06}]
    set right [expr {$x + 41.54}]

    # devices
    set inn [mos xinn n 3 2 [expr {$x + 0.5}] $yn]
    set a1n [mos xa1n n 5 6 [expr {$x + 3.98}] $yn]
    set a2n [mos xa2n n 4 2 [expr {$x + 10.62}] $yn]
    set a3n [mos xa3n n 5 24 [expr {$x + 14.1}] $yn]
    set b1n [mos xb1n n 3.3 1 [expr {$x + 35.87}] $yn]
    set b2n [mos xb2n n 4 1 [expr {$x + 38.56}] $yn]

    # pmos tops line up, so every gate line sits at the channel
    set inp [mos xinp p 4 3 [expr {$x + 0.5}] [expr {$yp + 3.0}]]
    set a1p [mos xa1p p 3 2 [expr {$x + 4.77}] [expr {$yp + 4.0}]]
    set a2p [mos xa2p p 7 20 [expr {$x + 8.25}] $yp]
    set a3p [mos xa3p p 5 4 [expr {$x + 25.95}] [expr {$yp + 2.0}]]
    set b1p [mos xb1p p 2 1 [expr {$x + 33.5}] [expr {$yp + 5.0}]]
    set b2p [mos xb2p p 4 4 [expr {$x + 36.19}] [expr {$yp + 3.0}]]

    # power-down column: pdb inverter, the NAND's series nmos and its pull-up
    set pdb_n [mos xpdb_n n 1 1 [expr {$x - 5.86}] $yn]
    set inn_pd [mos xinn_pd n 6 2 [expr {$x - 2.98}] $yn]
    set pdb_p [mos xpdb_p p 2 1 [expr {$x - 5.06}] [expr {$yp + 5.0}]]
    set inp_pd [mos xinp_pd p 1 1 [expr {$x - 2.19}] [expr {$yp + 2.9}]]

    # supply rails
    set vdd_top [expr {$yp + 0.9}]
    set vss_bottom [expr {$yn + 5.3}]
    set vdd_mid [expr {($y + $vdd_top) / 2.0}]
    set vss_mid [expr {($vss_bottom + $top) / 2.0}]
    rect m3 $left $y $right $vdd_top
    rect m3 $left $vss_bottom $right $top

    # nmos sources and bodies
    foreach device [list $pdb_n $a2n $b1n $b2n] {
        set sy [dict get $device source_y]
        clock_wire [clock_body $device left] $sy $vss_mid $sy
    }
    set sy [dict get $inn_pd source_y]
    cut via2 [clock_body $inn_pd left] $sy
    foreach dx {0.75 1.75} {cut via2 [clock_x $inn_pd $dx] $sy}

    # xinn's body on a tie of its own, clear of in_off on its source strap
    set tie_y [expr {$yn + 4.28}]
    set tie_x [tie $inn left $tie_y]
    rect m1 [expr {$tie_x - 0.13}] [expr {$tie_y - 0.3}] [expr {$tie_x + 0.13}] [expr {$tie_y + 0.3}]
    cut via1 $tie_x $tie_y v
    clock_wire $tie_x $tie_y $vss_mid $tie_y
    foreach device [list $a1n $a3n] {
        set sy [dict get $device source_y]
        cut via2 [clock_body $device left] $sy
        for {set k 0} {$k <= [dict get $device right] - [dict get $device left]} {incr k 2} {
            cut via2 [expr {[dict get $device left] + 0.3 + $k}] $sy
        }
    }

    # pmos sources and bodies
    foreach device [list $pdb_p $inp_pd $inp $a1p $a2p $a3p $b1p] {
        set sy [dict get $device source_y]
        clock_wire [clock_body $device left] $sy $vdd_mid $sy
    }
    clock_body $b2p left
    set sy [dict get $inp source_y]
    clock_reach $inp source [clock_x $a1p 0]
    clock_wire [clock_x $inp 3.71] $sy $vdd_mid $sy
    rect m3 [clock_x $inp 3.71] $vdd_top [clock_x $a1p 0] [expr {[dict get $a1p source_y] + 0.2}]
    set sy [dict get $a2p source_y]
    clock_reach $a2p source [clock_x $a3p 0]
    foreach dx {2.25 6.25 8.25 10.25 12.25 14.25 16.25} {
        clock_wire [clock_x $a2p $dx] $sy $vdd_mid $sy
    }
    set sy [dict get $a3p source_y]
    clock_reach $a3p source [clock_x $a3p 4.5]
    clock_wire [clock_x $a3p 4.5] $sy $vdd_mid $sy
    set sy [dict get $b2p source_y]
    clock_wire [clock_x $b2p 2.85] $sy $vdd_mid $sy

    # channel tracks
    set t1 [expr {$yp + 8.89}]
    set t2 [expr {$yp + 9.45}]
    set t3 [expr {$yp + 10.28}]

    # clk into the input inverter
    set xc [clock_x $inn 1.0]
    clock_wire $xc [dict get $inp gate_y] [clock_bar $inn $xc] [dict get $inp gate_y] [clock_bar $inn $xc]
    rect m3 $x [expr {$t2 - 0.2}] $xc [expr {$t2 + 0.2}]

    # clkb to a1 and b1
    set xo [clock_x $inn 2.7]
    clock_reach $inn drain [expr {$xo + 0.25}]
    clock_wire $xo [dict get $inp drain_y] [dict get $inn drain_y] [dict get $inp drain_y] [dict get $inn drain_y] $t2
    set xa [clock_x $a1n 1.92]
    clock_wire $xa [dict get $a1p gate_y] [clock_bar $a1n $xa] [dict get $a1p gate_y] [clock_bar $a1n $xa] $t2
    set xg [clock_x $b1p 0.89]
    clock_wire $xg [dict get $b1p gate_y] $t2 [dict get $b1p gate_y] $t2
    set xb [clock_x $b1n 1.07]
    clock_wire $xb $t2 [clock_bar $b1n $xb] $t2 [clock_bar $b1n $xb]
    clock_track $t2 $xo $xb

    # xinp_pd onto clkb at the input pmos drain strap
    set sy [dict get $inp drain_y]
    rect m2 [dict get $inp_pd right] [expr {$sy - 0.21}] [dict get $inp left] [expr {$sy + 0.21}]

    # in_off from the xinn source strap round the ring to the xinn_pd drain strap
    set jog [expr {$x + 0.22}]
    set sy [dict get $inn source_y]
    clock_reach $inn_pd drain [expr {$jog + 0.2}]
    rect m2 [expr {$jog - 0.2}] [expr {[dict get $inn_pd drain_y] - 0.21}] [expr {$jog + 0.2}] [expr {$sy + 0.21}]
    rect m2 [expr {$jog - 0.2}] [expr {$sy - 0.21}] [dict get $inn left] [expr {$sy + 0.21}]

    # pdb down an m2 line between the columns, to the xinn_pd bar and the xinp_pd gate line
    set xp [expr {$x - 2.91}]
    set yd [dict get $pdb_n drain_y]
    rect m2 [expr {[dict get $pdb_n right] - 0.2}] [expr {$yd - 0.21}] [expr {$xp + 0.2}] [expr {$yd + 0.21}]
    clock_reach $pdb_p drain [expr {$xp + 0.2}]
    set xb [clock_x $inn_pd 1.2]
    set yb [clock_bar $inn_pd $xb]
    rect m2 [expr {$xp - 0.2}] [expr {$yb - 0.21}] [expr {$xb + 0.25}] [expr {$yb + 0.21}]
    set yg [dict get $inp_pd gate_y]
    rect m2 [expr {$xp - 0.2}] [expr {$yg - 0.21}] [dict get $inp_pd gate_x0] [expr {$yg + 0.21}]
    rect m2 [expr {$xp - 0.2}] [expr {$yg - 0.21}] [expr {$xp + 0.2}] [expr {$yd + 0.21}]

    # pd from above the avss strap on m2 to both inverter gate lines
    set pd_x [expr {$x - 6.56}]
    set pd_y [expr {$top + 1.08}]
    clock_wire $pd_x $pd_y $pd_y $pd_y
    rect m2 [expr {$pd_x - 0.2}] [expr {[dict get $pdb_p gate_y] - 0.21}] [expr {$pd_x + 0.2}] $pd_y
    foreach device [list $pdb_n $pdb_p] {
        set yg [dict get $device gate_y]
        rect m2 [expr {$pd_x - 0.2}] [expr {$yg - 0.21}] [dict get $device gate_x0] [expr {$yg + 0.21}]
    }

    # a1
    set xo [clock_x $a1n 2.92]
    clock_wire $xo [dict get $a1p drain_y] [dict get $a1n drain_y] [dict get $a1p drain_y] [dict get $a1n drain_y] $t3
    set xa [clock_x $a2n 1.06]
    clock_wire $xa [dict get $a2p gate_y] [clock_bar $a2n $xa] [dict get $a2p gate_y] [clock_bar $a2n $xa] $t3
    clock_track $t3 $xo $xa

    # a2
    set xo [clock_x $a2n 1.96]
    clock_wire $xo [dict get $a2p drain_y] [dict get $a2n drain_y] [dict get $a2p drain_y] [dict get $a2n drain_y] $t3
    set xb [clock_x $a3n 1.08]
    clock_wire $xb $t3 [clock_bar $a3n $xb] $t3 [clock_bar $a3n $xb]
    set xa [clock_x $a3p 1.37]
    clock_wire $xa [dict get $a3p gate_y] [clock_bar $a3n $xa] [dict get $a3p gate_y] [clock_bar $a3n $xa] $t3
    clock_track $t3 $xo $xa

    # phi from the a3n drain strap, tapped at its right end
    set xo [clock_x $a3p 3.57]
    clock_wire $xo [dict get $a3p drain_y] [dict get $a3n drain_y] [dict get $a3p drain_y] [dict get $a3n drain_y]
    set xj [expr {[dict get $a3n ring_x1] + 0.18}]
    clock_reach $a3n drain [expr {$xj + 0.45}]
    rect m3 [expr {$xj - 0.43}] [expr {$t3 - 0.25}] [expr {$xj + 0.43}] [expr {[dict get $a3n drain_y] + 0.25}]
    foreach yv [list $t3 [dict get $a3n drain_y]] {
        rect via2 [expr {$xj - 0.37}] [expr {$yv - 0.165}] [expr {$xj + 0.37}] [expr {$yv + 0.165}]
    }
    clock_track $t3 [expr {$xj - 0.15}] [expr {$right - 0.25}] 0.48
    set phi_x0 [expr {$right - 0.6}]
    rect m3 $phi_x0 [expr {$t3 - 0.48}] $right [expr {$t3 + 0.48}]
    rect via2 [expr {$phi_x0 + 0.135}] [expr {$t3 - 0.4}] [expr {$right - 0.135}] [expr {$t3 + 0.4}]

    # b1 keeps to m3 and away from the channel tracks, because each fF on it delays phib by about 3 ps
    set xd [clock_x $b1p 1.64]
    set xo [clock_x $b2p 1.85]
    set xa [clock_x $b2n 1.03]
    set yd [dict get $b1p drain_y]
    set yb [clock_bar $b2n $xa]
    clock_reach $b1p drain [expr {$xd + 0.25}]
    clock_reach $b1n drain [expr {$xo + 0.25}]
    clock_wire $xd $yd $yd $yd
    rect m3 $xd [expr {$yd - 0.2}] $xo [expr {$yd + 0.2}]
    clock_wire $xo $yd [dict get $b1n drain_y] [dict get $b2p gate_y] [dict get $b1n drain_y]
    rect m3 $xo [expr {$yb - 0.2}] $xa [expr {$yb + 0.2}]
    clock_wire $xa $yb $yb $yb

    # phib
    set xo [clock_x $b2n 1.78]
    clock_reach $b2n drain [expr {$xo + 0.25}]
    clock_reach $b2p drain [expr {$xo + 0.25}]
    clock_wire $xo [dict get $b2p drain_y] [dict get $b2n drain_y] [dict get $b2p drain_y] [dict get $b2n drain_y]
    rect m3 $xo [expr {$t1 - 0.2}] $right [expr {$t1 + 0.2}]

    return [dict create \
        clk [list m3 $x [expr {$t2 - 0.2}] [expr {$x + 0.6}] [expr {$t2 + 0.2}]] \
        phi [list m3 $phi_x0 [expr {$t3 - 0.48}] $right [expr {$t3 + 0.48}]] \
        phib [list m3 [expr {$right - 0.6}] [expr {$t1 - 0.2}] $right [expr {$t1 + 0.2}]] \
        pd [list $pd_x $pd_y] \
        avdd [list m3 $left $y $right $vdd_top] \
        avss [list m3 $left $vss_bottom $right $top]]
}

proc draw_buffer {x y} {
    # floorplan
    # the bias devices sit under the right-hand MIM tiles, so their wiring stays on m1 and m2
    set tile_w 22.86
    set tile_h 21.4
    set pitch_x 22.9
    set pitch_y 23.5
    set slot_margin 0.6
    set cap_y [expr {$y + 4.0}]
    set columns [list $x [expr {$x + $pitch_x}] [expr {$x + 2 * $pitch_x + $slot_margin}] \
        [expr {$x + 3 * $pitch_x + 2 * $slot_margin}] [expr {$x + 4 * $pitch_x + 2 * $slot_margin}]]
    set row_y [list $cap_y [expr {$cap_y + $pitch_y}]]
    set sheet_x1 [expr {[lindex $columns 4] + $tile_w}]
    set slot_x0 [expr {[lindex $columns 1] + $tile_w}]
    set slot_x1 [lindex $columns 3]
    set top [expr {[lindex $row_y 1] + $tile_h}]
    set edge_x0 [expr {$sheet_x1 + 0.44}]
    set inner [expr {$edge_x0 + 0.9}]
    set edge_x [expr {($edge_x0 + $inner) / 2.0}]

    # cascode gate column outside the sheet, pins on its far side
    set leg_x [expr {$inner + 1.0}]
    set right [expr {$leg_x + 13.2}]
    set pin_x0 [expr {$right - 0.9}]
    set pin_x [expr {$right - 0.45}]

    # filter capacitor tiles
    set index 0
    foreach row {0 1} {
        foreach column {0 1 2 3 4} {
            if {$row == 1 && $column == 2} continue
            set cx [lindex $columns $column]
            set cy [lindex $row_y $row]
            box values ${cx}um ${cy}um ${cx}um ${cy}um
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcf[incr index] w 21 l 21
        }
    }

    # avdd sheet under the array, open over the follower
    rect m3 $x [expr {$y + 3.1}] $sheet_x1 [expr {$cap_y + $tile_h}]
    rect m3 $x [expr {$cap_y + $tile_h}] $slot_x0 $top
    rect m3 $slot_x1 [expr {$cap_y + $tile_h}] $sheet_x1 $top

    # supply straps
    set strap_y1 [expr {$y + 2.5}]
    rect m3 $x $y $right $strap_y1
    rect m4 $x $y $right [expr {$y + 3.55}]
    for {set via_x [expr {$x + 1.0}]} {$via_x < $sheet_x1 - 0.5} {set via_x [expr {$via_x + 2.0}]} {
        cut via3 $via_x [expr {$y + 3.32}]
    }

    # top plates join on an m4 bus between the rows
    # the bus is left out under the follower, whose gate bar is the hold node, and the
    # middle bottom tile carries the gate net across instead
    set bus_y0 [expr {$cap_y + 21.79}]
    set bus_y1 [expr {$cap_y + 22.49}]
    set middle [lindex $columns 2]
    rect m4 $x $bus_y0 [expr {$middle + 1.2}] $bus_y1
    rect m4 [expr {$middle + 20.2}] $bus_y0 $inner $bus_y1
    rect m4 [expr {$middle + 0.4}] [expr {$cap_y + 20.9}] [expr {$middle + 1.2}] $bus_y1
    rect m4 [expr {$middle + 20.2}] [expr {$cap_y + 20.9}] [expr {$middle + 21.0}] $bus_y1
    foreach column {0 1 3 4} {
        set cx [lindex $columns $column]
        rect m4 [expr {$cx + 8.5}] [expr {$cap_y + 20.9}] [expr {$cx + 12.5}] $bus_y0
        rect m4 [expr {$cx + 8.5}] $bus_y1 [expr {$cx + 12.5}] [expr {[lindex $row_y 1] + 0.5}]
    }

    # follower in its own well, tied to out
    set follower_x [expr {($slot_x0 + $slot_x1 - 21.98) / 2.0}]
    set follower_y [expr {$top - 22.495}]
    set follower [mos xfol p 20 16 $follower_x $follower_y 0 1]
    set out_y [dict get $follower source_y]
    set tie_x [tie $follower right $out_y]
    rect m1 [expr {$tie_x - 0.16}] [expr {$out_y - 0.3}] [expr {$tie_x + 0.16}] [expr {$out_y + 0.3}]
    cut via1 $tie_x $out_y v

    # hold enters from the top edge
    set hold_x [expr {([dict get $follower gate_x0] + [dict get $follower gate_x1]) / 2.0}]
    rect m2 [expr {$hold_x - 0.2}] [expr {[dict get $follower gate_y] - 0.2}] [expr {$hold_x + 0.2}] $top
    rect m3 [expr {$hold_x - 0.3}] [expr {$top - 0.7}] [expr {$hold_x + 0.3}] $top
    cut via2 $hold_x [expr {$top - 0.35}]

    # follower drain down to avss
    set drain_y [dict get $follower drain_y]
    set avss_x [expr {$follower_x - 0.84}]
    rect m2 [expr {$avss_x - 0.2}] [expr {$drain_y - 0.21}] [dict get $follower left] [expr {$drain_y + 0.21}]
    rect m2 [expr {$avss_x - 0.2}] [expr {$y + 0.5}] [expr {$avss_x + 0.2}] [expr {$drain_y + 0.21}]
    cut via2 $avss_x [expr {$y + 0.8}]
    cut via2 $avss_x [expr {$y + 1.6}]

    # cascoded source and reference, one avdd well
    # the cascode ring keeps 3.18 um from the follower ring, which puts the two wells
    # 2.23 um apart against the 2 um rule for HV wells on different nets
    set bias_y [expr {$y + 6.0}]
    set cascode [mos xsrcc p 30 20 [expr {[dict get $follower ring_x1] + 3.18}] $bias_y 0 0.5]
    set source [mos xsrc p 30 5 [dict get $cascode ring_x1] $bias_y 0 1]
    # the reference pair stands side by side with rings of its own 0.8 um apart, because a ring
    # side shared by devices of different heights puts their tap contacts too close together
    set column_x [expr {[dict get $source ring_x1] + 0.8}]
    set diode [mos xrefc p 20 4 $column_x [expr {$bias_y + 2.18}] 0 0.5]
    set reference_x [expr {[dict get $diode ring_x1] + 0.8}]
    set reference [mos xref p 10 2 $reference_x [expr {$bias_y + 20.0}] 0 1]

    # mid strap runs across the shared ring, the two gate lines stay apart
    set mid_y [dict get $source drain_y]
    rect m2 [expr {[dict get $cascode right] - 0.1}] [expr {$mid_y - 0.21}] [expr {[dict get $source left] + 0.1}] [expr {$mid_y + 0.21}]
    set gate_y [dict get $source gate_y]

    # avdd from the source strap to the reference, the wells and the sheet
    set avdd_y [dict get $source source_y]
    rect m2 [expr {[dict get $source right] - 0.1}] [expr {$avdd_y - 0.21}] [expr {[dict get $reference left] + 0.1}] [expr {$avdd_y + 0.21}]
    set tie_x [tie $source right $avdd_y]
    tie $reference left $avdd_y
    rect m1 [expr {$tie_x - 0.16}] [expr {$avdd_y - 0.3}] [expr {$reference_x + 0.16}] [expr {$avdd_y + 0.3}]
    cut via1 [expr {($tie_x + $reference_x) / 2.0}] $avdd_y v
    set lane_x [expr {([lindex $columns 3] + [lindex $columns 4] + 21.4) / 2.0}]
    cut via2 [expr {$lane_x - 0.4}] $avdd_y
    cut via2 [expr {$lane_x + 0.4}] $avdd_y

    # cascode drain up to the out strap
    set out_x [expr {[dict get $follower ring_x1] + 1.6}]
    set cascode_y [dict get $cascode source_y]
    rect m2 [expr {$out_x - 0.2}] [expr {$cascode_y - 0.21}] [expr {[dict get $cascode left] + 0.1}] [expr {$cascode_y + 0.21}]
    rect m2 [expr {$out_x - 0.2}] [expr {$cascode_y - 0.21}] [expr {$out_x + 0.2}] [expr {$out_y + 0.21}]
    rect m2 [expr {[dict get $follower right] - 0.1}] [expr {$out_y - 0.21}] $inner [expr {$out_y + 0.21}]
    cut via2 $edge_x $out_y
    rect m3 $edge_x0 [expr {$out_y - 0.4}] $right [expr {$out_y + 0.4}]

    # diode connection, and the reference gate down to the ibuf strap and up to the wake timer
    # on m1, which crosses under the m2 lines of the gate, the cascode gate and out
    set stub_x [expr {$column_x + 1.47}]
    set ibuf_y [dict get $diode drain_y]
    set diode_bar [expr {[dict get $diode ring_y0] + 0.69}]
    rect m2 [expr {$stub_x - 0.2}] [expr {$diode_bar - 0.16}] [expr {$stub_x + 0.2}] $ibuf_y
    rect m1 [expr {$stub_x - 0.16}] [expr {$diode_bar - 0.13}] [expr {$stub_x + 0.16}] [expr {$diode_bar + 0.13}]
    cut via1 $stub_x $diode_bar
    set ibuf_x [expr {$reference_x + 1.96}]
    set reference_bar [expr {[dict get $reference ring_y0] + 0.69}]
    rect m2 [expr {$ibuf_x - 0.2}] $ibuf_y [expr {$ibuf_x + 0.2}] [expr {$reference_bar + 0.16}]
    rect m1 [expr {$ibuf_x - 0.16}] [expr {$reference_bar - 0.13}] [expr {$ibuf_x + 0.16}] [expr {$reference_bar + 0.13}]
    cut via1 $ibuf_x $reference_bar
    set wake_y [expr {$top + 0.6}]
    rect m1 [expr {$ibuf_x - 0.15}] [dict get $reference gate_y] [expr {$ibuf_x + 0.15}] [expr {$wake_y + 0.16}]
    rect m2 [expr {$ibuf_x - 0.2}] [expr {$wake_y - 0.21}] [expr {$ibuf_x + 0.2}] [expr {$wake_y + 0.21}]
    cut via1 $ibuf_x $wake_y

    # ref from the diode's source strap across the gap to the reference's drain strap
    set ref_x [expr {$reference_x - 0.4}]
    set ref_low [dict get $reference drain_y]
    set ref_high [dict get $diode source_y]
    rect m2 [expr {[dict get $diode right] - 0.1}] [expr {$ref_high - 0.21}] [expr {$ref_x + 0.2}] [expr {$ref_high + 0.21}]
    rect m2 [expr {$ref_x - 0.2}] [expr {$ref_low - 0.21}] [expr {[dict get $reference left] + 0.1}] [expr {$ref_low + 0.21}]
    rect m2 [expr {$ref_x - 0.2}] [expr {$ref_low - 0.21}] [expr {$ref_x + 0.2}] [expr {$ref_high + 0.21}]

    # source gate filter resistor, guard ring on avss
    set resistor_x [expr {[dict get $reference ring_x1] + 1.75}]
    set resistor_y [expr {$ibuf_y - 1.89}]
    # segments are 30.73 um long because extraction takes about 0.91 um off at each of the
    # four bends, which leaves the 150 um of the schematic
    box values ${resistor_x}um ${resistor_y}um ${resistor_x}um ${resistor_y}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrf w 0.35 l 30.73 nx 5 snake 1
    set ring_y [expr {$ibuf_y - 1.0}]
    tie [dict create ring_x0 $resistor_x] left $ring_y
    rect m1 [expr {$resistor_x - 0.16}] [expr {$ring_y - 0.3}] [expr {$resistor_x + 0.16}] [expr {$ring_y + 0.3}]
    cut via1 $resistor_x $ring_y v
    rect m2 [expr {$resistor_x - 0.2}] [expr {$y + 0.5}] [expr {$resistor_x + 0.2}] [expr {$ring_y + 0.3}]
    cut via2 $resistor_x [expr {$y + 0.8}]
    cut via2 $resistor_x [expr {$y + 1.6}]

    # ibuf from the diode drain through the resistor end to the right edge
    set end_x [expr {$resistor_x + 0.74}]
    rect m2 [expr {[dict get $diode right] - 0.1}] [expr {$ibuf_y - 0.21}] $inner [expr {$ibuf_y + 0.21}]
    rect m1 [expr {$end_x - 0.17}] [expr {$ibuf_y - 0.3}] [expr {$end_x + 0.17}] [expr {$ibuf_y + 0.3}]
    cut viali $end_x $ibuf_y
    cut via1 $end_x $ibuf_y
    cut via2 $edge_x $ibuf_y
    rect m3 $edge_x0 [expr {$ibuf_y - 0.4}] $right [expr {$ibuf_y + 0.4}]

    # gate net to the resistor end and the m4 bus at the right edge
    set gate_x [expr {[dict get $source gate_x1] - 0.2}]
    set route_y [expr {[dict get $source ring_y1] + 1.2}]
    rect m2 [expr {$gate_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$gate_x + 0.2}] [expr {$route_y + 0.2}]
    rect m2 [expr {$gate_x - 0.2}] [expr {$route_y - 0.2}] $inner [expr {$route_y + 0.2}]
    set end_x [expr {$resistor_x + 4.06}]
    set end_y [expr {$resistor_y + 30.215}]
    rect m1 [expr {$end_x - 0.17}] [expr {$end_y - 0.3}] [expr {$end_x + 0.17}] [expr {$end_y + 0.3}]
    cut viali $end_x $end_y
    cut via1 $end_x $end_y
    rect m2 [expr {$end_x - 0.2}] [expr {$end_y - 0.2}] [expr {$end_x + 0.2}] $route_y
    rect m3 $edge_x0 [expr {$route_y - 0.4}] $inner [expr {$route_y + 0.4}]
    stack $edge_x $route_y m2 m4
    rect m4 $edge_x0 $bus_y0 $inner [expr {$route_y + 0.4}]

    # cascode gate leg, diode below its reference
    set leg_diode [mos xcascode_diode p 20 12 $leg_x [expr {$y + 4.0}] 0 0.5]
    set leg_reference [mos xcascode_ref p 10 6 $leg_x [expr {[dict get $leg_diode ring_y1] + 0.8}] 0 1]
    rect li [expr {$leg_x - 0.085}] [dict get $leg_diode ring_y1] [expr {$leg_x + 0.085}] [dict get $leg_reference ring_y0]
    set stub_x [expr {$leg_x + 1.47}]
    set diode_top [dict get $leg_diode gate_y]
    set reference_bar [expr {[dict get $leg_reference ring_y0] + 0.69}]
    rect m2 [expr {$stub_x - 0.2}] [expr {$diode_top - 0.2}] [expr {$stub_x + 0.2}] [expr {$reference_bar + 0.16}]
    rect m1 [expr {$stub_x - 0.16}] [expr {$reference_bar - 0.13}] [expr {$stub_x + 0.16}] [expr {$reference_bar + 0.13}]
    cut via1 $stub_x $reference_bar
    set icascode_y [dict get $leg_diode drain_y]
    set diode_bar [expr {[dict get $leg_diode ring_y0] + 0.69}]
    rect m2 [expr {$stub_x - 0.2}] [expr {$diode_bar - 0.16}] [expr {$stub_x + 0.2}] $icascode_y
    rect m1 [expr {$stub_x - 0.16}] [expr {$diode_bar - 0.13}] [expr {$stub_x + 0.16}] [expr {$diode_bar + 0.13}]
    cut via1 $stub_x $diode_bar

    # cascode_mid around the diode's side
    set mid_x [expr {[dict get $leg_diode ring_x1] + 0.35}]
    set mid_low [dict get $leg_diode source_y]
    set mid_high [dict get $leg_reference drain_y]
    rect m2 [expr {[dict get $leg_diode right] - 0.1}] [expr {$mid_low - 0.21}] [expr {$mid_x + 0.2}] [expr {$mid_low + 0.21}]
    rect m2 [expr {[dict get $leg_reference right] - 0.1}] [expr {$mid_high - 0.21}] [expr {$mid_x + 0.2}] [expr {$mid_high + 0.21}]
    rect m2 [expr {$mid_x - 0.2}] [expr {$mid_low - 0.21}] [expr {$mid_x + 0.2}] [expr {$mid_high + 0.21}]

    # avdd to the reference's source and the ring, down an m4 line to the bottom strap
    set leg_avdd_y [dict get $leg_reference source_y]
    set leg_tie [tie $leg_reference right $leg_avdd_y]
    rect m1 [expr {$leg_tie - 0.16}] [expr {$leg_avdd_y - 0.3}] [expr {$leg_tie + 0.16}] [expr {$leg_avdd_y + 0.3}]
    cut via1 $leg_tie $leg_avdd_y v
    set avdd_x [expr {$leg_tie + 0.8}]
    rect m2 [expr {[dict get $leg_reference right] - 0.1}] [expr {$leg_avdd_y - 0.21}] [expr {$avdd_x + 0.25}] [expr {$leg_avdd_y + 0.21}]
    stack $avdd_x $leg_avdd_y m2 m4
    rect m4 [expr {$avdd_x - 0.4}] $y [expr {$avdd_x + 0.4}] [expr {$leg_avdd_y + 0.25}]

    # the cascode gate line climbs over the source, crosses above the bias column and comes
    # down the leg's left side to the diode's gate line
    set track_y [expr {($route_y + $out_y) / 2.0}]
    set climb_x [expr {[dict get $cascode gate_x1] - 0.2}]
    set cascode_gate_y [dict get $cascode gate_y]
    rect m2 [expr {$climb_x - 0.2}] [expr {$cascode_gate_y - 0.2}] [expr {$climb_x + 0.2}] [expr {$track_y + 0.2}]
    set down_x [expr {$inner + 0.5}]
    rect m2 [expr {$climb_x - 0.2}] [expr {$track_y - 0.2}] [expr {$down_x + 0.2}] [expr {$track_y + 0.2}]
    rect m2 [expr {$down_x - 0.2}] [expr {$diode_top - 0.21}] [expr {$down_x + 0.2}] [expr {$track_y + 0.2}]
    rect m2 [expr {$down_x - 0.2}] [expr {$diode_top - 0.21}] [dict get $leg_diode gate_x0] [expr {$diode_top + 0.21}]

    # icascode out along the diode's drain strap
    rect m2 [expr {[dict get $leg_diode right] - 0.1}] [expr {$icascode_y - 0.21}] $right [expr {$icascode_y + 0.21}]
    cut via2 $pin_x $icascode_y
    rect m3 $pin_x0 [expr {$icascode_y - 0.4}] $right [expr {$icascode_y + 0.4}]

    return [dict create \
        avdd [list m4 $x $y $right [expr {$y + 3.55}]] \
        avss [list m3 $x $y $right $strap_y1] \
        hold [list m3 [expr {$hold_x - 0.3}] [expr {$top - 0.7}] [expr {$hold_x + 0.3}] $top] \
        out [list m3 $edge_x0 [expr {$out_y - 0.4}] $right [expr {$out_y + 0.4}]] \
        ibuf [list m3 $edge_x0 [expr {$ibuf_y - 0.4}] $right [expr {$ibuf_y + 0.4}]] \
        riser [list $down_x $track_y] \
        icascode [list m3 $pin_x0 [expr {$icascode_y - 0.4}] $right [expr {$icascode_y + 0.4}]] \
        outline [list $x $y $right $top]]
}

# gate line of a pmos carried west to x, or the bottom bar of an nmos lifted to m2 and carried west
proc gate_west {device x} {
    set yg [dict get $device gate_y]
    rect m2 [expr {$x - 0.25}] [expr {$yg - 0.21}] [dict get $device gate_x0] [expr {$yg + 0.21}]
    return $yg
}

proc bar_west {device x} {
    set xb [expr {([dict get $device gate_x0] + [dict get $device gate_x1]) / 2.0}]
    set yb [clock_bar $device $xb]
    rect m2 [expr {$x - 0.25}] [expr {$yb - 0.21}] [expr {$xb + 0.25}] [expr {$yb + 0.21}]
    return $yb
}

# an inverter column: one gate riser on the west, one drain riser on the east
proc column {p n gate_track drain_track} {
    set gx [expr {[dict get $p ring_x0] - 0.2}]
    set yg [gate_west $p $gx]
    set yb [bar_west $n $gx]
    clock_wire $gx $yg $yb $yg $yb $gate_track
    set dx [dict get $n right]
    set yp [dict get $p drain_y]
    set yn [dict get $n drain_y]
    clock_wire $dx $yp $yn $yp $yn $drain_track
}

# Power-down and wake timer of the buffer, on the filter sheet's top edge above the right-hand
# tiles. x is 24.41 um west of the icascode riser, y the sheet's top. pmos row on the sheet's
# avdd, nmos row under an avss strap of its own, five m2 tracks between, timer capacitors west.
# ibuf comes up from the reference gate to an m2 line under the pmos row at y + 0.6.
proc draw_wake {x y} {
    set pt [expr {$y + 7.6}]
    set yn [expr {$pt + 2.05}]
    lassign [lmap dy {-0.1 0.46 1.02 1.58 2.14} {expr {$pt + $dy}}] t1 t2 t3 t4 t5

    # filter switch and its dummy share an n-well on ibuf, 2 um clear of the avdd well
    set dummy [mos xfilter_dummy p 3 1 [expr {$x + 0.77}] [expr {$pt - 5.02}]]
    set switch [mos xfilter_short p 4 2 [expr {$x + 3.46}] [expr {$pt - 6.02}]]

    # pmos row, tops in line, one avdd well across the icascode riser
    set lift [mos xshort_lift p 0.84 1 [expr {$x + 9.33}] [expr {$pt - 2.86}] 0 2]
    set short_p [mos xshort_gate p 0.84 1 [expr {$x + 13.52}] [expr {$pt - 2.86}]]
    set short_bp [mos xshort_bp p 1 1 [expr {$x + 16.21}] [expr {$pt - 3.02}]]
    set release_p [mos xrelease_p p 1 1 [expr {$x + 18.9}] [expr {$pt - 3.02}]]
    set ibuf_off [mos xibuf_off p 1 1 [expr {$x + 21.59}] [expr {$pt - 3.02}]]
    set icascode_off [mos xicascode_off p 1 1 [expr {$x + 24.6}] [expr {$pt - 3.02}]]
    set ramp [mos xwake_ramp p 0.84 1 [expr {$x + 27.29}] [expr {$pt - 2.86}] 0 2]
    set pdb_p [mos xbuffer_pdb_p p 2 1 [expr {$x + 31.48}] [expr {$pt - 4.02}]]

    # nmos row, bottoms in line
    set short_n [mos xshort_hold n 1 1 [expr {$x + 13.52}] $yn]
    set short_bn [mos xshort_bn n 1 1 [expr {$x + 16.21}] $yn]
    set release_n [mos xrelease_n n 1 1 [expr {$x + 18.9}] $yn]
    set reset [mos xwake_reset n 1 1 [expr {$x + 28.79}] $yn]
    set pdb_n [mos xbuffer_pdb_n n 1 1 [expr {$x + 31.48}] $yn]
    set clamp [mos xout_off n 2 1 [expr {$x + 34.17}] $yn]

    # timer capacitors, flipped so that their bottom plate strips face west
    foreach {name size dy} {xwake_c 20 11.1 xshort_c 5 4.2} {
        box values [expr {$x - 18.4}]um [expr {$y + $dy}]um [expr {$x - 18.4}]um [expr {$y + $dy}]um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
        sideways
    }
    rect m4 [expr {$x - 18.38}] [expr {$y + 4.26}] [expr {$x - 17.9}] [expr {$y + 11.16}]

    # avdd: the sheet carried up under the pmos row
    rect m3 [expr {$x + 8.8}] $y [expr {$x + 34.1}] [expr {$y + 2.0}]
    foreach device [list $lift $short_bp $release_p $ramp $pdb_p] {
        set sy [dict get $device source_y]
        clock_wire [clock_body $device left] $sy [expr {$y + 1.0}] $sy
    }
    foreach device [list $ibuf_off $icascode_off] {
        set sy [dict get $device source_y]
        clock_wire [dict get $device right] $sy [expr {$y + 1.0}] $sy
    }

    # avss strap over the nmos row, fed through the wake capacitor's bottom plate
    set strap_y [expr {$yn + 3.75}]
    rect m3 [expr {$x + 3.46}] $strap_y [expr {$x + 37.0}] [expr {$strap_y + 1.5}]
    foreach device [list $short_n $short_bn $release_n $reset $pdb_n $clamp] {
        set sy [dict get $device source_y]
        clock_wire [clock_body $device left] $sy [expr {$strap_y + 0.75}] $sy
    }

    # gate: both dummy straps and the switch's outer strips, down on m4 to the tile's top plate
    set sy [dict get $dummy source_y]
    set dy [dict get $dummy drain_y]
    rect m2 [dict get $dummy left] [expr {$dy - 0.21}] [dict get $dummy right] [expr {$sy + 0.21}]
    rect m2 [expr {[dict get $dummy right] - 0.1}] [expr {$sy - 0.21}] [expr {[dict get $switch left] + 0.1}] [expr {$sy + 0.21}]
    set gx [expr {$x + 1.84}]
    stack $gx $dy m2 m4
    rect m4 [expr {$gx - 0.3}] [expr {$y - 0.7}] [expr {$gx + 0.3}] [expr {$dy + 0.25}]

    # ibuf: switch drain strip and well, xibuf_off's drain
    set ibuf_y [expr {$y + 0.6}]
    set dy [dict get $switch drain_y]
    set tx [tie $switch right $dy]
    rect m1 [expr {$tx - 0.13}] [expr {$dy - 0.3}] [expr {$tx + 0.13}] [expr {$dy + 0.3}]
    cut via1 $tx $dy v
    rect m2 [expr {[dict get $switch right] - 0.1}] [expr {$dy - 0.21}] [expr {$x + 7.2}] [expr {$dy + 0.21}]
    rect m2 [expr {$x + 6.8}] [expr {$ibuf_y - 0.21}] [expr {$x + 7.2}] [expr {$dy + 0.21}]
    set dx [dict get $ibuf_off left]
    rect m2 [expr {$x + 6.8}] [expr {$ibuf_y - 0.21}] [expr {$dx + 0.2}] [expr {$ibuf_y + 0.21}]
    rect m2 [expr {$dx - 0.2}] [expr {$ibuf_y - 0.21}] [expr {$dx + 0.2}] [dict get $ibuf_off drain_y]

    # icascode: riser from the cascode gate line, lift and ramp gates, xicascode_off's drain
    set riser_x [expr {$x + 24.41}]
    foreach device [list $lift $ramp] {
        set gx [expr {[dict get $device ring_x0] - 0.2}]
        clock_wire $gx [gate_west $device $gx] $t1 [dict get $device gate_y] $t1
    }
    clock_track $t1 [expr {$x + 9.13}] [expr {$x + 27.09}]
    set dy [dict get $icascode_off drain_y]
    rect m2 [expr {$riser_x - 0.2}] [expr {$dy - 0.21}] [expr {[dict get $icascode_off left] + 0.2}] [expr {$dy + 0.21}]

    # lift
    set dy [dict get $lift drain_y]
    rect m2 [expr {[dict get $lift right] - 0.2}] [expr {$dy - 0.21}] [expr {[dict get $short_p left] + 0.2}] [expr {$dy + 0.21}]

    # short, short_b, release, wake and pdb
    column $short_p $short_n $t5 $t2
    column $short_bp $short_bn $t2 $t3
    column $release_p $release_n $t4 $t5
    column $pdb_p $pdb_n $t3 $t2
    set wake_x [dict get $ramp right]
    clock_wire $wake_x [dict get $ramp drain_y] [dict get $reset drain_y] [dict get $ramp drain_y] [dict get $reset drain_y] $t4
    set gx [expr {[dict get $ibuf_off ring_x0] - 0.2}]
    clock_wire $gx [gate_west $ibuf_off $gx] $t2 [dict get $ibuf_off gate_y] $t2
    foreach {device track} [list $icascode_off $t2 $switch $t2 $dummy $t3] {
        set gx [expr {([dict get $device gate_x0] + [dict get $device gate_x1]) / 2.0}]
        clock_wire $gx [dict get $device gate_y] $track [dict get $device gate_y] $track
    }
    clock_track $t2 [expr {$x - 10.0}] [expr {[dict get $short_bp ring_x0] - 0.2}]
    clock_track $t2 [expr {[dict get $ibuf_off ring_x0] - 0.2}] [dict get $pdb_n right]
    clock_track $t3 [expr {$x + 1.835}] [dict get $short_bn right]
    clock_track $t4 [expr {$x - 5.0}] $wake_x
    clock_track $t5 [expr {[dict get $short_p ring_x0] - 0.2}] [dict get $release_n right]

    # timer capacitor top plates from the short and wake tracks
    stack [expr {$x - 10.0}] $t2 m2 m4
    rect m4 [expr {$x - 12.5}] [expr {$t2 - 0.3}] [expr {$x - 9.75}] [expr {$t2 + 0.3}]
    stack [expr {$x - 5.0}] $t4 m2 m4
    rect m4 [expr {$x - 5.3}] [expr {$t4 - 0.25}] [expr {$x - 4.7}] [expr {$y + 12.1}]

    # pd to the reset, inverter and clamp gates
    foreach device [list $reset $clamp] {
        set gx [expr {[dict get $device ring_x0] - 0.2}]
        set yb [bar_west $device $gx]
        clock_wire $gx $yb $t3 $yb $t3
    }
    set pd_x [expr {$x + 37.61}]
    clock_track $t3 [expr {[dict get $reset ring_x0] - 0.2}] $pd_x

    return [dict create icascode [list $riser_x [expr {$t1 + 0.21}]] \
        out [list [expr {[dict get $clamp ring_x0] + 1.3}] [dict get $clamp drain_y]] \
        pd [list $pd_x $t3] \
        strip [list [expr {$x - 18.38}] [expr {$x - 17.9}]]]
}

# The gates sit at the origin with the hold axis at x = 14.74. The clock sharpener is north-west
# of them, and the buffer is below the hold capacitor with its follower gate on the axis.
# Supplies come down two trunks on the west edge. The buffer's wake timer sits east of the hold
# capacitor on the buffer's top edge, and pd reaches it over the top of the clock.
proc draw_core {} {
    load wurch_core -force
    set gates [draw_gates 0 0]
    set clock [draw_clock -43.54 9.0]
    set buffer [draw_buffer -43.09 -77.5]
    set axis [dict get $gates axis]
    set west -53.66
    set east [dict get $gates east]

    # phi and phib side by side to the sampling gate
    lassign [lrange [dict get $clock phi] 1 end] x0 y0 x1 y1
    set phi_y [expr {($y0 + $y1) / 2.0}]
    lassign [dict get $gates phi] gx0 gx1 gate_y
    rect m3 $x1 [expr {$phi_y - 0.48}] 3.8 [expr {$phi_y + 0.48}]
    rect m3 3.4 [expr {$gate_y - 0.2}] 3.8 [expr {$phi_y + 0.48}]
    cut via2 3.6 $gate_y
    rect m2 3.4 [expr {$gate_y - 0.21}] $gx0 [expr {$gate_y + 0.21}]
    lassign [lrange [dict get $clock phib] 1 end] x0 y0 x1 y1
    set phib_y [expr {($y0 + $y1) / 2.0}]
    lassign [dict get $gates phib] gx0 gx1 gate_y
    rect m3 $x1 [expr {$phib_y - 0.2}] 3.1 [expr {$phib_y + 0.2}]
    rect m3 2.7 [expr {$gate_y - 0.2}] 3.1 [expr {$phib_y + 0.2}]
    cut via2 2.9 $gate_y
    rect m2 $gx1 [expr {$gate_y - 0.21}] 3.1 [expr {$gate_y + 0.21}]

    # hold down the axis to the follower gate, clear of the capacitor
    set hold_pin [dict get $buffer hold]
    set hold_y [expr {([lindex $hold_pin 2] + [lindex $hold_pin 4]) / 2.0}]
    rect m4 [expr {$axis - 0.5}] [expr {$hold_y - 0.2}] [expr {$axis + 0.5}] -2.3
    cut via3 $axis $hold_y

    # wake timer on the buffer's top edge: icascode up from the cascode gate line, out down
    # from the clamp, avss from the gate rail to the wake capacitor's strip
    lassign [dict get $buffer riser] riser_x riser_y
    set wake [draw_wake [expr {$riser_x - 24.41}] [lindex [dict get $buffer outline] 3]]
    lassign [dict get $wake icascode] x0 y1
    rect m2 [expr {$x0 - 0.2}] [expr {$riser_y - 0.2}] [expr {$x0 + 0.2}] $y1
    lassign [dict get $wake out] x0 y0
    set out_pin [dict get $buffer out]
    clock_wire $x0 $y0 [expr {([lindex $out_pin 2] + [lindex $out_pin 4]) / 2.0}] $y0
    lassign [dict get $gates avss] r0 r1
    rect m4 $east $r0 [lindex [dict get $wake strip] 1] $r1

    # pd over the top of the clock, down to the clock's column and the wake timer
    lassign [dict get $clock pd] x0 pd_y
    lassign [dict get $wake pd] x1 y0
    rect m3 $west [expr {$pd_y - 0.2}] [expr {$x1 + 0.2}] [expr {$pd_y + 0.2}]
    clock_wire $x1 $y0 $pd_y $y0

    # avss: west trunk on m4, joined to the gate rail, the clock's top strap and the buffer's strap
    lassign [dict get $gates avss] r0 r1
    rect m4 $west $r0 [dict get $gates west] $r1
    lassign [lrange [dict get $clock avss] 1 end] x0 y0 x1 y1
    rect m4 $west [expr {$y0 + 0.2}] [expr {$x0 + 2.0}] [expr {$y1 - 0.2}]
    foreach dx {0.5 1.5} {cut via3 [expr {$x0 + $dx}] [expr {($y0 + $y1) / 2.0}]}
    set bottom [lindex [dict get $buffer outline] 1]
    rect m4 $west $bottom [expr {$west + 1.0}] [expr {$y1 - 0.2}]
    rect m3 $west $bottom [lindex [dict get $buffer outline] 0] [expr {$bottom + 1.9}]
    cut via3 [expr {$west + 0.5}] [expr {$bottom + 0.95}]

    # avdd: west trunk on m3 from the clock's bottom strap to the buffer's m4 strap
    lassign [lrange [dict get $clock avdd] 1 end] x0 y0 x1 y1
    lassign [dict get $gates avdd] r0 r1
    rect m4 [expr {$west + 1.6}] $r0 [dict get $gates west] $r1
    for {set vx [expr {$x0 + 1.0}]} {$vx < [dict get $gates west] - 0.5} {set vx [expr {$vx + 2.0}]} {
        cut via3 $vx [expr {($r0 + $r1) / 2.0}]
    }
    set trunk [expr {$west + 1.6}]
    rect m3 $trunk $y0 $x0 $y1
    rect m3 $trunk [expr {$bottom + 2.6}] [expr {$trunk + 0.6}] $y1
    rect m4 $trunk [expr {$bottom + 2.6}] [lindex [dict get $buffer outline] 0] [expr {$bottom + 3.5}]
    cut via3 [expr {$trunk + 0.3}] [expr {$bottom + 3.05}]

    # inputs and clock out to the core's edges
    set in_y [dict get $gates in_y]
    rect m2 $west [expr {$in_y - 0.21}] [dict get $gates west] [expr {$in_y + 0.21}]
    lassign [lrange [dict get $clock clk] 1 end] x0 y0 x1 y1
    rect m3 $west $y0 $x1 $y1

    # ports, in the order of the schematic, and the inner nets that benches probe
    pin avdd m3 $trunk [expr {$bottom + 5.0}] [expr {$trunk + 0.6}] [expr {$bottom + 6.0}]
    pin avss m4 $west [expr {$bottom + 5.0}] [expr {$west + 1.0}] [expr {$bottom + 6.0}]
    pin pd m3 $west [expr {$pd_y - 0.2}] [expr {$west + 0.6}] [expr {$pd_y + 0.2}]
    pin in m2 $west [expr {$in_y - 0.21}] [expr {$west + 0.6}] [expr {$in_y + 0.21}]
    pin inb m2 [expr {$east - 0.6}] [expr {$in_y - 0.21}] $east [expr {$in_y + 0.21}]
    set inbt_y [dict get $gates inbt_y]
    pin inbt m2 [expr {$east - 0.6}] [expr {$inbt_y - 0.21}] $east [expr {$inbt_y + 0.21}]
    pin clk m3 $west $y0 [expr {$west + 0.6}] $y1
    pin ibuf {*}[dict get $buffer ibuf]
    pin icascode {*}[dict get $buffer icascode]
    pin out {*}[dict get $buffer out]
    foreach {name layer x0 y0 x1 y1} [list hold m4 [expr {$axis - 0.5}] -10 [expr {$axis + 0.5}] -9 \
            phi m3 3.4 12 3.8 12.5 phib m3 2.7 12 3.1 12.5] {
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        label $name c $layer
    }
}

if {[catch {
    draw_core
    gds write build/layout/wurch_core.gds
} message]} {
    puts stderr "wurch_core: $message"
    exit 1
}
quit -noprompt
