# ESTRA op-amp layout

source layout/estra_auxp.tcl
source layout/estra_auxn.tcl

load estra_opamp -silent
puts "estra_opamp: drawing the main stage"

namespace eval opamp {
    variable geom
    variable cells
    array set geom {}
    array set cells {}
}

# Snap a coordinate to the 5 nm grid
proc opamp::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Paint one rectangle given by two corners in um
proc opamp::rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Paint a via array with its metal pads
proc opamp::vias {kind x1 y1 x2 y2} {
    switch $kind {
        mcon {set pads {locali 0 0 metal1 0.06 0.03}}
        via1 {set pads {metal1 0.03 0 metal2 0.03 0}}
        via2 {set pads {metal2 0.045 0 metal3 0.025 0.025}}
        via3 {set pads {metal3 0.03 0 metal4 0.005 0.005}}
    }
    foreach {layer dx dy} $pads {
        rect $layer [expr {min($x1, $x2) - $dx}] [expr {min($y1, $y2) - $dy}] \
            [expr {max($x1, $x2) + $dx}] [expr {max($y1, $y2) + $dy}]
    }
    rect $kind $x1 $y1 $x2 $y2
}

# Drop a single via centred on a point
proc opamp::via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    vias $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias on one point from metal1 up to metal2, metal3 or metal4
proc opamp::stack {x y top} {
    via via1 $x $y
    if {$top >= 3} {
        via via2 $x $y
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    if {$top >= 4} {
        via via3 $x $y
    }
}

# Step from metal3 up to metal4 at one point, with a metal3 pad of legal area
proc opamp::up {x y} {
    via via3 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Draw horizontal and vertical wires between two points
proc opamp::hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc opamp::vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Place a generated transistor by its diffusion centre, gates on top or, flipped, below
proc opamp::mos {name type w l nf xc yc {flip 0}} {
    variable geom
    variable cells
    set key "$type $w $l $nf"
    if {![info exists cells($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf \
            guard 0 topc 1 botc 0
        set cells($key) [instance list celldef $name]
        select cell $name
        delete
    }
    if {[string index $type 0] eq "n"} {
        set offset 0.155
        set gap 0.16
    } else {
        set offset 0.18
        set gap 0.205
    }
    if {$flip} {
        getcell $cells($key) v child 0 0 parent ${xc}um [snap [expr {$yc - $offset}]]um
    } else {
        getcell $cells($key) child 0 0 parent ${xc}um [snap [expr {$yc + $offset}]]um
    }
    identify $name
    select clear
    set geom($name,x) $xc
    set geom($name,nf) $nf
    set geom($name,l) $l
    set geom($name,pitch) [expr {$l + 0.29}]
    set geom($name,bottom) [expr {$yc - $w / 2.0}]
    set geom($name,top) [expr {$yc + $w / 2.0}]
    if {$flip} {
        set geom($name,gate) [expr {$yc - $w / 2.0 - $gap - 0.115}]
    } else {
        set geom($name,gate) [expr {$yc + $w / 2.0 + $gap + 0.115}]
    }
}

# Return a source or drain column centre, counted from the left
proc opamp::col {name k} {
    variable geom
    return [expr {$geom($name,x) + ($k - $geom($name,nf) / 2.0) * $geom($name,pitch)}]
}

# Return a gate finger centre, counted from the left
proc opamp::finger {name j} {
    variable geom
    return [expr {$geom($name,x) + ($j + 0.5 - $geom($name,nf) / 2.0) * $geom($name,pitch)}]
}

proc opamp::gate {name} {
    variable geom
    return $geom($name,gate)
}

# Extend a source or drain column on metal1 to a height
proc opamp::colTo {name k y} {
    variable geom
    set x [col $name $k]
    if {$y < $geom($name,bottom)} {
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $geom($name,bottom)
    } else {
        rect metal1 [expr {$x - 0.115}] $geom($name,top) [expr {$x + 0.115}] $y
    }
}

# Join gate pads on metal1 from finger j1 of one device to finger j2 of another
proc opamp::gateBar {first j1 last j2} {
    variable geom
    set y $geom($first,gate)
    rect metal1 [expr {[finger $first $j1] - $geom($first,l) / 2.0 + 0.02}] [expr {$y - 0.115}] \
        [expr {[finger $last $j2] + $geom($last,l) / 2.0 - 0.02}] [expr {$y + 0.115}]
}

# Tie a drain column to the gate bar of its device
proc opamp::diode {name k} {
    variable geom
    set x [col $name $k]
    set y $geom($name,gate)
    colTo $name $k $y
    set fx [finger $name [expr {$k < $geom($name,nf) ? $k : $k - 1}]]
    rect metal1 [expr {min($x, $fx) - 0.115}] [expr {$y - 0.115}] [expr {max($x, $fx) + 0.115}] [expr {$y + 0.115}]
}

# Short a one-finger dummy: both columns and the gate pad on one metal1 patch
proc opamp::tie {name} {
    variable geom
    set x0 [col $name 0]
    set x1 [col $name 1]
    set g $geom($name,gate)
    if {$g > $geom($name,top)} {
        rect metal1 [expr {$x0 - 0.115}] [expr {$geom($name,top) - 0.3}] [expr {$x1 + 0.115}] [expr {$g + 0.115}]
    } else {
        rect metal1 [expr {$x0 - 0.115}] [expr {$g - 0.115}] [expr {$x1 + 0.115}] [expr {$geom($name,bottom) + 0.3}]
    }
}

# Draw a tap ring along a centre line, with licon, mcon and a metal1 ring
proc opamp::ring {contact xa ya xb yb} {
    set x1 [expr {min($xa, $xb)}]
    set x2 [expr {max($xa, $xb)}]
    set y1 [expr {min($ya, $yb)}]
    set y2 [expr {max($ya, $yb)}]
    set tap [expr {$contact eq "psc" ? "psubdiff" : "nsubdiff"}]
    foreach {xa ya xb yb} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        set left [expr {min($xa, $xb) - 0.085}]
        set right [expr {max($xa, $xb) + 0.085}]
        set low [expr {min($ya, $yb) - 0.085}]
        set high [expr {max($ya, $yb) + 0.085}]
        rect $tap $left $low $right $high
        rect locali $left $low $right $high
        rect metal1 [expr {$left - 0.03}] [expr {$low - 0.03}] [expr {$right + 0.03}] [expr {$high + 0.03}]
        if {$ya == $yb} {
            set left [expr {$left + 0.4}]
            set right [expr {$right - 0.4}]
        } else {
            set low [expr {$low + 0.4}]
            set high [expr {$high - 0.4}]
        }
        rect $contact $left $low $right $high
        rect mcon $left $low $right $high
    }
    if {$contact eq "nsc"} {
        rect nwell [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]
    }
}

# Widen a ring edge on metal1 and drop a row of vias to metal2
proc opamp::ringTap {xa xb y} {
    set x1 [expr {min($xa, $xb)}]
    set x2 [expr {max($xa, $xb)}]
    rect metal1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    vias via1 [expr {$x1 + 0.2}] [expr {$y - 0.13}] [expr {$x2 - 0.2}] [expr {$y + 0.13}]
}

# Draw a tap line on li between two points of a ring, without metal1
proc opamp::tapLine {contact x1 x2 y} {
    set tap [expr {$contact eq "psc" ? "psubdiff" : "nsubdiff"}]
    rect $tap $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
}

# Place a generated resistor segment by its centre, upright or turned
proc opamp::res {name type l xc yc} {
    variable cells
    set key "$type $l"
    if {![info exists cells($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type $name l $l guard 0
        set cells($key) [instance list celldef $name]
        select cell $name
        delete
    }
    getcell $cells($key) child 0 0 parent ${xc}um ${yc}um
    identify $name
    select clear
}

# Place a generated MIM unit by its centre, optionally mirrored left to right
proc opamp::cap {name w xc yc {flip 0}} {
    variable cells
    set key "cap $w"
    if {![info exists cells($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
        set cells($key) [instance list celldef $name]
        select cell $name
        delete
    }
    if {$flip} {
        getcell $cells($key) h child 0 0 parent ${xc}um ${yc}um
    } else {
        getcell $cells($key) child 0 0 parent ${xc}um ${yc}um
    }
    identify $name
    select clear
}

# Mirror an x coordinate onto side 2
proc opamp::mx {side x} {
    return [expr {$side == 1 ? $x : 266.0 - $x}]
}

# Run channel tracks on metal3, each a column x from y1 to y2 with via2 taps at the listed heights
proc opamp::tracks {list} {
    foreach {x y1 y2 taps} $list {
        vwire metal3 $x $y1 $y2 0.4
        foreach y $taps {
            via via2 $x $y
        }
    }
}

# Label a net on a metal rectangle, as a port if asked
proc opamp::pin {net layer x1 y1 x2 y2 {isPort 0}} {
    rect $layer $x1 $y1 $x2 $y2
    label $net FreeSans 0.2um 0 0 0 c $layer
    if {$isPort} {
        port make
    }
}

namespace eval opamp {

puts "estra_opamp: aux cells and rails"

# place the auxiliary amplifiers on the axis
box 58um 55um 58um 55um
getcell estra_auxp child 0 0 parent 58um 55um
identify xauxp
select clear
box 58um 202um 58um 202um
getcell estra_auxn child 0 0 parent 58um 202um
identify xauxn
select clear

# draw the supply rails
rect metal3 0 0 266 4
rect metal3 0 325 266 329

# run the supply straps down both channels
foreach side {1 2} {
    vwire metal3 [mx $side 45.3] 0 204.3 2.0
    vwire metal3 [mx $side 47.9] 30.0 325 2.0
}

# join the aux rails to the straps at both frame edges
foreach side {1 2} {
    foreach {y strap} {56.0 45.3  144.0 47.9  203.0 45.3  291.0 47.9} {
        rect metal2 [mx $side [expr {$strap - 1.0}]] [expr {$y - 0.8}] [mx $side 59.0] [expr {$y + 0.8}]
        vias via2 [mx $side [expr {$strap - 0.8}]] [expr {$y - 0.64}] [mx $side [expr {$strap + 0.8}]] [expr {$y + 0.64}]
    }
}

puts "estra_opamp: tail, input quad and NMOS cascodes"

# draw the tail, drains on a metal2 strap
mos xmt nfet_01v8 2.5 1 30 133.0 4.25
for {set k 0} {$k <= 30} {incr k 2} {
    colTo xmt $k 2.0
}
for {set k 1} {$k < 30} {incr k 2} {
    via via1 [col xmt $k] 4.75
}
hwire metal2 4.75 [col xmt 1] [col xmt 29]
gateBar xmt 0 xmt 29
foreach j {0 10 19 29} {
    via via1 [finger xmt $j] 5.775
}
ring psc 112.4 2.0 153.6 6.8

# run nbias from xmk1 to xmk2
hwire metal2 5.775 2.0 264.0

# place the input quad, ABBA over BAAB
foreach {name dx} {xm1a -3.9 xm2a -1.3 xm2b 1.3 xm1b 3.9} {
    mos $name nfet_01v8_lvt 12.5 0.5 2 [expr {133.0 + $dx}] 13.95
}
foreach {name dx} {xm2c -3.9 xm1c -1.3 xm1d 1.3 xm2d 3.9} {
    mos $name nfet_01v8_lvt 12.5 0.5 2 [expr {133.0 + $dx}] 29.25 1
}
foreach {name dx flip yc} {qdum1 -6.1 0 13.95  qdum2 6.1 0 13.95  qdum3 -6.1 1 29.25  qdum4 6.1 1 29.25} {
    mos $name nfet_01v8_lvt 12.5 0.5 1 [expr {133.0 + $dx}] $yc $flip
    tie $name
}
rect metal1 [expr {133.0 - 7.6}] 19.9 [expr {133.0 - 6.5}] 20.59
rect metal1 [expr {133.0 + 6.5}] 19.9 [expr {133.0 + 7.6}] 20.59
rect metal1 [expr {133.0 - 7.6}] 22.61 [expr {133.0 - 6.5}] 23.3
rect metal1 [expr {133.0 + 6.5}] 22.61 [expr {133.0 + 7.6}] 23.3

# strap the quad sources and drains
foreach {row tailY x1Y x2Y} {{xm1a xm2a xm2b xm1b} 9.0 14.0 11.5  {xm2c xm1c xm1d xm2d} 34.0 31.5 29.0} {
    foreach name $row {
        via via1 [col $name 0] $tailY
        via via1 [col $name 2] $tailY
        set drainY [expr {[string match xm1* $name] ? $x1Y : $x2Y}]
        via via1 [col $name 1] $drainY
    }
    hwire metal2 $tailY [expr {133.0 - 4.7}] [expr {133.0 + 4.7}]
    hwire metal2 $x1Y 123.5 [expr {133.0 + 3.9}]
    hwire metal2 $x2Y [expr {133.0 - 3.9}] 142.5
    via via2 133.0 $tailY
    via via2 123.5 $x1Y
    via via2 142.5 $x2Y
}
via via2 133.0 4.75
vwire metal3 133.0 4.75 34.0 0.4

# bring the quad gates out between the rows
foreach name {xm1a xm2a xm2b xm1b} {
    set x [finger $name 0]
    set track [expr {[string match xm1* $name] ? 21.4 : 22.2}]
    gateBar $name 0 $name 1
    vwire metal1 $x [expr {[gate $name] - 0.115}] [expr {$track + 0.13}] 0.32
    via via1 $x $track
}
foreach name {xm2c xm1c xm1d xm2d} {
    set x [finger $name 1]
    set track [expr {[string match xm1* $name] ? 21.4 : 22.2}]
    gateBar $name 0 $name 1
    vwire metal1 $x [expr {$track - 0.13}] [expr {[gate $name] + 0.115}] 0.32
    via via1 $x $track
}
hwire metal2 21.4 119.0 [expr {133.0 + 3.7}]
hwire metal2 22.2 [expr {133.0 - 3.7}] 147.0
ring psc 125.4 6.8 140.6 36.4

# place the NMOS cascodes, ABBA
foreach {name dx source} {xmcn1a -3.0 0  xmcn2a -1.0 0  xmcn2b 1.0 1  xmcn1b 3.0 1} {
    mos $name nfet_01v8_lvt 12.5 0.5 1 [expr {133.0 + $dx}] 43.55
    set side [expr {[string match xmcn1* $name] ? 1 : 2}]
    set sourceY [expr {$side == 1 ? 38.5 : 40.0}]
    set drainY [expr {$side == 1 ? 46.5 : 48.0}]
    set gateY [expr {$side == 1 ? 51.0 : 51.8}]
    via via1 [col $name $source] $sourceY
    via via1 [col $name [expr {1 - $source}]] $drainY
    vwire metal1 [finger $name 0] [expr {[gate $name] - 0.115}] [expr {$gateY + 0.13}] 0.32
    via via1 [finger $name 0] $gateY
}
foreach {name dx} {cdum1 -5.0 cdum2 5.0} {
    mos $name nfet_01v8_lvt 12.5 0.5 1 [expr {133.0 + $dx}] 43.55
    tie $name
}
rect metal1 [expr {133.0 - 6.5}] 49.5 [expr {133.0 - 5.4}] 50.19
rect metal1 [expr {133.0 + 5.4}] 49.5 [expr {133.0 + 6.5}] 50.19
ring psc 126.5 36.4 139.5 52.6

# run the cascode straps to the channels
hwire metal2 38.5 52.1 [expr {133.0 + 3.6}]
hwire metal2 40.0 [expr {133.0 - 1.6}] 213.9
hwire metal2 46.5 49.7 [expr {133.0 + 2.8}]
hwire metal2 48.0 [expr {133.0 - 0.8}] 216.3
hwire metal2 51.0 53.3 [expr {133.0 + 3.2}]
hwire metal2 51.8 [expr {133.0 - 1.2}] 212.7
via via2 123.5 38.5
via via2 142.5 40.0
vwire metal3 123.5 14.0 38.5 0.4
vwire metal3 142.5 11.5 40.0 0.4

# tie the tail ring to the vss rail
rect metal1 112.4 1.7 153.6 2.3
vias via1 112.8 1.87 153.2 2.13
vias via2 112.8 1.86 153.2 2.14

puts "estra_opamp: output stages and compensation"

foreach side {1 2} {
    set out [expr {$side == 1 ? "outp" : "outn"}]

    # draw the output sinks, two rows of 30 fingers
    mos xmk${side}a nfet_01v8 2.5 1 30 [mx $side 22.0] 4.25
    mos xmk${side}b nfet_01v8 2.5 1 30 [mx $side 22.0] 8.15 1
    for {set k 0} {$k <= 30} {incr k 2} {
        colTo xmk${side}a $k 2.0
        colTo xmk${side}b $k 10.3
    }
    for {set k 1} {$k < 30} {incr k 2} {
        via via1 [col xmk${side}a $k] 4.75
        via via1 [col xmk${side}b $k] 8.15
    }
    rect metal1 [expr {[finger xmk${side}a 0] - 0.48}] 5.66 [expr {[finger xmk${side}a 29] + 0.48}] 6.74
    foreach j {0 10 19 29} {
        via via1 [finger xmk${side}a $j] 5.775
    }
    foreach y {4.75 8.15} {
        hwire metal2 $y [mx $side 0.6] [expr {$side == 1 ? [col xmk1a 29] + 0.16 : [col xmk2a 1] - 0.16}]
        via via2 [mx $side 0.9] $y
    }
    ring psc [mx $side 1.4] 2.0 [mx $side 42.6] 10.3
    rect metal1 [mx $side 1.4] 1.7 [mx $side 42.6] 2.3
    vias via1 [mx $side 1.8] 1.87 [mx $side 42.2] 2.13
    vias via2 [mx $side 1.8] 1.86 [mx $side 42.2] 2.14

    # run the output trunk beside the capacitors
    vwire metal3 [mx $side 0.9] 4.6 171.0 0.6

    # draw the output device
    set name xmo$side
    mos $name pfet_01v8_lvt 15 0.5 4 [mx $side 8.0] 21.5 1
    gateBar $name 0 $name 3
    set x [finger $name [expr {$side == 1 ? 0 : 3}]]
    vwire metal1 $x 12.67 [expr {[gate $name] + 0.115}] 0.32
    via via1 $x 12.8
    foreach k {1 3} {
        via via1 [col $name $k] 22.0
    }
    hwire metal2 22.0 [mx $side 0.6] [mx $side 8.95]
    via via2 [mx $side 0.9] 22.0
    foreach k {0 2 4} {
        colTo $name $k 30.2
    }
    ring nsc [mx $side 4.5] 11.7 [mx $side 11.5] 30.2
    rect metal1 [mx $side 9.9] 29.9 [mx $side 11.6] 30.5
    vias via1 [mx $side 10.1] 30.07 [mx $side 11.4] 30.33
    hwire metal2 30.2 [mx $side 10.0] [mx $side 48.9]
    vias via2 [mx $side 47.1] 30.06 [mx $side 48.7] 30.34

    # place the nulling resistor below the zc spine
    res xrz$side res_high_po_2p85 7.06 [mx $side 38.0] 18.0
    via via1 [mx $side 38.0] 12.8
    hwire metal2 12.8 [mx $side 6.6] [mx $side 49.7]
    stack [mx $side 38.0] 22.5 4
    vwire metal4 [mx $side 38.0] 22.3 144.0 1.5
}

# place the side 1 Miller units, each wired on its own
foreach {name y} {xcc1a 47.0 xcc1b 79.0 xcc1c 111.0 xcc1d 143.0} {
    cap $name 29.5 19.5 $y 1
    rect metal3 0.6 [expr {$y - 1.0}] 3.9 [expr {$y + 1.0}]
    rect metal4 34.7 [expr {$y - 1.0}] 37.3 [expr {$y + 1.0}]
}

# place the side 2 Miller units, each wired on its own
foreach {name y} {xcc2a 47.0 xcc2b 79.0 xcc2c 111.0 xcc2d 143.0} {
    cap $name 29.5 246.5 $y
    rect metal3 262.1 [expr {$y - 1.0}] 265.4 [expr {$y + 1.0}]
    rect metal4 228.7 [expr {$y - 1.0}] 231.3 [expr {$y + 1.0}]
}

foreach side {1 2} {

    # place the sense bypass capacitor
    cap xcs$side 10 [mx $side 10.0] 166.0 [expr {$side == 1}]
    rect metal3 [mx $side 0.6] 165.0 [mx $side 4.2] 167.0

    # place the start-up pull-down
    set name xmsu$side
    mos $name nfet_01v8 2 0.5 1 [mx $side 24.0] 178.0
    set drain [expr {$side == 1 ? 1 : 0}]
    colTo $name [expr {1 - $drain}] 174.8
    via via1 [col $name $drain] 178.0
    hwire metal2 178.0 [col $name $drain] [mx $side 49.7]
    via via2 [mx $side 49.7] 178.0
    ring psc [mx $side 21.0] 174.8 [mx $side 27.0] 183.0
    ringTap [mx $side 24.6] [mx $side 27.1] 174.8
    hwire metal2 174.8 [mx $side 24.6] [mx $side 46.3]
    vias via2 [mx $side 44.5] 174.66 [mx $side 46.1] 174.94
}

# wire the xmsu1 gate to start
vwire metal1 24.0 [expr {[gate xmsu1] - 0.115}] 181.63 0.32
stack 24.0 181.5 4

# wire the xmsu2 gate to start
vwire metal1 242.0 [expr {[gate xmsu2] - 0.115}] 181.63 0.32
stack 242.0 181.5 4

# run start across the middle band
hwire metal4 181.5 23.8 242.2 0.4

puts "estra_opamp: local bias, CMFB and start-up"

# place the local bias PMOS row
foreach {name w l nf xc} {
    xmqd 1 1 1 64.79
    xmqm 1 1 1 67.57
    xmb4 8 2 1 70.85
    xmb1 8 2 2 75.775
    xmb0 8 2 2 81.845
    xmb2 8 2 2 87.915
    xmb3 8 2 2 93.985
    xmlb 5.9 1 3 99.7
    xmyr 10 1 2 104.415
} {
    mos $name pfet_01v8 $w $l $nf $xc [expr {157.2 - $w / 2.0}]
}
foreach {name sources} {xmqd {0} xmqm {0} xmb4 {0} xmb1 {0 2} xmb0 {0 2} xmb2 {0 2} xmb3 {0 2} xmlb {0 2} xmyr {0 2}} {
    foreach k $sources {
        colTo $name $k 146.3
    }
}
gateBar xmqd 0 xmqm 0
gateBar xmb4 0 xmb3 1
gateBar xmlb 0 xmyr 1
diode xmqd 1
diode xmb0 1
diode xmlb 1
diode xmlb 3
ring nsc 62.5 146.3 107.4 158.6
foreach {x1 x2} {62.8 63.6  79.0 80.2  99.8 100.9} {
    ringTap $x1 $x2 146.3
    rect metal2 [expr {$x1 + 0.1}] 144.5 [expr {$x2 - 0.1}] 146.45
}

# run the aux bias currents and vrefx to the left channel
via via1 [col xmb4 1] 149.8
hwire metal2 149.8 52.1 [col xmb4 1]
via via2 52.1 149.8
via via1 [col xmb1 1] 151.0
hwire metal2 151.0 53.3 [col xmb1 1]
via via2 53.3 151.0
via via1 [col xmb2 1] 152.2
hwire metal2 152.2 55.7 [col xmb2 1]
via via2 55.7 152.2

# bring the other PMOS row nets up to the bus
stack [col xmb3 1] 153.4 3
vwire metal3 [col xmb3 1] 153.4 161.0 0.4
stack [col xmyr 1] 150.0 3
vwire metal3 [col xmyr 1] 150.0 168.0 0.4
stack 102.38 157.52 3
vwire metal3 102.38 157.52 162.0 0.4
stack 66.18 157.52 3
vwire metal3 66.18 157.52 163.0 0.4
stack [col xmqm 1] 156.7 3
vwire metal3 [col xmqm 1] 156.7 181.5 0.4
up [col xmqm 1] 181.5

# place the CMFB sense resistors, sides alternating
foreach {name dx} {
    rsdum1 -6.6 xrs1a -5.4 xrs2e -4.2 xrs1b -3.0 xrs2d -1.8 xrs1c -0.6
    xrs2c 0.6 xrs1d 1.8 xrs2b 3.0 xrs1e 4.2 xrs2a 5.4 rsdum2 6.6
} {
    res $name res_high_po_0p35 39.27 [expr {133.0 + $dx}] 173.5
}
foreach {x1 x2 y} {127.6 130.0 194.7  132.4 134.8 194.7  130.0 132.4 153.4  134.8 137.2 153.4
                   138.4 136.0 193.6  133.6 131.2 193.6  136.0 133.6 152.3  131.2 128.8 152.3} {
    via via1 $x1 $y
    via via1 $x2 $y
    hwire metal2 $y $x1 $x2
}

# bring the chain ends to the bus
stack 127.6 153.4 3
vwire metal3 127.6 153.4 159.5 0.4
stack 138.4 152.3 3
vwire metal3 138.4 152.3 159.5 0.4
stack 137.2 194.7 3
vwire metal3 137.2 166.0 194.7 0.4
stack 128.8 193.6 3
vwire metal3 128.8 166.0 193.6 0.4

# tie the dummy segments to vss
foreach x {126.4 139.6} {
    stack $x 152.85 3
    stack $x 194.2 3
    vwire metal3 $x 152.85 194.2 0.4
    vwire metal2 $x 194.2 202.3
}

# place the vrefx resistor
res xrxa res_high_po_0p69 38.26 125.2 173.5
res xrxb res_high_po_0p69 38.26 124.0 173.5
rect metal1 123.705 152.6 125.495 153.2
stack 125.2 193.5 3
vwire metal3 125.2 167.0 193.5 0.4
stack 124.0 193.5 3
vwire metal3 124.0 164.0 193.5 0.4

# place the vrefy resistor
res xrya res_high_po_0p69 45.84 140.8 173.5
res xryb res_high_po_0p69 45.84 142.0 173.5
rect metal1 140.505 149.3 142.295 149.9
stack 140.8 197.4 3
vwire metal3 140.8 168.0 197.4 0.4
stack 142.0 197.4 3
vwire metal3 142.0 165.0 197.4 0.4

# place the NMOS bias family, diode in the middle
foreach {name w nf xc} {
    xmqt 2 1 160.79
    xmn2 2.5 3 164.66
    xmn1 2.5 2 169.175
    xmn0 2.5 2 173.045
    xmn3 2.5 1 176.27
    xmct 2.5 4 180.785
    xmqs 1 1 185.3
} {
    mos $name nfet_01v8 $w 1 $nf $xc [expr {197.3 + $w / 2.0}] 1
}
foreach {name sources} {xmqt {0} xmn2 {0 2} xmn1 {0 2} xmn0 {0 2} xmn3 {0} xmct {0 2 4} xmqs {0}} {
    foreach k $sources {
        colTo $name $k 200.7
    }
}
gateBar xmqt 0 xmqs 0
rect metal1 158.9 196.91 160.4 197.14
diode xmn0 1
stack 159.2 197.025 3
vwire metal3 159.2 161.0 197.025 0.4

# bring the bias family drains out
via via1 [col xmn2 1] 198.1
via via1 [col xmn2 3] 198.1
hwire metal2 198.1 [col xmn2 1] [col xmn2 3]
via via2 [col xmn2 2] 198.1
vwire metal3 [col xmn2 2] 164.0 198.1 0.4
foreach {name y} {xmn1 162.0 xmn3 165.0 xmqs 181.5} {
    set x [col $name 1]
    stack $x 198.1 3
    vwire metal3 $x $y 198.1 0.4
}
stack [col xmqt 1] 198.1 3
vwire metal3 [col xmqt 1] 183.0 198.1 0.4
via via1 [col xmct 1] 199.2
via via1 [col xmct 3] 199.2
hwire metal2 199.2 174.5 [col xmct 3]
via via2 174.5 199.2
vwire metal3 174.5 183.5 199.2 0.4

# place the replica, comparator and CMFB pair
foreach {name w l xc} {xmxr 12.5 0.5 154.54  xmqa 8 0.5 156.54  xmqb 1 0.5 158.54} {
    mos $name nfet_01v8_lvt $w $l 1 $xc [expr {182.5 + $w / 2.0}] 1
}
foreach {name xc} {cmdum1 161.0 xmca1 163.4 xmcb1 165.8 xmcb2 168.2 xmca2 170.6 cmdum2 173.0} {
    mos $name nfet_01v8_lvt 5 1 1 $xc 185.0 1
}

# feed vdd from the AuxP rail
via via1 [col xmxr 0] 189.5
via via1 [col xmqa 0] 189.5
hwire metal2 189.5 [col xmxr 0] [col xmqa 0]
via via2 155.5 189.5
rect metal2 155.3 144.5 155.7 146.0
via via2 155.5 145.8
vwire metal3 155.5 145.8 189.5 0.4

# wire the replica source to xrep
via via1 [col xmxr 1] 184.0
hwire metal2 184.0 153.5 [col xmxr 1]
via via2 153.5 184.0
vwire metal3 153.5 164.0 184.0 0.4

# wire the comparator tail and output
via via1 [col xmqa 1] 183.0
via via1 [col xmqb 0] 183.0
hwire metal2 183.0 [col xmqa 1] [col xmqt 1]
via via2 [col xmqt 1] 183.0
colTo xmqb 1 185.63
via via1 [col xmqb 1] 185.5
hwire metal2 185.5 [col xmqb 1] 160.2
via via2 160.2 185.5
vwire metal3 160.2 163.0 185.5 0.4

# strap the CMFB pair
foreach {name source drain drainY} {xmca1 0 1 185.0  xmcb1 1 0 186.5  xmcb2 0 1 186.5  xmca2 1 0 185.0} {
    via via1 [col $name $source] 183.5
    via via1 [col $name $drain] $drainY
}
hwire metal2 183.5 [col xmca1 0] 174.5
via via2 174.5 183.5
hwire metal2 185.0 [col xmca1 1] 211.5
via via2 211.5 185.0
hwire metal2 186.5 [col xmcb1 0] 210.3
via via2 210.3 186.5
foreach name {cmdum1 cmdum2} {
    tie $name
    rect metal1 [expr {[finger $name 0] - 0.25}] 179.3 [expr {[finger $name 0] + 0.25}] 182.3
}

# wire the lower-row gates
foreach {name track} {xmxr 180.4 xmqa 181.2 xmqb 180.4 xmca1 181.2 xmcb1 180.4 xmcb2 180.4 xmca2 181.2} {
    set x [finger $name 0]
    vwire metal1 $x [expr {$track - 0.13}] [expr {[gate $name] + 0.115}] 0.32
    via via1 $x $track
}
hwire metal2 180.4 [finger xmxr 0] [finger xmcb2 0]
hwire metal2 181.2 [finger xmqa 0] [finger xmca2 0]
via via2 162.4 181.2
vwire metal3 162.4 166.0 181.2 0.4

# tap the NMOS ring to the AuxN rail
ring psc 152.8 179.3 187.5 200.7
foreach {x1 x2} {154.0 158.0  170.0 171.0} {
    ringTap $x1 $x2 200.7
    rect metal2 [expr {$x1 + 0.1}] 200.55 [expr {$x2 - 0.1}] 202.3
}

# run the metal4 bus across the band
hwire metal4 159.5 0.9 127.6 0.4
hwire metal4 159.5 138.4 265.1 0.4
hwire metal4 161.0 50.9 159.2 0.4
hwire metal4 162.0 54.5 [col xmn1 1] 0.4
hwire metal4 163.0 66.18 160.2 0.4
hwire metal4 164.0 124.0 [col xmn2 2] 0.4
hwire metal4 165.0 56.9 [col xmn3 1] 0.4
hwire metal4 166.0 15.3 250.7 0.4
hwire metal4 167.0 52.1 125.2 0.4
hwire metal4 168.0 [col xmyr 1] 140.8 0.4
foreach {x y} [list 0.9 159.5 127.6 159.5 138.4 159.5 265.1 159.5 \
        50.9 161.0 [col xmb3 1] 161.0 159.2 161.0 \
        54.5 162.0 102.38 162.0 [col xmn1 1] 162.0 \
        66.18 163.0 160.2 163.0 \
        124.0 164.0 153.5 164.0 [col xmn2 2] 164.0 \
        56.9 165.0 142.0 165.0 [col xmn3 1] 165.0 \
        128.8 166.0 137.2 166.0 162.4 166.0 \
        52.1 167.0 125.2 167.0 \
        [col xmyr 1] 168.0 140.8 168.0 \
        [col xmqs 1] 181.5] {
    up $x $y
}

puts "estra_opamp: PMOS cascodes and loads"

# place the PMOS cascodes, sides alternating
foreach {name dx} {
    xmcp1e -11.7 xmcp2d -9.1 xmcp1c -6.5 xmcp2b -3.9 xmcp1a -1.3
    xmcp2a 1.3 xmcp1b 3.9 xmcp2c 6.5 xmcp1d 9.1 xmcp2e 11.7
} {
    mos $name pfet_01v8_lvt 15 0.5 2 [expr {133.0 + $dx}] 303.6 1
    set side [string index $name 4]
    set sourceY [expr {$side == 1 ? 297.5 : 299.0}]
    set drainY [expr {$side == 1 ? 308.0 : 309.5}]
    set track [expr {$side == 1 ? 294.5 : 295.3}]
    via via1 [col $name 0] $sourceY
    via via1 [col $name 2] $sourceY
    via via1 [col $name 1] $drainY
    gateBar $name 0 $name 1
    vwire metal1 [finger $name 0] [expr {$track - 0.13}] [expr {[gate $name] + 0.115}] 0.32
    via via1 [finger $name 0] $track
}
foreach {name dx} {pcdum1 -13.9 pcdum2 13.9} {
    mos $name pfet_01v8_lvt 15 0.5 1 [expr {133.0 + $dx}] 303.6 1
    tie $name
    rect metal1 [expr {133.0 + $dx - 0.25}] 293.5 [expr {133.0 + $dx + 0.25}] 296.0
}
hwire metal2 294.5 53.3 [expr {133.0 + 9.1 - 0.395}]
hwire metal2 295.3 [expr {133.0 - 9.1 - 0.395}] 212.7
hwire metal2 297.5 52.1 [expr {133.0 + 9.1 + 0.79}]
hwire metal2 299.0 [expr {133.0 - 9.1 - 0.79}] 213.9
hwire metal2 308.0 49.7 [expr {133.0 + 9.1}]
hwire metal2 309.5 [expr {133.0 - 9.1}] 216.3

# place the load row, sides alternating
set loads {}
foreach {k left right} {0 xml1a xml2a  1 xmcmp2a xmcmp1a  2 xmcmp1b xmcmp2b  3 xml2b xml1b  4 xml1c xml2c
                        5 xmcmp2c xmcmp1c  6 xmcmp1d xmcmp2d  7 xml2d xml1d  8 xml1e xml2e} {
    lappend loads $left [expr {133.0 - 6.695 - 3.6 * $k}] $right [expr {133.0 + 6.695 + 3.6 * $k}]
}
foreach {name xc} $loads {
    set type [expr {[string match xml* $name] ? "pfet_01v8" : "pfet_01v8_lvt"}]
    mos $name $type 10 1 2 $xc 319.75 1
    colTo $name 0 325.7
    colTo $name 2 325.7
    set side [string index $name end-1]
    via via1 [col $name 1] [expr {$side == 1 ? 318.0 : 320.0}]
    set track [expr {[string match xml* $name] ? 312.4 : 313.2}]
    gateBar $name 0 $name 1
    vwire metal1 [finger $name 0] [expr {$track - 0.13}] [expr {[gate $name] + 0.115}] 0.32
    via via1 [finger $name 0] $track
}
foreach {name xc track} {xmcd 130.55 313.2 xmce 135.45 314.0} {
    mos $name pfet_01v8_lvt 10 1 3 $xc 319.75 1
    colTo $name 0 325.7
    colTo $name 2 325.7
    gateBar $name 0 $name 2
    diode $name 1
    diode $name 3
    vwire metal1 [finger $name 0] [expr {$track - 0.13}] [expr {[gate $name] + 0.115}] 0.32
    via via1 [finger $name 0] $track
}
foreach {name dx} {pldum1 -38.45 pldum2 38.45} {
    mos $name pfet_01v8 10 1 1 [expr {133.0 + $dx}] 319.75 1
    tie $name
}
rect metal1 93.0 314.2 95.3 315.05
rect metal1 170.7 314.2 173.0 315.05
hwire metal2 312.4 54.5 [expr {133.0 + 34.85}]
hwire metal2 313.2 [expr {133.0 - 28.94}] 211.5
hwire metal2 314.0 [expr {133.0 + 1.16}] 210.3
hwire metal2 318.0 52.1 [expr {133.0 + 31.895}]
hwire metal2 320.0 [expr {133.0 - 31.895}] 213.9

# tap the PMOS well under the vdd rail
# The tap line between the rows keeps the cascodes within the 15 um latch-up reach.
ring nsc 93.0 293.5 173.0 325.7
tapLine nsc 93.0 173.0 311.6
rect metal1 93.0 325.4 173.0 326.0
vias via1 93.4 325.57 172.6 325.83
vias via2 93.4 325.56 172.6 325.84

puts "estra_opamp: channel tracks and aux pins"

# run the left channel tracks
vwire metal3 49.7 12.8 308.0 0.4
foreach y {12.8 46.5 178.0 308.0} {
    via via2 49.7 $y
}
via via2 50.9 5.775
vwire metal3 50.9 5.775 161.0 0.4
tracks {
    52.1 38.5 65.0 {38.5 65.0}
    53.3 51.0 75.0 {51.0 75.0}
    52.1 100.0 167.0 {100.0 149.8}
    53.3 110.0 151.0 {110.0 151.0}
    54.5 162.0 312.4 {312.4}
    55.7 152.2 237.0 {152.2 237.0}
    56.9 165.0 247.0 {247.0}
    52.1 277.0 318.0 {277.0 297.5 318.0}
    53.3 267.0 294.5 {267.0 294.5}
}
foreach {y x} {65.0 52.1  75.0 53.3  100.0 52.1  110.0 53.3  237.0 55.7  247.0 56.9  267.0 53.3  277.0 52.1} {
    hwire metal2 $y $x 59.0 0.4
}

# run the right channel tracks
vwire metal3 216.3 12.8 309.5 0.4
foreach y {12.8 48.0 178.0 309.5} {
    via via2 216.3 $y
}
tracks {
    213.9 40.0 65.0 {40.0 65.0}
    212.7 51.8 75.0 {51.8 75.0}
    211.5 185.0 313.2 {313.2}
    210.3 186.5 314.0 {314.0}
    213.9 277.0 320.0 {277.0 299.0 320.0}
    212.7 267.0 295.3 {267.0 295.3}
}
foreach {y x} {65.0 213.9  75.0 212.7  267.0 212.7  277.0 213.9} {
    hwire metal2 $y 207.0 $x 0.4
}

# label the stability break nets
pin x1 metal3 51.95 55.0 52.25 56.0
pin x2 metal3 213.75 55.0 214.05 56.0
pin gcn1 metal3 53.15 60.0 53.45 61.0
pin gcn2 metal3 212.55 60.0 212.85 61.0
pin y1 metal3 51.95 285.0 52.25 286.0
pin y2 metal3 213.75 285.0 214.05 286.0
pin gcp1 metal3 53.15 280.0 53.45 281.0
pin gcp2 metal3 212.55 280.0 212.85 281.0
pin cmfb metal3 211.35 250.0 211.65 251.0

# label the ports in subcircuit order
pin inp metal2 119.0 21.25 120.0 21.55 1
pin inn metal2 146.0 22.05 147.0 22.35 1
pin outp metal3 0.6 100.0 1.2 101.0 1
pin outn metal3 264.8 100.0 265.4 101.0 1
pin vcm metal2 161.5 180.25 162.5 180.55 1
pin ibias metal1 77.0 157.405 78.0 157.635 1
pin vdd metal3 100.0 326.0 110.0 328.0 1
pin vss metal3 100.0 1.0 110.0 3.0 1

}

# Extract the hierarchy once before writing. Magic drops the rpm implant of a poly resistor
# cell that was already written in this session, as the aux scripts do, and extraction clears
# that state.
puts "estra_opamp: extracting to refresh the aux resistors"
select clear
select top cell
extract path build/layout
extract all
foreach file [glob -nocomplain build/layout/*.ext] {
    file delete $file
}

select clear
select top cell
puts "estra_opamp: writing build/layout/estra_opamp.gds"
gds write build/layout/estra_opamp.gds
