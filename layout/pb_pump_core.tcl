file delete -force pb_pump_core.mag
load pb_pump_core

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc via {kind x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    sky130::${kind}_draw
}

# a shape and its mirror image about x = 0
proc both {command kind x1 y1 x2 y2} {
    $command $kind $x1 $y1 $x2 $y2
    $command $kind [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc place {name device cx cy flip args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$flip} {sideways}
    set width [magic::i2u [box width]]
    set height [magic::i2u [box height]]
    move to [expr {$cx - $width / 2.0}]um [expr {$cy - $height / 2.0}]um
    select clear
}

proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# source and drain contacts, then gates, of a device centred at x with nf fingers at 0.79 um pitch
proc contacts {x nf} {
    set list {}
    for {set k 0} {$k <= $nf} {incr k} {lappend list [expr {$x + ($k - $nf / 2.0) * 0.79}]}
    return $list
}

proc fingers {x nf} {
    set list {}
    for {set k 0} {$k < $nf} {incr k} {lappend list [expr {$x + ($k - ($nf - 1) / 2.0) * 0.79}]}
    return $list
}

# via1 on every other contact, from the first, over a bar from y1 to y2
proc tap {x nf first y1 y2} {
    set k 0
    foreach contact [contacts $x $nf] {
        if {$k >= $first && ($k - $first) % 2 == 0} {
            both via via1 [expr {$contact - 0.13}] $y1 [expr {$contact + 0.13}] $y2
        }
        incr k
    }
}

# met1 bars over the gate contacts above and below fingers of width w, with the via stack to the
# gate trunk over the innermost finger on the bar at the side given
proc gate {x nf w y side} {
    set first [lindex [fingers $x $nf] 0]
    set last [lindex [fingers $x $nf] end]
    foreach offset [list [expr {$w / 2.0 + 0.16}] [expr {-$w / 2.0 - 0.45}]] {
        both rect m1 [expr {$first - 0.23}] [expr {$y + $offset}] [expr {$last + 0.23}] [expr {$y + $offset + 0.29}]
    }
    set y [expr {$y + $side * ($w / 2.0 + 0.305)}]
    both via via1 [expr {$last - 0.13}] [expr {$y - 0.13}] [expr {$last + 0.13}] [expr {$y + 0.13}]
    both via via2 [expr {$last - 0.3}] [expr {$y - 0.3}] [expr {$last + 0.3}] [expr {$y + 0.3}]
}

# a deep n-well around the box, its ring contacted on met1, and its isolated p-well
proc deep_nwell {half_width y half_height} {
    box -${half_width}um [expr {$y - $half_height}]um ${half_width}um [expr {$y + $half_height}]um
    sky130::mvdeep_nwell_draw
    set inner_x [expr {$half_width - 1.03}]
    set inner_y [expr {$half_height - 1.03}]
    rect pwell -$inner_x [expr {$y - $inner_y}] $inner_x [expr {$y + $inner_y}]
    set ring_x [expr {$half_width + 0.03}]
    set ring_y [expr {$half_height + 0.03}]
    both via mcon [expr {$ring_x - 0.085}] [expr {$y - $inner_y}] [expr {$ring_x + 0.085}] [expr {$y + $inner_y}]
    foreach side {-1 1} {
        set edge [expr {$y + $side * $ring_y}]
        via mcon [expr {0.64 - $ring_x}] [expr {$edge - 0.085}] [expr {$ring_x - 0.64}] [expr {$edge + 0.085}]
    }
}

# met3 gate trunks from bottom to top, and met4 links from each trunk out to x = -reach and
# x = reach at y = low and y = low + gap
proc links {bottom top low gap reach} {
    global trunk
    both rect m3 -[expr {$trunk + 0.3}] $bottom -[expr {$trunk - 0.3}] $top
    foreach side {-1 1} y [list $low [expr {$low + $gap}]] {
        set edge [expr {$side * $reach}]
        rect m4 $edge $y [expr {-$side * ($trunk + 0.3)}] [expr {$y + 1.0}]
        via via3 $edge $y [expr {$side * ($reach - 2.0)}] [expr {$y + 1.0}]
        via via3 [expr {-$side * ($trunk - 0.3)}] $y [expr {-$side * ($trunk + 0.3)}] [expr {$y + 1.0}]
    }
}

# Plate and switch wires are sized for their peak current at the kit's rms limit, 6.1 mA/um on
# met1 and met2 and 14.9 mA/um on met3 and met4. A stage 2 plate peaks at 6.0 mA with start-up
# and carries 0.23 mA rms once settled (bench pump_core at ff_hot, extracted), so these wires
# are at least 2 um of met2 or 1 um of met3 or met4. The 0.23 um source and drain stripes of
# the generated devices are held to the limit on their rms current only.

# Each flying capacitor is 4 by 3 units with its bottom plate (met3) on its driver port at the
# outer edge and its top plate (met4) on a bus along the edge that faces the other stage. The
# two halves are mirror images about x = 0 and the switches sit in the column between them.
set column 27.0
set pitch_x 33.06
set pitch_y 31.6
set stage1_caps 0.0
set stage2_caps 104.0

place c1 sky130_fd_pr__cap_mim_m3_1 -92.52 47.4 1 w 30 l 30 nx 4 ny 3
place c2 sky130_fd_pr__cap_mim_m3_1 92.52 47.4 0 w 30 l 30 nx 4 ny 3
place c3 sky130_fd_pr__cap_mim_m3_1 -92.52 151.4 1 w 30 l 30 nx 4 ny 3
place c4 sky130_fd_pr__cap_mim_m3_1 92.52 151.4 0 w 30 l 30 nx 4 ny 3

foreach bottom [list $stage1_caps $stage2_caps] {
    both rect m3 $column [expr {$bottom + 0.6}] [expr {$column + 131.04}] [expr {$bottom + 94.2}]
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {$column + $i * $pitch_x}]
        for {set j 0} {$j < 2} {incr j} {
            set y [expr {$bottom + 30.0 + $j * $pitch_y}]
            both rect m4 [expr {$x + 1.0}] $y [expr {$x + 29.0}] [expr {$y + 3.2}]
        }
        if {$bottom == $stage1_caps} {
            both rect m4 [expr {$x + 1.0}] 90.0 [expr {$x + 29.0}] 98.8
        } else {
            both rect m4 [expr {$x + 1.0}] 99.8 [expr {$x + 29.0}] 109.0
        }
    }
}

