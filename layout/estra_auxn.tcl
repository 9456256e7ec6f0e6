# ESTRA AuxN layout

load estra_auxn -silent

namespace eval auxn {
    variable cells
    array set cells {}
}

# paint a rectangle given in um
proc auxn::rect {layer x1 y1 x2 y2} {
    set xa [format %.3fum [expr {min($x1, $x2)}]]
    set xb [format %.3fum [expr {max($x1, $x2)}]]
    set ya [format %.3fum [expr {min($y1, $y2)}]]
    set yb [format %.3fum [expr {max($y1, $y2)}]]
    box $xa $ya $xb $yb
    paint $layer
}

# map a side 1 x coordinate onto the given side
proc auxn::mirror {side x} {
    return [expr {$side == 1 ? $x : 150.0 - $x}]
}

# draw a horizontal or vertical wire of the given width
proc auxn::hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc auxn::vwire {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# place one contact with landing pads on both layers
proc auxn::contact {cut size pad lower upper x y} {
    set p [expr {$pad / 2.0}]
    set c [expr {$size / 2.0}]
    rect $lower [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $upper [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $cut [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

proc auxn::mcon {x y} { contact mcon 0.17 0.29 li m1 $x $y }
proc auxn::via1 {x y} { contact via1 0.26 0.38 m1 m2 $x $y }
proc auxn::via2 {x y} { contact via2 0.28 0.4 m2 m3 $x $y }
proc auxn::via3 {x y} { contact via3 0.32 0.44 m3 m4 $x $y }

# stack from metal1 up to metal3
proc auxn::via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# stack from metal2 up to metal4 on a metal3 pad of legal area
proc auxn::via23 {x y} {
    via2 $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# place a kit device with its origin at x y, one generated cell for each parameter set
proc auxn::device {name type x y args} {
    variable cells
    set key "$type $args"
    if {![info exists cells($key)]} {
        box 0um 0um 0um 0um
        magic::gencell sky130::$type $name {*}$args
        set cells($key) [instance list celldef $name]
        select cell $name
        delete
    }
    getcell $cells($key) child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

# draw a tap ring on the rectangle through the centre of its sides
proc auxn::ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    set h 0.085
    foreach side [list \
            [list [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}] x] \
            [list [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}] x] \
            [list [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}] y] \
            [list [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}] y]] {
        lassign $side a b c d dir
        rect li $a $b $c $d
        if {$dir eq "x"} {
            rect $cont [expr {$a + 0.3}] $b [expr {$c - 0.3}] $d
        } else {
            rect $cont $a [expr {$b + 0.3}] $c [expr {$d - 0.3}]
        }
        rect $diff $a $b $c $d
    }
}

# draw a straight tap line, horizontal or vertical
proc auxn::tapline {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    set h 0.085
    if {$y1 == $y2} {
        rect li $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
        rect $cont [expr {$x1 + 0.3}] [expr {$y1 - $h}] [expr {$x2 - 0.3}] [expr {$y1 + $h}]
        rect $diff $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    } else {
        rect li [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
        rect $cont [expr {$x1 - $h}] [expr {$y1 + 0.3}] [expr {$x1 + $h}] [expr {$y2 - 0.3}]
        rect $diff [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    }
}

# label a port on a patch of metal
proc auxn::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# draw the two nested regulators of one side, given in side 1 coordinates
# The NMOS row holds the PMOS-cascode pair and the NMOS-cascode load, the PMOS row above it
# the NMOS-cascode pair, its tail and the PMOS-cascode load, so that each load column meets its
# pair column on one straight metal1 line.
proc auxn::regulators {side} {
    set m [list mirror $side]
    array set track [dict get {
        1 {c 41.0 ncas 50.5 pcas 63.4 f 83.5 fend 58.3 tail 45.005}
        2 {c 40.0 ncas 51.3 pcas 62.6 f 82.5 fend 30.0 tail 50.165}
    } $side]
    set left [expr {min([{*}$m 13.4], [{*}$m 28.5])}]
    set right [expr {max([{*}$m 13.4], [{*}$m 28.5])}]

    # place the rows
    device xmpa${side}_xmpb${side} sky130_fd_pr__nfet_01v8 [{*}$m 19.0] 44.0 \
        w 0.5 l 4 nf 2 guard 0 topc 0 botc 1
    device xmnm${side}_xmno${side} sky130_fd_pr__nfet_01v8_lvt [{*}$m 25.6] 44.0 \
        w 2 l 1 nf 2 guard 0 topc 0 botc 1
    device xmpm${side}_xmpo${side} sky130_fd_pr__pfet_01v8_lvt [{*}$m 16.0] 51.96 \
        w 2 l 1 nf 2 guard 0 topc 1 botc 0
    device xmnt${side} sky130_fd_pr__pfet_01v8 [{*}$m 20.8] 51.96 \
        w 2 l 2 nf 1 guard 0 topc 1 botc 0
    device xmna${side}_xmnb${side} sky130_fd_pr__pfet_01v8 [{*}$m 25.6] 52.96 \
        w 4 l 1 nf 2 guard 0 topc 1 botc 0

    # ring the NMOS row on vss
    ring p $left 41.9 $right 46.3
    vwire m1 [{*}$m 13.4] 2.5 46.745 0.29
    via1 [{*}$m 13.4] 2.5
    foreach y {42.6 44.1 45.6} { mcon [{*}$m 13.4] $y }

    # ring the PMOS row on vdd
    rect nwell [expr {$left - 0.4}] 48.9 [expr {$right + 0.4}] 56.7
    ring n $left 49.3 $right 56.3
    vwire m1 [{*}$m 13.4] 49.155 87.69 0.29
    via1 [{*}$m 13.4] 87.5
    foreach y {50.3 51.8 53.3 54.8} { mcon [{*}$m 13.4] $y }

    # join the pair gates to reffold and f
    vwire m1 [{*}$m 16.85] 38.41 43.6
    via1 [{*}$m 16.85] 38.6
    vwire m1 [{*}$m 21.1] 42.41 43.6
    via12 [{*}$m 21.1] 42.6
    vwire m3 [{*}$m 21.1] 42.6 $track(f) 0.4
    via2 [{*}$m 21.1] $track(f)
    hwire m2 $track(f) [{*}$m 20.9] [{*}$m $track(fend)]

    # take the pair tail down to its current source
    vwire m1 [{*}$m 19.0] 44.3 47.19
    via1 [{*}$m 19.0] 47.0
    hwire m2 47.0 [{*}$m 18.81] [{*}$m 28.9]
    via2 [{*}$m 28.7] 47.0
    vwire m3 [{*}$m 28.7] 36.2 47.0 0.4
    via2 [{*}$m 28.7] 36.2
    hwire m2 36.2 [{*}$m 28.5] [{*}$m $track(tail)]

    # tie the NMOS load as a diode, its source to the ring
    rect m1 [{*}$m 24.195] 42.765 [{*}$m 26.725] 42.995
    rect m1 [{*}$m 24.195] 42.765 [{*}$m 24.425] 43.2
    vwire m1 [{*}$m 25.6] 45.0 46.3
    mcon [{*}$m 25.6] 46.3

    # tie the PMOS load as a diode, its source and the tail source to the ring
    rect m1 [{*}$m 14.595] 52.985 [{*}$m 17.125] 53.215
    rect m1 [{*}$m 14.595] 52.7 [{*}$m 14.825] 53.215
    foreach x {16.0 19.655} {
        vwire m1 [{*}$m $x] 49.3 50.9
        mcon [{*}$m $x] 49.3
    }

    # join the mirror columns of both rows
    foreach x {14.71 24.31 26.89} {
        vwire m1 [{*}$m $x] 44.3 50.9
    }

    # run pcas from both drains to its track
    vwire m1 [{*}$m 17.29] 48.11 50.9
    vwire m1 [{*}$m 23.29] 44.3 48.49
    via1 [{*}$m 17.29] 48.3
    via1 [{*}$m 23.29] 48.3
    hwire m2 48.3 [{*}$m 17.1] [{*}$m 28.9]
    via2 [{*}$m 28.7] 48.3
    vwire m3 [{*}$m 28.7] 48.3 $track(pcas) 0.4
    via2 [{*}$m 28.7] $track(pcas)
    hwire m2 $track(pcas) [{*}$m 28.5] [{*}$m 30.2]

    # join the NMOS-cascode tail
    foreach x {21.945 25.6} {
        vwire m1 [{*}$m $x] 49.51 50.9
        via1 [{*}$m $x] 49.7
    }
    hwire m2 49.7 [{*}$m 21.945] [{*}$m 25.6]

    # run ncas onto its track
    via1 [{*}$m 26.89] $track(ncas)
    hwire m2 $track(ncas) [{*}$m 26.7] [{*}$m 30.2]

    # gate the PMOS row from refload, c and pbias
    vwire m1 [{*}$m 24.95] 55.0 86.79
    via1 [{*}$m 24.95] 86.6
    vwire m1 [{*}$m 26.3] 55.0 57.09
    via1 [{*}$m 26.3] 56.9
    hwire m2 56.9 [{*}$m 26.11] [{*}$m 28.0]
    via2 [{*}$m 27.8] 56.9
    vwire m3 [{*}$m 27.8] $track(c) 56.9 0.4
    via2 [{*}$m 27.8] $track(c)
    hwire m2 $track(c) [{*}$m 27.6] [{*}$m 30.2]
    vwire m1 [{*}$m 20.8] 53.0 64.39
    via1 [{*}$m 20.8] 64.2
    hwire m2 64.2 [{*}$m 20.6] [{*}$m 30.2]

    # hang the regulator capacitors on vss
    # Each bottom plate has its own metal3 strap down to the vss plate of the shunt bank, because
    # a strap between two units would sit within the MIM spacing of the other unit.
    foreach {name x net} [list xcn$side 34.3 ncas xcp$side 42.5 pcas] {
        set xc [{*}$m $x]
        device $name sky130_fd_pr__cap_mim_m3_1 $xc 45.7 w 5 l 5
        vwire m4 [expr {$xc - 0.73}] 47.9 $track($net) 0.4
        via23 [expr {$xc - 0.73}] $track($net)
    }
    vwire m3 [{*}$m 34.3] 27.8 43.2 0.4
    vwire m3 [{*}$m 42.0] 27.8 43.2 0.4
}

namespace eval auxn {

    # rails and pins
    pin vss m2 0 0 150 2
    pin vdd m2 0 88 150 90
    rect m2 1.5 2 148.5 3
    rect m2 1.5 87 148.5 88
    pin y1 m2 0 74.5 3 75.5
    pin g1 m2 0 64.5 3 65.5
    pin vref m2 0 44.5 3 45.5
    pin ibias m2 0 34.5 3 35.5
    pin y2 m2 147 74.5 150 75.5
    pin g2 m2 147 64.5 150 65.5

    # fold and cascode row
    # Both rows share one line of 20 um fingers: fold halves at the ends, the cascodes between.
    # Each list entry is name, x, side (1 left or 2 right) and the nets of drain and gate track.
    set yp 75.32
    set fold {
        xmp1_a 57.75 1 f1 xmfs_a 62.91 1 fold xmp2_a 60.33 1 f2
        xmp1_b 92.25 2 f1 xmfs_b 87.09 2 fold xmp2_b 89.67 2 f2
    }
    set cascode {
        xmpc1_a 70.175 1 f1 g1 pcas1 xmpc2_a 72.105 1 f2 g2 pcas2 xmfc_a 74.035 1 fold shunt fcas
        xmpc1_b 79.825 2 f1 g1 pcas1 xmpc2_b 77.895 2 f2 g2 pcas2 xmfc_b 75.965 2 fold shunt fcas
    }
    array set track {f1 83.5 f2 82.5 fold 81.5 g1 79.5 g2 78.5 shunt 77.5 pbias 64.2 pcas1 63.4 pcas2 62.6 fcas 61.8}

    foreach {name x side net} $fold {
        device $name sky130_fd_pr__pfet_01v8 $x $yp w 20 l 1 nf 1 guard 0 topc 0 botc 1
        set outer [expr {$side == 1 ? $x - 0.645 : $x + 0.645}]
        set inner [expr {$side == 1 ? $x + 0.645 : $x - 0.645}]
        vwire m1 $outer 85.4 87.5
        via1 $outer 87.5
        via1 $inner $track($net)
        vwire m1 $x $track(pbias) 65.2
        via1 $x $track(pbias)
    }
    foreach {name x side source drain gate} $cascode {
        device $name sky130_fd_pr__pfet_01v8_lvt $x $yp w 20 l 0.35 nf 1 guard 0 topc 0 botc 1
        set outer [expr {$side == 1 ? $x - 0.32 : $x + 0.32}]
        set inner [expr {$side == 1 ? $x + 0.32 : $x - 0.32}]
        via1 $outer $track($source)
        via1 $inner $track($drain)
        vwire m1 $x $track($gate) 65.2
        via1 $x $track($gate)
    }

    # tie the dummies of the fold and cascode row to vdd
    foreach {name x} {dp1 55.17 dp2 65.49 dp3 84.51 dp4 94.83} {
        device $name sky130_fd_pr__pfet_01v8 $x $yp w 20 l 1 nf 1 guard 0 topc 0 botc 1
        rect m1 [expr {$x - 0.76}] 65.065 [expr {$x + 0.76}] 65.8
        foreach strip [list [expr {$x - 0.645}] [expr {$x + 0.645}]] {
            vwire m1 $strip 85.4 87.5
            via1 $strip 87.5
        }
    }
    foreach {name x} {dc1 68.245 dc2 81.755} {
        device $name sky130_fd_pr__pfet_01v8_lvt $x $yp w 20 l 0.35 nf 1 guard 0 topc 0 botc 1
        rect m1 [expr {$x - 0.435}] 65.065 [expr {$x + 0.435}] 65.8
        foreach strip [list [expr {$x - 0.32}] [expr {$x + 0.32}]] {
            vwire m1 $strip 85.4 87.5
            via1 $strip 87.5
        }
    }

    # bias the PMOS mirror from xmbp
    device xmbp sky130_fd_pr__pfet_01v8 52.0 82.32 w 6 l 1 nf 1 guard 0 topc 0 botc 1
    vwire m1 51.355 85.4 87.5
    via1 51.355 87.5
    rect m1 51.52 79.065 52.76 79.295
    rect m1 52.53 79.065 52.76 79.8
    vwire m1 52.0 $track(pbias) 79.2
    via1 52.0 $track(pbias)

    # mirror the fold regulator load
    device xmfm_xmfo sky130_fd_pr__pfet_01v8_lvt 97.9 84.32 w 2 l 1 nf 2 guard 0 topc 0 botc 1
    vwire m1 97.9 85.4 87.5
    via1 97.9 87.5
    rect m1 96.495 83.065 98.9 83.295
    rect m1 96.495 83.065 96.725 83.8
    vwire m1 97.9 79.8 83.2
    via12 97.9 80.0
    via1 99.19 84.5
    hwire m2 84.5 99.0 102.8
    via2 102.6 84.5

    # load the reference branch of xrl
    device xmrl sky130_fd_pr__pfet_01v8 101.0 83.32 w 4 l 1 nf 1 guard 0 topc 0 botc 1
    vwire m1 100.355 85.4 87.5
    via1 100.355 87.5
    vwire m1 101.645 85.4 86.79
    via1 101.645 86.6
    vwire m1 101.0 $track(pbias) 81.2
    via1 101.0 $track(pbias)

    # tap the PMOS well to vdd
    rect nwell 49.1 60.4 103.9 86.7
    ring n 49.6 60.9 103.4 86.2
    foreach x {50.5 75.0 102.8} {
        mcon $x 86.2
        vwire m1 $x 86.1 87.5 0.29
        via1 $x 87.5
    }

    # run the tracks of the fold and cascode row
    hwire m2 $track(f1) 58.2 91.8
    hwire m2 $track(f2) 60.8 120.0
    hwire m2 $track(fold) 63.3 86.7
    hwire m2 $track(g1) 65.3 79.7
    hwire m2 $track(g2) 72.2 84.7
    hwire m2 $track(shunt) 74.1 75.9
    hwire m2 $track(pbias) 30.0 120.0
    hwire m2 $track(pcas1) 30.0 80.0
    hwire m2 $track(pcas2) 71.9 120.0
    hwire m2 $track(fcas) 73.8 102.8
    hwire m2 86.6 8.0 146.0

    # input row
    set yi 54.855
    array set track {in_f1 55.7 in_f2 54.9 in_fold 54.1 p 52.1 y1 57.8 y2 58.6 vref 59.4}
    set input {
        xmi1_a 69.8 1 in_f1 y1 xmi2_a 71.88 1 in_f2 y2 xmr_a 73.96 1 in_fold vref
        xmi1_b 80.2 2 in_f1 y1 xmi2_b 78.12 2 in_f2 y2 xmr_b 76.04 2 in_fold vref
    }
    foreach {name x side drain gate} $input {
        device $name sky130_fd_pr__nfet_01v8 $x $yi w 3 l 0.5 nf 1 guard 0 topc 1 botc 0
        set outer [expr {$side == 1 ? $x - 0.395 : $x + 0.395}]
        set inner [expr {$side == 1 ? $x + 0.395 : $x - 0.395}]
        vwire m1 $outer 51.91 53.3
        via1 $outer $track(p)
        via1 $inner $track($drain)
        vwire m1 $x 56.45 [expr {$track($gate) + 0.19}]
        via1 $x $track($gate)
    }
    foreach {name x bridge} {di1 67.72 66.3 di2 82.28 83.7} {
        device $name sky130_fd_pr__nfet_01v8 $x $yi w 3 l 0.5 nf 1 guard 0 topc 1 botc 0
        rect m1 [expr {$x - 0.51}] 55.9 [expr {$x + 0.51}] 56.59
        set outer [expr {$x < 75 ? $x - 0.395 : $x + 0.395}]
        rect li [expr {min($bridge, $outer)}] 54.55 [expr {max($bridge, $outer)}] 54.85
    }
    hwire m2 $track(in_f1) 66.8 80.0
    hwire m2 $track(in_f2) 71.7 83.2
    hwire m2 $track(in_fold) 72.8 76.3
    hwire m2 $track(p) 63.4 80.8
    hwire m2 $track(y1) 3.0 80.4
    hwire m2 $track(y2) 71.7 147.0
    hwire m2 $track(vref) 3.0 76.3

    # NMOS cascode row
    set yc 44.155
    array set track {nc_g1 47.5 nc_g2 46.5 c1 41.0 c2 40.0 ncas1 50.5 ncas2 51.3}
    set ncascode {
        xmnc1_a 71.88 1 c1 nc_g1 ncas1 xmnc2_a 73.96 1 c2 nc_g2 ncas2
        xmnc1_b 78.12 2 c1 nc_g1 ncas1 xmnc2_b 76.04 2 c2 nc_g2 ncas2
    }
    foreach {name x side source drain gate} $ncascode {
        device $name sky130_fd_pr__nfet_01v8_lvt $x $yc w 10 l 0.5 nf 1 guard 0 topc 1 botc 0
        set outer [expr {$side == 1 ? $x - 0.395 : $x + 0.395}]
        set inner [expr {$side == 1 ? $x + 0.395 : $x - 0.395}]
        via1 $outer $track($source)
        via1 $inner $track($drain)
        vwire m1 $x 49.25 [expr {$track($gate) + 0.19}]
        via1 $x $track($gate)
    }
    foreach {name x bridge} {dn1 69.8 66.3 dn2 80.2 83.7} {
        device $name sky130_fd_pr__nfet_01v8_lvt $x $yc w 10 l 0.5 nf 1 guard 0 topc 1 botc 0
        rect m1 [expr {$x - 0.51}] 48.7 [expr {$x + 0.51}] 49.39
        set outer [expr {$x < 75 ? $x - 0.395 : $x + 0.395}]
        rect li [expr {min($bridge, $outer)}] 44.0 [expr {max($bridge, $outer)}] 44.3
    }
    hwire m2 $track(nc_g1) 65.3 77.9
    hwire m2 $track(nc_g2) 74.1 84.7
    hwire m2 $track(c1) 30.0 78.7
    hwire m2 $track(c2) 73.4 120.0
    hwire m2 $track(ncas1) 30.0 78.3
    hwire m2 $track(ncas2) 73.8 120.0

    # bias row
    # Every device here has its gate pad at y 37.36 on one ibias bar; the sink dummies turn their pads down.
    array set track {s_c1 36.0 s_c2 35.0 s_shunt 34.0 vss 27.5 reffold 38.6}
    set sinks {
        xmn1_a 66.05 1 s_c1 xmn2_a 69.63 1 s_c2 xmfn_a 73.21 1 s_shunt
        xmn1_b 83.95 2 s_c1 xmn2_b 80.37 2 s_c2 xmfn_b 76.79 2 s_shunt
    }
    foreach {name x side drain} $sinks {
        device $name sky130_fd_pr__nfet_01v8 $x 33.355 w 8 l 2 nf 1 guard 0 topc 1 botc 0
        set outer [expr {$side == 1 ? $x - 1.145 : $x + 1.145}]
        set inner [expr {$side == 1 ? $x + 1.145 : $x - 1.145}]
        vwire m1 $outer 27.31 29.3
        via1 $outer $track(vss)
        via1 $inner $track($drain)
    }
    foreach {name x} {ds1 62.47 ds2 87.53} {
        device $name sky130_fd_pr__nfet_01v8 $x 33.045 w 8 l 2 nf 1 guard 0 topc 0 botc 1
        rect m1 [expr {$x - 1.26}] 27.31 [expr {$x + 1.26}] 29.5
        via1 [expr {$x - 1.145}] $track(vss)
        via1 [expr {$x + 1.145}] $track(vss)
    }
    # name, x, width, length, origin y, source strip, drain strip
    set bias {
        xmpt1 47.15 2 4 36.355 49.295 45.005
        xmrf 51.73 4 2 35.355 52.875 50.585
        xmbn 55.31 6 2 34.355 56.455 54.165
        xmb 58.89 20 2 27.355 57.745 60.035
        xmft 92.11 2 4 36.355 89.965 94.255
        xmpt2 97.69 2 4 36.355 95.545 99.835
    }
    foreach {name x w l y source drain} $bias {
        device $name sky130_fd_pr__nfet_01v8 $x $y w $w l $l nf 1 guard 0 topc 1 botc 0
        set bottom [expr {$y - $w / 2.0 - 0.155}]
        if {$bottom > 27.5} {
            vwire m1 $source 27.31 [expr {$bottom + 0.1}]
        }
        via1 $source $track(vss)
    }
    rect m1 45.17 37.36 99.67 37.59
    rect m1 59.92 36.9 60.15 37.59
    via1 50.585 36.2
    vwire m2 50.585 36.0 38.8 0.4
    via12 54.165 36.2
    vwire m3 54.165 36.0 64.4 0.4
    via2 54.165 $track(pbias)
    via1 94.255 36.2
    hwire m2 36.2 94.0 96.2
    via2 96.0 36.2
    via1 45.005 36.2
    via1 99.835 36.2
    hwire m2 $track(s_c1) 66.9 83.1
    hwire m2 $track(s_c2) 70.6 81.7
    hwire m2 $track(s_shunt) 74.1 75.9
    hwire m2 $track(vss) 44.5 101.8
    hwire m2 $track(reffold) 8.0 140.0

    # CASFVF shunt device
    device xmsh sky130_fd_pr__nfet_01v8 63.0 47.845 w 6 l 1 nf 1 guard 0 topc 0 botc 1
    vwire m1 63.0 43.31 44.75
    via1 63.0 43.5
    hwire m2 43.5 62.8 75.2
    vwire m1 63.645 50.9 52.29
    via1 63.645 $track(p)
    rect li 60.8 47.0 62.44 47.3

    # fold regulator pair
    device xmfa_xmfb sky130_fd_pr__nfet_01v8 96.0 47.595 w 0.5 l 4 nf 2 guard 0 topc 0 botc 1
    vwire m1 91.71 47.9 49.69
    via1 91.71 49.5
    hwire m2 49.5 91.5 98.1
    via2 97.9 49.5
    vwire m1 96.0 47.9 48.79
    via12 96.0 48.6
    vwire m3 96.0 36.0 48.8 0.4
    vwire m1 100.29 47.9 50.69
    via1 100.29 50.5
    hwire m2 50.5 100.1 102.8
    via2 102.6 50.5
    vwire m1 93.855 38.41 47.2
    via1 93.855 $track(reffold)
    vwire m1 98.145 45.31 47.2
    via1 98.145 45.5
    hwire m2 45.5 72.8 98.35

    # tap the NMOS rows to vss
    ring p 43.8 16.5 106.2 38.2
    ring p 43.8 38.2 106.2 57.1
    tapline p 66.3 38.2 66.3 57.1
    tapline p 83.7 38.2 83.7 57.1
    tapline p 60.8 38.2 60.8 57.1
    tapline p 66.3 52.65 83.7 52.65
    foreach x {44.86 73.22 101.58} {
        mcon $x 16.5
        via12 $x 16.5
    }

    # run the vertical nets between the rows
    vwire m3 65.5 47.3 79.7 0.4
    foreach y [list $track(g1) 65.0 $track(nc_g1)] { via2 65.5 $y }
    hwire m2 65.0 3.0 65.7
    vwire m3 84.5 46.3 78.7 0.4
    foreach y [list $track(g2) 65.0 $track(nc_g2)] { via2 84.5 $y }
    hwire m2 65.0 84.3 147.0
    vwire m3 67.0 55.5 83.7 0.4
    foreach y [list $track(f1) $track(in_f1)] { via2 67.0 $y }
    vwire m3 83.0 54.7 82.7 0.4
    foreach y [list $track(f2) $track(in_f2)] { via2 83.0 $y }
    vwire m3 73.0 45.3 81.7 0.4
    foreach y [list $track(fold) $track(in_fold) 45.5] { via2 73.0 $y }
    vwire m3 75.0 29.28 77.7 0.4
    foreach y [list $track(shunt) 43.5 $track(s_shunt)] { via2 75.0 $y }
    via3 75.0 29.5
    vwire m3 68.5 35.8 41.2 0.4
    foreach y [list $track(s_c1) $track(c1)] { via2 68.5 $y }
    vwire m3 81.5 34.8 40.2 0.4
    foreach y [list $track(s_c2) $track(c2)] { via2 81.5 $y }
    vwire m3 97.9 49.3 80.2 0.4
    vwire m3 102.6 36.3 84.7 0.4
    via2 102.6 $track(fcas)

    # CASFVF shunt capacitor
    # Four 25 um units share the bottom band. Their plates sit on vss and join the top plates above.
    # Vias to a plate sit in its margin beside the bottom contact, because none may lie under the cap.
    foreach {name x} {xcs1 32.46 xcs2 60.82 xcs3 89.18 xcs4 117.54} {
        device $name sky130_fd_pr__cap_mim_m3_1 $x 15.2 w 25 l 25
        rect m4 [expr {$x - 1.0}] 27.0 [expr {$x + 1.0}] 29.8
        foreach y {2.75 10.0 20.0} { via2 [expr {$x + 12.4}] $y }
    }
    rect m4 31.46 29.2 118.54 29.8
    foreach x {44.86 73.22 101.58} { via2 $x $track(vss) }

    # fold regulator capacitor
    device xcf sky130_fd_pr__cap_mim_m3_1 90.0 33.0 w 5 l 5
    rect m3 88.0 27.8 92.0 30.4
    rect m4 89.8 35.0 90.2 36.7
    rect m4 89.8 36.3 102.82 36.7
    via3 102.6 36.5

    # nested regulators
    regulators 1
    regulators 2

    # fold reference resistor
    # The three segments sit in one guard ring and are chained at alternate ends.
    device xrf sky130_fd_pr__res_high_po_0p35 10.45 55.5 l 56.68 nx 3
    rect m1 9.495 25.11 10.575 25.6
    rect m1 10.325 85.4 11.405 85.89
    vwire m1 9.62 85.5 87.69 0.29
    via1 9.62 87.5
    via12 11.28 26.2
    vwire m3 11.28 26.2 38.6 0.4
    via2 11.28 38.6
    mcon 12.02 30.0
    hwire m1 30.0 11.9 13.5 0.29

    # load reference resistor
    device xrl sky130_fd_pr__res_high_po_0p35 139.55 66.17 l 35.34 nx 3
    rect m1 138.595 85.4 139.675 85.89
    rect m1 139.425 46.45 140.505 46.94
    vwire m1 140.38 85.5 86.79 0.29
    via1 140.38 86.6
    hwire m1 46.6 136.6 138.845 0.29
    mcon 137.98 46.6

    # output capacitor between g1 and g2
    device xcg sky130_fd_pr__cap_mim_m3_1 40.0 71.0 w 5 l 5
    vwire m4 39.27 65.0 68.8 0.4
    via23 39.27 65.0
    hwire m4 71.0 43.0 84.7
    via3 84.5 71.0

    # bring the left pins in
    hwire m2 35.0 3.0 44.5
    via2 44.3 35.0
    vwire m3 44.3 35.0 37.475 0.4
    via2 44.3 37.475
    hwire m2 37.475 44.3 45.6
    via1 45.6 37.475
    rect m2 3.0 44.8 3.45 45.2
    via2 3.2 45.0
    vwire m3 3.2 45.0 59.4 0.4
    via2 3.2 59.4
    hwire m2 57.8 2.1 3.0
    via2 2.3 57.8
    vwire m3 2.3 57.8 75.0 0.4
    via2 2.3 75.0

    # bring y2 in
    hwire m2 58.6 147.0 147.9
    via2 147.7 58.6
    vwire m3 147.7 58.6 75.0 0.4
    via2 147.7 75.0

}

select clear
select top cell
gds write build/layout/estra_auxn.gds
