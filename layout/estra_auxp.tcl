# AuxP gain-boost amplifier layout

load estra_auxp -silent
set savedUnits [lindex [units] 0]
units microns
set auxpGrid 0.005

# Snap a coordinate to the 5 nm grid
proc auxpSnap {value} {
    global auxpGrid
    return [format %.3f [expr {round($value / $auxpGrid) * $auxpGrid}]]
}

# Paint one rectangle
proc auxpRect {layer x1 y1 x2 y2} {
    set xa [auxpSnap [expr {min($x1, $x2)}]]
    set xb [auxpSnap [expr {max($x1, $x2)}]]
    set ya [auxpSnap [expr {min($y1, $y2)}]]
    set yb [auxpSnap [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Paint a via array with its metal pads
proc auxpVia {kind x1 y1 x2 y2} {
    switch $kind {
        mcon {set pads {locali 0 0 metal1 0.06 0.03}}
        via1 {set pads {metal1 0.03 0 metal2 0.03 0}}
        via2 {set pads {metal2 0.045 0 metal3 0.025 0.025}}
        via3 {set pads {metal3 0.03 0 metal4 0.005 0.005}}
    }
    foreach {layer dx dy} $pads {
        auxpRect $layer [expr {min($x1, $x2) - $dx}] [expr {min($y1, $y2) - $dy}] \
            [expr {max($x1, $x2) + $dx}] [expr {max($y1, $y2) + $dy}]
    }
    auxpRect $kind $x1 $y1 $x2 $y2
}

# Drop a single via centred on a point
proc auxpDot {kind x y} {
    switch $kind {
        mcon {set half 0.085}
        via1 {set half 0.13}
        via2 {set half 0.14}
        via3 {set half 0.16}
    }
    auxpVia $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias from metal1 up to a given metal at one point
proc auxpStack {x y top} {
    auxpDot via1 $x $y
    if {$top >= 3} {auxpDot via2 $x $y}
    if {$top >= 4} {auxpUp $x $y}
}

# Via2 and via3 on one point, with a metal3 pad of legal area
proc auxpUp {x y} {
    auxpDot via2 $x $y
    auxpDot via3 $x $y
    auxpRect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Wire of a given width between two points on one axis
proc auxpWire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        auxpRect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        auxpRect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# Place a generated transistor by its diffusion centre and keep its geometry
proc auxpMos {name type w l nf xc yc {flip 0}} {
    global auxpGeom
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf \
        guard 0 topc 1 botc 0
    set def [instance list celldef $name]
    select cell $name
    delete
    if {[string index $type 0] eq "n"} {
        set offset -0.155
        set gap 0.16
    } else {
        set offset -0.18
        set gap 0.205
    }
    if {$flip} {
        getcell $def v child 0 0 parent $xc [auxpSnap [expr {$yc + $offset}]]
    } else {
        getcell $def child 0 0 parent $xc [auxpSnap [expr {$yc - $offset}]]
    }
    identify $name
    select clear
    set pitch [expr {$l + 0.29}]
    set auxpGeom($name,nf) $nf
    set auxpGeom($name,l) $l
    set auxpGeom($name,pitch) $pitch
    set auxpGeom($name,x) $xc
    set auxpGeom($name,bottom) [expr {$yc - $w / 2.0}]
    set auxpGeom($name,top) [expr {$yc + $w / 2.0}]
    if {$flip} {
        set auxpGeom($name,gate) [expr {$yc - $w / 2.0 - $gap - 0.115}]
    } else {
        set auxpGeom($name,gate) [expr {$yc + $w / 2.0 + $gap + 0.115}]
    }
    set auxpGeom($name,half) [expr {$nf * $pitch / 2.0 + 0.145}]
}

# Place a generated MIM unit by its centre, optionally mirrored left to right
proc auxpCap {name w xc yc {flip 0}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    set def [instance list celldef $name]
    select cell $name
    delete
    if {$flip} {
        getcell $def h child 0 0 parent $xc $yc
    } else {
        getcell $def child 0 0 parent $xc $yc
    }
    identify $name
    select clear
}

# Source or drain column centre, counted from the left
proc auxpCol {name k} {
    global auxpGeom
    return [expr {$auxpGeom($name,x) + ($k - $auxpGeom($name,nf) / 2.0) * $auxpGeom($name,pitch)}]
}

# Gate finger centre, counted from the left
proc auxpFinger {name j} {
    global auxpGeom
    return [expr {$auxpGeom($name,x) + ($j + 0.5 - $auxpGeom($name,nf) / 2.0) * $auxpGeom($name,pitch)}]
}

# Extend a source or drain column on metal1 to a height
proc auxpColTo {name k y} {
    global auxpGeom
    set x [auxpCol $name $k]
    if {$y < $auxpGeom($name,bottom)} {
        auxpRect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $auxpGeom($name,bottom)
    } else {
        auxpRect metal1 [expr {$x - 0.115}] $auxpGeom($name,top) [expr {$x + 0.115}] $y
    }
}

# Join the gate strips of a device from finger j1 to finger j2
proc auxpGateBar {name j1 j2} {
    global auxpGeom
    set half [expr {$auxpGeom($name,l) / 2.0 - 0.02}]
    set y $auxpGeom($name,gate)
    auxpRect metal1 [expr {[auxpFinger $name $j1] - $half}] [expr {$y - 0.115}] \
        [expr {[auxpFinger $name $j2] + $half}] [expr {$y + 0.115}]
}

# Tap ring along a centre line, with licon, mcon and a metal1 ring
proc auxpRing {contact x1 y1 x2 y2} {
    set tap [expr {$contact eq "psc" ? "psubdiff" : "nsubdiff"}]
    foreach {xa ya xb yb} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        set left [expr {min($xa, $xb) - 0.085}]
        set right [expr {max($xa, $xb) + 0.085}]
        set low [expr {min($ya, $yb) - 0.085}]
        set high [expr {max($ya, $yb) + 0.085}]
        auxpRect $tap $left $low $right $high
        auxpRect locali $left $low $right $high
        auxpRect metal1 [expr {$left - 0.03}] [expr {$low - 0.03}] [expr {$right + 0.03}] [expr {$high + 0.03}]
        if {$ya == $yb} {
            set left [expr {$left + 0.4}]
            set right [expr {$right - 0.4}]
        } else {
            set low [expr {$low + 0.4}]
            set high [expr {$high - 0.4}]
        }
        auxpRect $contact $left $low $right $high
        auxpRect mcon $left $low $right $high
    }
}

# Label a port on a metal rectangle
proc auxpPin {net layer x1 y1 x2 y2} {
    auxpRect $layer $x1 $y1 $x2 $y2
    label $net FreeSans 0.2um 0 0 0 c $layer
    port make
}

# rails and pins
auxpPin vss metal2 0 0 150 2
auxpPin vdd metal2 0 88 150 90
auxpPin x1 metal2 0 9.5 3 10.5
auxpPin g1 metal2 0 19.5 3 20.5
auxpPin vref metal2 0 44.5 3 45.5
auxpPin ibias metal2 0 54.5 3 55.5
auxpPin x2 metal2 147 9.5 150 10.5
auxpPin g2 metal2 147 19.5 150 20.5

# ibias row: every gate on ibias, every source on vss
set rowTop 10.2
set rowX 35.81
foreach {name type w l nf} {
    xmpt1 nfet_01v8 4 2 1
    xmnt1 nfet_01v8 2 4 1
    xmft nfet_01v8 2 4 1
    xmrl nfet_01v8 4 2 1
    xmbn nfet_01v8 6 2 1
    dumA1 nfet_01v8 7 2 1
    xmn1a nfet_01v8 7 2 2
    xmfsa nfet_01v8 7 2 2
    xmn2a nfet_01v8 7 2 2
    xmn2b nfet_01v8 7 2 2
    xmfsb nfet_01v8 7 2 2
    xmn1b nfet_01v8 7 2 2
    dumA2 nfet_01v8 7 2 1
    xmb nfet_01v8 5 2 4
    xmnt2 nfet_01v8 2 4 1
    xmpt2 nfet_01v8 4 2 1
} {
    set width [expr {$nf * ($l + 0.29) + 0.29}]
    auxpMos $name $type $w $l $nf [auxpSnap [expr {$rowX + $width / 2.0}]] [expr {$rowTop - $w / 2.0}]
    set rowX [expr {$rowX + $width + 0.6}]
}

# PMOS-cascode regulator pairs, one finger each, dummies at the ends
foreach {name x} {pdum1a 16.79 xmpa1 21.97 xmpb1 27.15 pdum1b 32.33
                  pdum2b 117.67 xmpb2 122.85 xmpa2 128.03 pdum2a 133.21} {
    auxpMos $name nfet_01v8 0.5 4 1 $x 4.75
}

# NMOS-cascode regulator pairs, ABBA
foreach side {1 2} {
    foreach {suffix offset} {dum0 0 a0 1 b0 2 b1 3 a1 4 dum1 5} {
        set x [expr {$side == 1 ? 23.69 + 2.18 * $offset : 126.31 - 2.18 * $offset}]
        set name [string map {a0 xmna@a b0 xmnb@a b1 xmnb@b a1 xmna@b dum0 ndum@a dum1 ndum@b} $suffix]
        auxpMos [string map [list @ $side] $name] nfet_01v8_lvt 1 1 1 $x 8.7
    }
}

# NMOS cascodes
auxpMos xmnc1 nfet_01v8_lvt 5 0.5 1 7.0 17.1
auxpMos xmnc2 nfet_01v8_lvt 5 0.5 1 143.0 17.1

# PMOS cascodes and the mirror loads of both regulators
auxpMos xmpc1 pfet_01v8_lvt 7.5 0.5 12 16.6 18.35
auxpMos xmpc2 pfet_01v8_lvt 7.5 0.5 12 133.4 18.35
foreach side {1 2} {
    foreach {suffix offset} {dum0 0 m0 1 o0 2 o1 3 m1 4 dum1 5} {
        set x [expr {$side == 1 ? 23.8 + 2.18 * $offset : 126.2 - 2.18 * $offset}]
        set load [string map {m0 xmpm@a o0 xmpo@a o1 xmpo@b m1 xmpm@b dum0 pldum@a dum1 pldum@b} $suffix]
        auxpMos [string map [list @ $side] $load] pfet_01v8_lvt 2 1 1 $x 16.4
        set load [string map {m0 xmnm@a o0 xmno@a o1 xmno@b m1 xmnm@b dum0 nldum@a dum1 nldum@b} $suffix]
        auxpMos [string map [list @ $side] $load] pfet_01v8_lvt 1 1 1 $x 25.1
    }
}

# fold regulator pair, its cascode and the reffold diode
foreach {name offset} {fdum0 0 xmfaa 1 xmfba 2 xmfbb 3 xmfab 4 fdum1 5} {
    auxpMos $name nfet_01v8_lvt 1 1 1 [expr {50.0 + 2.18 * $offset}] 17.5
}
auxpMos xmfc nfet_01v8_lvt 5 0.5 1 64.5 17.1
auxpMos xmrf nfet_01v8_lvt 1 4 1 44.6 17.5

# fold regulator mirror load
foreach {name offset} {fldum0 0 xmfma 1 xmfoa 2 xmfob 3 xmfmb 4 fldum1 5} {
    auxpMos $name pfet_01v8_lvt 1 1 1 [expr {87.0 + 2.18 * $offset}] 17.5
}

# input devices and replica, ABBA-style about the axis
foreach {name offset} {idum0 0 xmi1a 1 xmra 2 xmi2a 3 xmi2b 4 xmrb 5 xmi1b 6 idum1 7} {
    auxpMos $name pfet_01v8_lvt 5.5 0.5 1 [expr {69.75 + 1.5 * $offset}] 18.75
}

# shunt device of the follower
auxpMos xmsh pfet_01v8_lvt 6 0.5 8 75.0 29.5

# pbias row, gates at the bottom
set rowX 48.92
foreach {name nf} {dumD0 1 xmrfp 4 xmp1a 4 xmfpa 4 xmp2a 4 xmp2b 4 xmfpb 4 xmp1b 4 xmbp 6 dumD1 1} {
    set width [expr {$nf * 1.29 + 0.29}]
    auxpMos $name pfet_01v8 15 1 $nf [auxpSnap [expr {$rowX + $width / 2.0}]] 79.5 1
    set rowX [expr {$rowX + $width + 0.6}]
}

# NMOS tap rings on vss
auxpRing psc 3.6 2.0 146.4 11.2
auxpRing psc 5.3 13.6 8.7 20.9
auxpRing psc 141.3 13.6 144.7 20.9
auxpRing psc 41.6 13.6 66.8 20.9

# PMOS wells tapped to vdd
foreach {x1 y1 x2 y2} {10.6 13.4 37.6 27.2  112.4 13.4 139.4 27.2  84.2 13.6 99.6 20.9  70.9 25.9 79.1 33.7  48.0 70.9 104.6 87.6} {
    auxpRing nsc $x1 $y1 $x2 $y2
    auxpRect nwell [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]
}

# input well tapped to p
auxpRing nsc 68.3 15.1 81.7 24.0
auxpRect nwell 68.035 14.835 81.965 24.265

# Mirror an x coordinate onto side 2
proc auxpMirror {side x} {
    return [expr {$side == 1 ? $x : 150.0 - $x}]
}

# Short a dummy finger: both columns and the gate strip on one metal1 patch
proc auxpTie {name} {
    global auxpGeom
    set x0 [auxpCol $name 0]
    set x1 [auxpCol $name 1]
    set g $auxpGeom($name,gate)
    if {$g > $auxpGeom($name,top)} {
        auxpRect metal1 [expr {$x0 - 0.115}] [expr {$auxpGeom($name,top) - 0.3}] [expr {$x1 + 0.115}] [expr {$g + 0.115}]
    } else {
        auxpRect metal1 [expr {$x0 - 0.115}] [expr {$g - 0.115}] [expr {$x1 + 0.115}] [expr {$auxpGeom($name,bottom) + 0.3}]
    }
}

# vss strip under the bottom ring
auxpRect metal1 3.4 1.5 146.6 2.1
auxpVia via1 3.8 1.6 146.2 1.86

# ibias row sources, dummies and the diode
foreach {name drain} {xmpt1 1 xmnt1 0 xmft 1 xmrl 0 xmbn 0 xmn1a 1 xmfsa 1 xmn2a 1 xmn2b 1 xmfsb 1 xmn1b 1 xmb 1 xmnt2 1 xmpt2 1} {
    for {set k [expr {1 - $drain}]} {$k <= $auxpGeom($name,nf)} {incr k 2} {
        auxpColTo $name $k 2.0
    }
}
auxpColTo xmb 1 $auxpGeom(xmb,gate)
auxpColTo xmb 3 $auxpGeom(xmb,gate)
foreach name {dumA1 dumA2} {
    auxpColTo $name 0 2.0
    auxpColTo $name 1 2.0
    set x [auxpFinger $name 0]
    auxpRect metal1 [expr {$x - 0.98}] [expr {$auxpGeom($name,gate) - 0.115}] [expr {$x + 0.98}] [expr {$rowTop + 1.0}]
}

# ibias gate bar, bridged over the dummies on metal2
set ibiasY $auxpGeom(xmpt1,gate)
foreach {from to} {xmpt1 xmbn xmn1a xmn1b xmb xmpt2} {
    auxpRect metal1 [expr {[auxpFinger $from 0] - 0.98}] [expr {$ibiasY - 0.115}] \
        [expr {[auxpFinger $to [expr {$auxpGeom($to,nf) - 1}]] + 0.98}] [expr {$ibiasY + 0.115}]
}
foreach {from to} {xmbn xmn1a xmn1b xmb} {
    set xa [auxpFinger $from [expr {$auxpGeom($from,nf) - 1}]]
    set xb [auxpFinger $to 0]
    auxpDot via1 $xa $ibiasY
    auxpDot via1 $xb $ibiasY
    auxpWire metal2 0.26 $xa $ibiasY $xb $ibiasY
}

# fold sink drains on metal2 straps
foreach {a b y} {xmn1a xmn1b 4.0 xmfsa xmfsb 5.0 xmn2a xmn2b 6.0} {
    auxpDot via1 [auxpCol $a 1] $y
    auxpDot via1 [auxpCol $b 1] $y
    auxpWire metal2 0.3 [auxpCol $a 1] $y [auxpCol $b 1] $y
}

# bias drains up to metal3
set drainY [expr {$rowTop - 0.6}]
auxpStack [auxpCol xmft 1] $drainY 3
auxpStack [auxpCol xmbn 0] $drainY 3

# tails of the regulator pairs inside the ring
auxpColTo xmpt1 1 3.82
auxpDot via1 [auxpCol xmpt1 1] 3.95
auxpWire metal2 0.26 24.56 3.95 [auxpCol xmpt1 1] 3.95
auxpColTo xmpt2 1 3.82
auxpDot via1 [auxpCol xmpt2 1] 3.95
auxpWire metal2 0.26 [auxpCol xmpt2 1] 3.95 125.44 3.95
auxpColTo xmnt1 0 6.97
auxpDot via1 [auxpCol xmnt1 0] 7.1
auxpWire metal2 0.26 26.96 7.1 [auxpCol xmnt1 0] 7.1
auxpColTo xmnt2 1 6.97
auxpDot via1 [auxpCol xmnt2 1] 7.1
auxpWire metal2 0.26 [auxpCol xmnt2 1] 7.1 123.04 7.1

# refload: left gate over metal2, right gate from the channel
auxpColTo xmrl 0 6.07
auxpStack [auxpCol xmrl 0] 6.2 3
auxpDot via1 21.97 5.275
auxpRect metal2 21.81 5.145 22.13 6.33
auxpWire metal2 0.26 21.97 6.2 [auxpCol xmrl 0] 6.2

# regulator pairs of one side, drawn for side 1 and mirrored for side 2
proc auxpPairs {side} {
    global auxpGeom
    set m [list auxpMirror $side]
    foreach name [list pdum${side}a pdum${side}b] {
        auxpColTo $name 0 2.0
        auxpColTo $name 1 2.0
        set x [auxpCol $name 0]
        set g $auxpGeom($name,gate)
        auxpRect metal1 [expr {$x - 0.115}] 4.7 [expr {$x + 2.145}] [expr {$g + 0.115}]
    }
    foreach name [list ndum${side}a ndum${side}b] {
        auxpTie $name
        set x [auxpFinger $name 0]
        auxpRect metal1 [expr {$x - 0.3}] 9.5 [expr {$x + 0.3}] 11.2
    }

    # PMOS-cascode pair: tail bridge, mirror and cascode drains
    auxpRect metal1 [{*}$m 24.0] 3.8 [{*}$m 25.12] 4.5
    auxpDot via1 [{*}$m 24.56] 3.95
    foreach x {19.825 29.295} {
        auxpRect metal1 [expr {[{*}$m $x] - 0.115}] 3.17 [expr {[{*}$m $x] + 0.115}] 4.5
        auxpStack [{*}$m $x] 3.3 3
    }

    # NMOS-cascode pair: tail bridges, mirror strap, cascode bridge
    foreach x {26.96 31.32} {
        auxpRect metal1 [expr {[{*}$m $x] - 0.56}] 6.97 [expr {[{*}$m $x] + 0.56}] 8.2
        auxpDot via1 [{*}$m $x] 7.1
    }
    auxpWire metal2 0.26 [{*}$m 26.96] 7.1 [{*}$m 31.32] 7.1
    foreach x {25.225 33.055} {
        auxpRect metal1 [expr {[{*}$m $x] - 0.115}] 6.52 [expr {[{*}$m $x] + 0.115}] 8.2
        auxpDot via1 [{*}$m $x] 6.65
    }
    auxpWire metal2 0.26 [{*}$m 25.225] 6.65 [{*}$m 33.055] 6.65
    auxpDot via2 [{*}$m 25.225] 6.65
    auxpRect metal1 [{*}$m 28.58] 7.7 [{*}$m 29.71] 8.2
    auxpDot via1 [{*}$m 29.14] 7.95
    auxpWire metal2 0.26 [{*}$m 29.14] 7.95 [{*}$m 30.3] 7.95
    auxpDot via2 [{*}$m 30.3] 7.95

    # cross-coupled gates of the NMOS-cascode pair
    foreach {x level} {25.87 9.95 32.41 9.95 28.05 10.5 30.23 10.5} {
        auxpRect metal1 [expr {[{*}$m $x] - 0.16}] 9.36 [expr {[{*}$m $x] + 0.16}] [expr {$level + 0.13}]
        auxpDot via1 [{*}$m $x] $level
    }
    auxpWire metal2 0.26 [{*}$m 25.87] 9.95 [{*}$m 32.41] 9.95
    auxpWire metal2 0.26 [{*}$m 28.05] 10.5 [{*}$m 30.23] 10.5
}
auxpPairs 1
auxpPairs 2


# cascodes, mirror loads and the regulator capacitor of one side
proc auxpSide {side} {
    global auxpGeom
    set m [list auxpMirror $side]
    set other [expr {3 - $side}]

    # output g: pin, NMOS cascode drain, PMOS cascode drains
    auxpRect metal2 [{*}$m 3.0] 19.5 [{*}$m 4.8] 20.5
    auxpRect metal2 [{*}$m 4.2] 17.85 [{*}$m 4.8] 20.5
    auxpRect metal2 [{*}$m 4.2] 17.85 [{*}$m 21.1] 18.15
    auxpDot via1 [{*}$m 7.395] 18.0
    foreach x {12.65 14.23 15.81 17.39 18.97 20.55} {
        auxpDot via1 [{*}$m $x] 18.0
    }
    auxpDot via2 [{*}$m 20.9] 18.0
    auxpWire metal3 0.3 [{*}$m 20.9] 18.0 [{*}$m 20.9] 48.0
    auxpDot via3 [{*}$m 20.9] 48.0

    # c: PMOS cascode sources, PMOS-cascode pair gate
    auxpWire metal2 0.26 [{*}$m 11.86] 15.3 [{*}$m 27.335] 15.3
    foreach x {11.86 13.44 15.02 16.6 18.18 19.76 21.34} {
        auxpDot via1 [{*}$m $x] 15.3
    }
    auxpStack [{*}$m 27.15] 5.275 3
    auxpDot via2 [{*}$m 27.15] 15.3
    auxpWire metal3 0.3 [{*}$m 27.15] 5.275 [{*}$m 27.15] 40.0
    auxpDot via3 [{*}$m 27.15] 40.0

    # pcas: pair drain, load drains, PMOS cascode gates
    auxpGateBar xmpc$side 0 11
    auxpRect metal1 [{*}$m 28.69] 14.9 [{*}$m 29.81] 15.4
    auxpWire metal3 0.3 [{*}$m 29.295] 3.3 [{*}$m 29.295] 22.9
    auxpStack [{*}$m 29.295] 15.1 3
    auxpDot via2 [{*}$m 29.295] 22.9
    auxpRect metal2 [{*}$m 20.66] 22.77 [{*}$m 29.48] 23.03
    auxpRect metal2 [{*}$m 20.64] 22.29 [{*}$m 20.96] 23.03
    auxpDot via1 [{*}$m 20.8] 22.42

    # pmir: pair drain, load diodes and gates
    set pg $auxpGeom(xmpm${side}a,gate)
    auxpRect metal1 [{*}$m 25.5] [expr {$pg - 0.115}] [{*}$m 33.0] [expr {$pg + 0.115}]
    foreach x {26.625 31.875} {
        auxpRect metal1 [expr {[{*}$m $x] - 0.115}] 17.4 [expr {[{*}$m $x] + 0.115}] $pg
    }
    auxpRect metal1 [expr {[{*}$m 26.625] - 0.115}] 13.87 [expr {[{*}$m 26.625] + 0.115}] 15.4
    auxpDot via1 [{*}$m 26.625] 14.0
    auxpWire metal2 0.26 [{*}$m 19.825] 14.0 [{*}$m 26.625] 14.0
    auxpDot via2 [{*}$m 19.825] 14.0
    auxpWire metal3 0.3 [{*}$m 19.825] 3.3 [{*}$m 19.825] 14.0
    foreach x {25.335 27.515 30.985 33.165} {
        auxpRect metal1 [expr {[{*}$m $x] - 0.115}] 13.4 [expr {[{*}$m $x] + 0.115}] 15.4
    }
    foreach name [list pldum${side}a pldum${side}b] {
        auxpTie $name
        auxpColTo $name 0 13.4
        auxpColTo $name 1 13.4
    }

    # nmir: pair drains, load diodes and gates
    set ng $auxpGeom(xmnm${side}a,gate)
    auxpRect metal1 [{*}$m 25.5] [expr {$ng - 0.115}] [{*}$m 33.0] [expr {$ng + 0.115}]
    foreach x {26.625 31.875} {
        auxpRect metal1 [expr {[{*}$m $x] - 0.115}] 24.6 [expr {[{*}$m $x] + 0.115}] $ng
    }
    auxpRect metal1 [expr {[{*}$m 26.625] - 0.115}] 23.27 [expr {[{*}$m 26.625] + 0.115}] 24.6
    auxpDot via1 [{*}$m 26.625] 23.4
    auxpWire metal2 0.26 [{*}$m 25.225] 23.4 [{*}$m 26.625] 23.4
    auxpDot via2 [{*}$m 25.225] 23.4
    auxpWire metal3 0.3 [{*}$m 25.225] 6.65 [{*}$m 25.225] 23.4

    # load sources and dummies on a vdd strap
    foreach x {25.335 27.515 30.985 33.165} {
        auxpRect metal1 [expr {[{*}$m $x] - 0.115}] 23.87 [expr {[{*}$m $x] + 0.115}] 24.6
        auxpDot via1 [{*}$m $x] 24.0
    }
    foreach name [list nldum${side}a nldum${side}b] {
        auxpTie $name
        foreach k {0 1} {
            auxpColTo $name $k 23.87
            auxpDot via1 [auxpCol $name $k] 24.0
        }
    }
    auxpWire metal2 0.26 [{*}$m 23.0] 24.0 [{*}$m 37.6] 24.0
    auxpRect metal1 [expr {[{*}$m 37.6] - 0.16}] 23.87 [expr {[{*}$m 37.6] + 0.16}] 24.13
    auxpDot via1 [{*}$m 37.6] 24.0
    auxpStack [{*}$m 36.0] 27.2 3
    auxpWire metal3 0.3 [{*}$m 36.0] 27.2 [{*}$m 36.0] 61.4

    # ncas: pair drains, load drains, NMOS cascode gate, capacitor
    auxpRect metal1 [{*}$m 28.69] 23.3 [{*}$m 29.81] 24.6
    auxpDot via1 [{*}$m 29.25] 23.45
    auxpWire metal2 0.26 [{*}$m 29.25] 23.45 [{*}$m 30.3] 23.45
    auxpDot via2 [{*}$m 30.3] 23.45
    auxpWire metal3 0.3 [{*}$m 30.3] 7.95 [{*}$m 30.3] 28.6
    auxpDot via3 [{*}$m 30.3] 28.6
    auxpWire metal4 0.3 [{*}$m 7.0] 28.6 [{*}$m 30.3] 28.6
    auxpDot via3 [{*}$m 7.0] 28.6
    auxpWire metal3 0.3 [{*}$m 7.0] 19.875 [{*}$m 7.0] 28.6
    auxpStack [{*}$m 7.0] 19.875 3
    auxpWire metal4 0.3 [{*}$m 10.0] 28.6 [{*}$m 10.0] 31.4
    auxpCap xcn$side 5 [{*}$m 9.5] 33.5 [expr {$side == 1}]
    auxpStack [{*}$m 6.25] 20.9 3
    auxpWire metal3 0.3 [{*}$m 6.25] 20.9 [{*}$m 6.25] 29.3
    auxpDot via3 [{*}$m 6.25] 29.3
    auxpRect metal4 [{*}$m 6.05] 29.135 [{*}$m 6.57] 31.2

    # f: NMOS cascode source and pair gates from the channel
    auxpRect metal1 [{*}$m 5.2] 11.2 [{*}$m 5.6] 13.6
    auxpStack [{*}$m 6.605] 15.0 3
    auxpWire metal3 0.3 [{*}$m 6.605] 12.4 [{*}$m 6.605] 15.0
    auxpDot via3 [{*}$m 6.605] 12.4
    auxpDot via2 [{*}$m 28.05] 10.5
    auxpWire metal3 0.3 [{*}$m 28.05] 10.5 [{*}$m 28.05] 12.4
    auxpDot via3 [{*}$m 28.05] 12.4

    # reffold at the pair gates from the channel
    auxpDot via2 [{*}$m 32.41] 9.95
    auxpWire metal3 0.3 [{*}$m 32.41] 9.95 [{*}$m 32.41] 11.7
    auxpDot via3 [{*}$m 32.41] 11.7
}
auxpSide 1
auxpSide 2


# fold sink outputs up to the input well, the fold regulator and the channel
foreach {x y top} {61.325 4.0 12.4  71.645 4.0 16.6  66.795 5.0 19.4  73.145 5.0 17.4  74.645 6.0 18.2  77.735 6.0 12.4} {
    auxpDot via2 $x $y
    auxpWire metal3 0.3 $x $y $x $top
}
auxpDot via3 61.325 12.4
auxpDot via3 77.735 12.4
auxpWire metal4 0.3 6.605 12.4 61.325 12.4
auxpWire metal4 0.3 77.735 12.4 143.395 12.4

# reffold and refload along the channel
auxpWire metal4 0.3 32.41 11.7 117.59 11.7
auxpDot via3 44.0 11.7
auxpWire metal3 0.3 44.0 11.7 44.0 18.8
auxpDot via2 44.0 18.8
auxpDot via3 [auxpCol xmrl 0] 13.1
auxpWire metal3 0.3 [auxpCol xmrl 0] 6.2 [auxpCol xmrl 0] 38.0
auxpWire metal4 0.3 [auxpCol xmrl 0] 13.1 128.03 13.1
auxpDot via3 128.03 13.1
auxpWire metal3 0.3 128.03 5.275 128.03 13.1
auxpStack 128.03 5.275 3

# ibias from its pin to the gate bar
auxpUp 2.3 55.0
auxpWire metal4 0.3 2.3 55.0 39.7 55.0
auxpDot via3 39.7 55.0
auxpWire metal3 0.3 39.7 $ibiasY 39.7 55.0
auxpStack 39.7 $ibiasY 3

# x1, x2 and vref from their pins to the input well
auxpDot via2 2.14 10.0
auxpWire metal3 0.3 2.14 10.0 2.14 22.3
auxpDot via3 2.14 22.3
auxpWire metal4 0.3 2.14 22.3 70.4 22.3
auxpDot via2 147.86 10.0
auxpWire metal3 0.3 147.86 10.0 147.86 23.6
auxpDot via3 147.86 23.6
auxpWire metal4 0.3 79.6 23.6 147.86 23.6
auxpRect metal2 3.0 44.5 4.8 45.5
auxpDot via2 4.6 45.0
auxpWire metal3 0.3 4.6 23.0 4.6 45.0
auxpDot via3 4.6 23.0
auxpWire metal4 0.3 4.6 23.0 69.6 23.0
foreach {x y} {70.4 22.3 69.6 23.0 79.6 23.6} {
    auxpUp $x $y
}

# input well: gate risers, drain and source straps, dummies, tap
foreach {name level} {xmi1a 22.3 xmi1b 22.3 xmra 23.0 xmrb 23.0 xmi2a 23.6 xmi2b 23.6} {
    set x [auxpFinger $name 0]
    auxpRect metal1 [expr {$x - 0.16}] 21.705 [expr {$x + 0.16}] [expr {$level + 0.13}]
    auxpDot via1 $x $level
}
auxpWire metal2 0.26 70.4 22.3 [auxpFinger xmi1b 0] 22.3
auxpWire metal2 0.26 69.6 23.0 [auxpFinger xmrb 0] 23.0
auxpWire metal2 0.26 [auxpFinger xmi2a 0] 23.6 79.6 23.6
foreach {a ka b kb y} {xmi1a 1 xmi1b 0 16.6  xmra 1 xmrb 0 17.4  xmi2a 1 xmi2b 0 18.2} {
    auxpDot via1 [auxpCol $a $ka] $y
    auxpDot via1 [auxpCol $b $kb] $y
    auxpWire metal2 0.26 [auxpCol $a $ka] $y [auxpCol $b $kb] $y
}
foreach {x y} {71.645 16.6 73.145 17.4 74.645 18.2} {
    auxpDot via2 $x $y
}
foreach {name k} {idum0 0 idum0 1 xmi1a 0 xmra 0 xmi2a 0 xmi2b 1 xmrb 1 xmi1b 1 idum1 0 idum1 1} {
    auxpDot via1 [auxpCol $name $k] 20.2
}
foreach name {idum0 idum1} {
    auxpTie $name
}
auxpWire metal2 0.26 68.3 20.2 81.7 20.2
foreach x {68.3 81.7} {
    auxpRect metal1 [expr {$x - 0.16}] 20.07 [expr {$x + 0.16}] 20.33
    auxpDot via1 $x 20.2
}

# follower: p to the input well, sources to the ring, gate on shunt
for {set k 1} {$k <= 7} {incr k 2} {
    auxpDot via1 [auxpCol xmsh $k] 27.0
}
for {set k 0} {$k <= 8} {incr k 2} {
    auxpColTo xmsh $k 25.9
}
auxpWire metal2 0.26 [auxpCol xmsh 1] 27.0 [auxpCol xmsh 7] 27.0
auxpDot via2 75.0 27.0
auxpDot via2 75.0 20.2
auxpWire metal3 0.3 75.0 20.2 75.0 27.0
auxpGateBar xmsh 0 7
auxpStack 75.0 $auxpGeom(xmsh,gate) 3
auxpWire metal3 0.3 75.0 $auxpGeom(xmsh,gate) 75.0 35.5
auxpDot via3 75.0 35.5
auxpWire metal4 0.3 64.9 35.5 75.0 35.5
auxpDot via3 64.9 35.5
auxpStack 70.9 33.7 3
auxpWire metal3 0.3 70.9 33.7 70.9 61.4

# fold regulator pair: tail, mirror and cascode drains below, gates above
auxpRect metal1 41.5 11.2 41.9 13.6
foreach x {53.27 57.63} {
    auxpRect metal1 [expr {$x - 0.56}] 14.27 [expr {$x + 0.56}] 17.0
    auxpDot via1 $x 14.4
}
auxpStack 48.605 14.4 3
auxpWire metal3 0.3 48.605 $drainY 48.605 14.4
auxpWire metal2 0.26 48.605 14.4 57.63 14.4
foreach x {51.535 59.365} {
    auxpRect metal1 [expr {$x - 0.115}] 14.97 [expr {$x + 0.115}] 17.0
    auxpDot via1 $x 15.1
}
auxpWire metal2 0.26 51.535 15.1 59.365 15.1
auxpDot via2 51.535 15.1
auxpWire metal3 0.3 51.535 15.1 51.535 24.3
auxpDot via3 51.535 24.3
auxpRect metal1 54.89 15.75 56.01 17.0
auxpStack 55.45 15.9 3
auxpWire metal3 0.3 55.45 15.9 55.45 24.95
auxpDot via3 55.45 24.95
foreach {name level} {xmfaa 18.8 xmfab 18.8 xmfba 19.4 xmfbb 19.4} {
    set x [auxpFinger $name 0]
    auxpRect metal1 [expr {$x - 0.16}] 18.16 [expr {$x + 0.16}] [expr {$level + 0.13}]
    auxpDot via1 $x $level
}
foreach name {fdum0 fdum1} {
    auxpTie $name
    auxpColTo $name 0 13.6
    auxpColTo $name 1 13.6
}

# reffold diode
auxpColTo xmrf 0 13.6
auxpRect metal1 46.3 17.8 46.86 18.39
auxpRect metal1 43.84 18.16 44.16 18.93
auxpDot via1 44.0 18.8
auxpWire metal2 0.26 44.0 18.8 [auxpFinger xmfab 0] 18.8
auxpDot via2 50.2 18.8
auxpWire metal3 0.3 50.2 18.8 50.2 59.7

# fold cascode: source on fold, drain on shunt, gate on fcas
auxpWire metal2 0.26 [auxpFinger xmfba 0] 19.4 66.795 19.4
auxpDot via2 66.795 19.4
auxpDot via1 [auxpCol xmfc 0] 19.4
auxpStack 64.9 15.2 3
auxpWire metal3 0.3 64.9 15.2 64.9 59.7
auxpStack 64.5 $auxpGeom(xmfc,gate) 1
auxpRect metal2 63.115 19.745 64.66 20.29
auxpDot via2 63.3 20.1
auxpWire metal3 0.3 63.3 20.1 63.3 24.95
auxpDot via3 63.3 24.95
auxpWire metal4 0.3 51.535 24.3 89.18 24.3
auxpWire metal4 0.3 55.45 24.95 92.45 24.95

# fold regulator load
auxpRect metal1 88.7 [expr {$auxpGeom(xmfma,gate) - 0.115}] 96.2 [expr {$auxpGeom(xmfma,gate) + 0.115}]
foreach x {89.825 95.075} {
    auxpColTo [expr {$x < 92 ? "xmfma" : "xmfmb"}] [expr {$x < 92 ? 1 : 0}] $auxpGeom(xmfma,gate)
}
foreach {name k} {xmfma 0 xmfoa 0 xmfob 1 xmfmb 1} {
    auxpColTo $name $k 13.6
}
foreach name {fldum0 fldum1} {
    auxpTie $name
    auxpColTo $name 0 13.6
    auxpColTo $name 1 13.6
}
auxpDot via3 89.18 24.3
auxpWire metal3 0.3 89.18 $auxpGeom(xmfma,gate) 89.18 24.3
auxpStack 89.18 $auxpGeom(xmfma,gate) 3
auxpRect metal1 91.89 15.75 93.01 17.0
auxpStack 92.45 15.9 3
auxpWire metal3 0.3 92.45 15.9 92.45 24.95
auxpDot via3 92.45 24.95
auxpStack 98.5 20.9 3
auxpWire metal3 0.3 98.5 20.9 98.5 61.4

# fold regulator capacitor
auxpCap xcf 5 59.0 30.0
auxpWire metal4 0.3 57.0 24.95 57.0 27.8
auxpStack 62.2 20.9 3
auxpWire metal3 0.3 62.2 20.9 62.2 25.9
auxpDot via3 62.2 25.9
auxpRect metal4 61.93 25.735 62.41 27.6

# load reference resistor
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrl l 16.25 nx 6 snake 1 guard 1
set def [instance list celldef xrl]
select cell xrl
delete
getcell $def child 0 0 parent 47.42 45.0
identify xrl
select clear
foreach x {45.345 49.495} {
    auxpRect mcon [expr {$x - 0.085}] 37.2 [expr {$x + 0.085}] 38.7
    auxpRect metal1 [expr {$x - 0.175}] 37.14 [expr {$x + 0.175}] 38.76
    auxpStack $x 38.0 3
}
auxpWire metal3 0.3 45.345 38.0 45.345 61.4
auxpRect mcon 47.0 36.225 48.6 36.395
auxpRect metal1 46.94 36.165 48.66 36.455
auxpStack 47.8 36.31 3
auxpWire metal3 0.3 47.8 20.9 47.8 36.31
auxpStack 47.8 20.9 3

# output capacitor between g1 and g2
auxpCap xcg 5 83.0 48.0
auxpWire metal4 0.3 20.9 48.0 80.5 48.0
auxpWire metal4 0.3 86.2 48.0 129.1 48.0


# pbias row: sources to the top ring, gate bar, drains on straps
foreach name {xmrfp xmp1a xmfpa xmp2a xmp2b xmfpb xmp1b xmbp} {
    for {set k 0} {$k <= $auxpGeom($name,nf)} {incr k 2} {
        auxpColTo $name $k 87.6
    }
}
foreach name {dumD0 dumD1} {
    auxpTie $name
    auxpColTo $name 0 87.6
    auxpColTo $name 1 87.6
}
set pbiasY $auxpGeom(xmbp,gate)
auxpRect metal1 [expr {[auxpFinger xmrfp 0] - 0.48}] [expr {$pbiasY - 0.115}] \
    [expr {[auxpFinger xmbp 5] + 0.48}] [expr {$pbiasY + 0.115}]
foreach k {1 3 5} {
    auxpColTo xmbp $k $pbiasY
}
foreach {y cells} {73.0 {xmp2a xmp2b} 74.0 {xmfpa xmfpb} 75.0 {xmp1a xmp1b} 73.0 {xmrfp}} {
    foreach name $cells {
        foreach k {1 3} {
            auxpDot via1 [auxpCol $name $k] $y
        }
    }
}
auxpWire metal2 0.3 [auxpCol xmp2a 1] 73.0 [auxpCol xmp2b 3] 73.0
auxpWire metal2 0.3 [auxpCol xmfpa 1] 74.0 [auxpCol xmfpb 3] 74.0
auxpWire metal2 0.3 [auxpCol xmp1a 1] 75.0 [auxpCol xmp1b 3] 75.0
auxpWire metal2 0.3 50.2 73.0 [auxpCol xmrfp 3] 73.0
auxpDot via1 52.675 $pbiasY

# row outputs down to metal3 below the capacitor bank
foreach {x y} {50.2 73.0 52.675 71.68 58.585 75.0 64.9 74.0 76.735 73.0} {
    auxpWire metal2 0.3 $x 59.7 $x $y
    auxpDot via2 $x 59.7
}
auxpWire metal3 0.3 52.675 $drainY 52.675 59.7
auxpWire metal3 0.3 58.585 40.0 58.585 59.7
auxpWire metal3 0.3 76.735 40.0 76.735 59.7
auxpDot via3 58.585 40.0
auxpDot via3 76.735 40.0
auxpWire metal4 0.3 27.15 40.0 58.585 40.0
auxpWire metal4 0.3 76.735 40.0 122.85 40.0

# shunt capacitor bank over the pbias row, bottom plates on vdd
foreach {name x} {xcs1 32.7 xcs2 60.9 xcs3 89.1 xcs4 117.3} {
    auxpCap $name 25 $x 74.0
    auxpRect metal4 [expr {$x - 13.0}] 59.55 [expr {$x + 11.5}] 61.9
    auxpRect metal3 [expr {$x - 13.43}] 86.6 [expr {$x + 13.43}] 88.45
    auxpVia via2 [expr {$x - 13.2}] 88.06 [expr {$x + 13.2}] 88.34
}
auxpRect metal4 19.7 59.55 128.8 59.85
auxpDot via3 64.9 59.7
auxpRect metal3 64.65 59.45 65.15 59.95

# top ring onto the vdd rail
auxpRect metal1 47.8 87.4 104.8 88.45
auxpVia via1 48.2 88.08 104.4 88.34

select clear
select top cell
gds write build/layout/estra_auxp.gds