# Switch sizes of cells/pb_pump_core.sch. The stage 1 PMOS are drawn as five fingers and the
# stage 2 PMOS as three, and each NMOS as one finger, so that extraction finds one device per
# finger. An odd number of fingers puts a V1 or VPUMP contact innermost, under the riser. Each
# pair stands 0.14 um (PMOS) or 0.44 um (NMOS) apart about x = 0, which puts the innermost
# finger of every device at x = 1.61, under its gate trunk.
set nmos_w 14.0
set pmos1_w 24.0
set pmos1_nf 5
set pmos2_w 20.0
set pmos2_nf 3
set nmos_half [expr {$nmos_w / 2.0}]
set pmos1_half [expr {$pmos1_w / 2.0}]
set pmos2_half [expr {$pmos2_w / 2.0}]
set nmos_x 1.61
set pmos1_x [expr {0.07 + ($pmos1_nf * 0.79 + 2.29) / 2.0}]
set pmos2_x [expr {0.07 + ($pmos2_nf * 0.79 + 2.29) / 2.0}]
set trunk 1.61

# The switches stack up the column from y = 26.66, with 5.175 um between a deep n-well and a
# PMOS well, over the 4.5 um of rule nwell.7.
set deep_half_width [expr {$nmos_x + 1.39 + 2.05}]
set deep_half_height [expr {$nmos_half + 1.29 + 2.05}]
set well1_half [expr {$pmos1_half + 1.485}]
set well2_half [expr {$pmos2_half + 1.485}]
set nmos1_y [expr {26.66 + $deep_half_height}]
set pmos1_y [expr {$nmos1_y + $deep_half_height + 5.175 + $well1_half}]
set nmos2_y [expr {$pmos1_y + $well1_half + 5.175 + $deep_half_height}]
set pmos2_y [expr {$nmos2_y + $deep_half_height + 5.175 + $well2_half}]
set resistor_y [expr {$pmos2_y + $well2_half + 24.51}]

# top plate buses and plate trunks
both rect m4 23.5 95.8 155.18 98.8
both via via3 23.5 95.8 25.5 98.8
both rect m3 23.5 [expr {$nmos1_y + 1.0}] 25.5 [expr {max(98.8, $pmos1_y + 4.5)}]
both rect m4 13.0 99.8 155.18 102.8
both via via3 13.0 99.8 15.0 102.8
both rect m3 13.0 [expr {min(99.8, $nmos2_y + 1.0)}] 15.0 [expr {$pmos2_y - 0.5}]

# Both deep n-wells are tied to VIN. The stage 1 p-well and its taps sit at VSS and the stage 2
# p-well and its taps at VIN, and VIN is the supply itself, so a deep n-well is never below its
# p-well, at power-up included. The n+ sources and drains lie inside the p-wells and form no
# junction with the deep n-well. A pumped node such as V1 or VPUMP would lag VIN at power-up.

# stage 1 NMOS in a p-well at VSS
place m1 sky130_fd_pr__nfet_g5v0d10v5 -$nmos_x $nmos1_y 0 w $nmos_w l 0.5 nf 1 guard 1 viagl 100 viagr 100 viagt 60 viagb 60
place m2 sky130_fd_pr__nfet_g5v0d10v5 $nmos_x $nmos1_y 0 w $nmos_w l 0.5 nf 1 guard 1 viagl 100 viagr 100 viagt 60 viagb 60
deep_nwell $deep_half_width $nmos1_y $deep_half_height
gate -$nmos_x 1 $nmos_w $nmos1_y 1
tap -$nmos_x 1 0 [expr {$nmos1_y + 1.0}] [expr {$nmos1_y + 3.0}]
both rect m2 -2.135 [expr {$nmos1_y + 1.0}] -25.5 [expr {$nmos1_y + 3.0}]
both via via2 -23.5 [expr {$nmos1_y + 1.0}] -25.5 [expr {$nmos1_y + 3.0}]
tap -$nmos_x 1 1 [expr {$nmos1_y - 3.0}] [expr {$nmos1_y - 1.0}]
set ring_x [expr {$deep_half_width + 0.03}]
rect m2 [expr {-$ring_x - 0.13}] [expr {$nmos1_y - 3.0}] [expr {$ring_x + 0.13}] [expr {$nmos1_y - 1.0}]
both via via1 [expr {-$ring_x - 0.13}] [expr {$nmos1_y - 3.0}] [expr {-$ring_x + 0.13}] [expr {$nmos1_y - 1.0}]
via via2 -4.4 [expr {$nmos1_y - 3.0}] -3.4 [expr {$nmos1_y - 1.0}]
both via via1 -2.135 [expr {$nmos1_y - $nmos_half - 1.095}] -1.875 [expr {$nmos1_y - $nmos_half - 0.835}]
both rect m2 -1.705 0.0 -2.305 [expr {$nmos1_y - $nmos_half - 0.785}]

# stage 1 PMOS in WELL1
place m3 sky130_fd_pr__pfet_g5v0d10v5 -$pmos1_x $pmos1_y 0 w $pmos1_w l 0.5 nf $pmos1_nf guard 1 viagl 100 viagr 100 viagt 90 viagb 90
place m4 sky130_fd_pr__pfet_g5v0d10v5 $pmos1_x $pmos1_y 0 w $pmos1_w l 0.5 nf $pmos1_nf guard 1 viagl 100 viagr 100 viagt 90 viagb 90
rect nwell -1.0 [expr {$pmos1_y - $well1_half}] 1.0 [expr {$pmos1_y + $well1_half}]
gate -$pmos1_x $pmos1_nf $pmos1_w $pmos1_y -1
tap -$pmos1_x $pmos1_nf 0 [expr {$pmos1_y + 0.5}] [expr {$pmos1_y + 4.5}]
both rect m2 -1.875 [expr {$pmos1_y + 0.5}] -25.5 [expr {$pmos1_y + 4.5}]
both via via2 -23.5 [expr {$pmos1_y + 0.5}] -25.5 [expr {$pmos1_y + 4.5}]
tap -$pmos1_x $pmos1_nf 1 [expr {$pmos1_y - 4.5}] [expr {$pmos1_y - 0.5}]
set outer [expr {0.13 - [lindex [contacts -$pmos1_x $pmos1_nf] 1]}]
rect m2 -$outer [expr {$pmos1_y - 4.5}] $outer [expr {$pmos1_y - 0.5}]

# stage 1 gate trunks and cross links, equal in length and 2.5 um apart in y
links [expr {$nmos1_y + $nmos_half}] [expr {$pmos1_y - $pmos1_half}] [expr {($nmos1_y + $pmos1_y) / 2.0 - 2.25}] 2.5 25.5

# V1 from the stage 1 PMOS to the stage 2 NMOS
rect m2 -1.4 [expr {$pmos1_y - 4.5}] 1.4 [expr {$nmos2_y - 1.0}]

# stage 2 NMOS in a p-well at VIN
place m5 sky130_fd_pr__nfet_g5v0d10v5 -$nmos_x $nmos2_y 0 w $nmos_w l 0.5 nf 1 guard 1 viagl 100 viagr 100 viagt 60 viagb 60
place m6 sky130_fd_pr__nfet_g5v0d10v5 $nmos_x $nmos2_y 0 w $nmos_w l 0.5 nf 1 guard 1 viagl 100 viagr 100 viagt 60 viagb 60
deep_nwell $deep_half_width $nmos2_y $deep_half_height
gate -$nmos_x 1 $nmos_w $nmos2_y 1
tap -$nmos_x 1 0 [expr {$nmos2_y + 1.0}] [expr {$nmos2_y + 3.0}]
both rect m2 -2.135 [expr {$nmos2_y + 1.0}] -15.0 [expr {$nmos2_y + 3.0}]
both via via2 -13.0 [expr {$nmos2_y + 1.0}] -15.0 [expr {$nmos2_y + 3.0}]
tap -$nmos_x 1 1 [expr {$nmos2_y - 3.0}] [expr {$nmos2_y - 1.0}]
rect m2 -1.345 [expr {$nmos2_y - 3.0}] 1.345 [expr {$nmos2_y - 1.0}]
rect m1 -0.66 [expr {$nmos2_y - $nmos_half - 1.08}] 0.66 [expr {$nmos2_y - $nmos_half - 0.85}]
rect m1 -0.3 [expr {$nmos2_y - $deep_half_height - 0.17}] 0.3 [expr {$nmos2_y - $nmos_half - 0.85}]

# VIN trunk to both deep n-wells
set ring_y [expr {$nmos2_y - $deep_half_height - 0.03}]
rect m3 -4.4 0.0 -3.4 [expr {$ring_y + 0.3}]
via via1 -4.4 [expr {$ring_y - 0.13}] -3.4 [expr {$ring_y + 0.13}]
via via2 -4.4 [expr {$ring_y - 0.3}] -3.4 [expr {$ring_y + 0.3}]

# stage 2 PMOS in WELL2
# ring vias at 80% on the top and bottom, since 90% leaves the ring's met1 too close to its sides on three fingers
place m7 sky130_fd_pr__pfet_g5v0d10v5 -$pmos2_x $pmos2_y 0 w $pmos2_w l 0.5 nf $pmos2_nf guard 1 viagl 100 viagr 100 viagt 80 viagb 80
place m8 sky130_fd_pr__pfet_g5v0d10v5 $pmos2_x $pmos2_y 0 w $pmos2_w l 0.5 nf $pmos2_nf guard 1 viagl 100 viagr 100 viagt 80 viagb 80
rect nwell -1.0 [expr {$pmos2_y - $well2_half}] 1.0 [expr {$pmos2_y + $well2_half}]
gate -$pmos2_x $pmos2_nf $pmos2_w $pmos2_y -1
tap -$pmos2_x $pmos2_nf 1 [expr {$pmos2_y - 4.5}] [expr {$pmos2_y - 0.5}]
both rect m2 -1.345 [expr {$pmos2_y - 4.5}] -15.0 [expr {$pmos2_y - 0.5}]
both via via2 -13.0 [expr {$pmos2_y - 4.5}] -15.0 [expr {$pmos2_y - 0.5}]
tap -$pmos2_x $pmos2_nf 0 [expr {$pmos2_y + 0.5}] [expr {$pmos2_y + 4.5}]
set outer [expr {0.13 - [lindex [contacts -$pmos2_x $pmos2_nf] 0]}]
rect m2 -$outer [expr {$pmos2_y + 0.5}] $outer [expr {$pmos2_y + 4.5}]

# stage 2 gate trunks and cross links, equal in length and 2.3 um apart in y
links [expr {$nmos2_y + $nmos_half}] [expr {$pmos2_y - $pmos2_half}] [expr {($nmos2_y + $pmos2_y) / 2.0 - 2.15}] 2.3 15.0

# VPUMP
via via2 -1.5 [expr {$pmos2_y + 0.5}] 1.5 [expr {$pmos2_y + 4.5}]
rect m3 -1.5 [expr {$pmos2_y + 0.5}] 1.5 198.8

# well resistors of five 40 um segments in series, R1 on the right and R2 on the left
place r1 sky130_fd_pr__res_high_po_0p35 8.0 $resistor_y 0 l 40 nx 5 guard 1
place r2 sky130_fd_pr__res_high_po_0p35 -8.0 $resistor_y 0 l 40 nx 5 guard 1
set low [expr {$resistor_y - 21.5}]
set high [expr {$resistor_y + 20.5}]
foreach {left right y} [list 6.34 7.17 $low 7.17 8.0 $high 8.0 8.83 $low 8.83 9.66 $high] {
    both rect m1 [expr {$left - 0.125}] $y [expr {$right + 0.125}] [expr {$y + 1.0}]
}

# R1 from VPUMP to WELL1, whose tie lands on the top of the right stage 1 PMOS ring
set tie_y [expr {$pmos1_y + $pmos1_half + 1.01}]
via via1 6.21 $high 6.47 [expr {$high + 1.0}]
rect m2 -1.2 $high 6.47 [expr {$high + 1.0}]
via via2 -1.2 $high 1.2 [expr {$high + 1.0}]
via via1 9.53 $low 9.79 [expr {$low + 1.0}]
rect m2 9.53 $low 16.3 [expr {$low + 1.0}]
via via2 15.7 $low 16.3 [expr {$low + 1.0}]
rect m3 15.7 [expr {$tie_y - 0.3}] 16.3 [expr {$low + 1.0}]
via via2 15.7 [expr {$tie_y - 0.3}] 16.3 [expr {$tie_y + 0.3}]
rect m2 4.87 [expr {$tie_y - 0.3}] 16.3 [expr {$tie_y + 0.3}]
via via1 4.87 [expr {$tie_y - 0.13}] 5.13 [expr {$tie_y + 0.13}]

# R2 from VBULK to WELL2, whose tie lands on the top of the left stage 2 PMOS ring
set tie_y [expr {$pmos2_y + $pmos2_half + 1.01}]
via via1 -9.53 $low -9.79 [expr {$low + 1.0}]
rect m2 -9.96 [expr {$tie_y - 0.3}] -9.36 [expr {$low + 1.0}]
rect m2 -9.96 [expr {$tie_y - 0.3}] -3.34 [expr {$tie_y + 0.3}]
# stage 2 PMOS body tie
via via1 -3.6 [expr {$tie_y - 0.13}] -3.34 [expr {$tie_y + 0.13}]
rect m1 -6.6 [expr {$high - 0.5}] -6.08 198.8

# substrate tap under the VSS port
box -2.3um 1.0um 2.3um 1.3um
sky130::mvsubconn_draw
via mcon -2.3 1.065 2.3 1.235
rect m1 -2.6 0.0 2.6 1.6
both via via1 -2.265 0.2 -1.745 0.8

# ports
pin VIN metal3 -4.4 0.0 -3.4 1.0 1
pin CA1 metal3 -158.04 46.0 -157.44 48.8 2
pin CB1 metal3 157.44 46.0 158.04 48.8 3
pin CA2 metal3 -158.04 150.0 -157.44 152.8 4
pin CB2 metal3 157.44 150.0 158.04 152.8 5
pin V1 metal2 -1.0 92.0 1.0 94.0 6
pin VPUMP metal3 -1.5 197.8 1.5 198.8 7
pin VBULK metal1 -6.6 197.8 -6.08 198.8 8
pin VSS metal1 -0.3 0.0 0.3 0.5 9

select top cell
writeall force
gds write pb_pump_core
quit -noprompt
