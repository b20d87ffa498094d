# Magic's empty start cell becomes the drivers, since load would read the previous run's .mag from this folder
cellname rename (UNNAMED) pb_drivers
load pb_drivers -silent
drc off

# device widths in um, all L = 0.15 and one finger, as in cells/pb_drivers.sch
array set width {
    up1n 0.42 up1p 1 up2n 0.7 up2p 1.7 up3n 2 up3p 4.7
    outp 16 outn 7
    down2n 0.8 down2p 0.6 down1n 0.42 down1p 1
}

set pitch 1.7
set margin 1.2
set chain_width [expr {2 * $margin + 5 * $pitch}]
set chain_space 1.0
set plate_width 1.5

# rows, bottom to top
set bus_ph2 {0.3 0.9}
set bus_ph1 {1.4 2.0}
set rail_vss {2.6 4.0}
set nmos_top [expr {4.3 + $width(outn) + 0.57}]
set gap 1.4
set pmos_bottom [expr {$nmos_top + $gap}]
set pmos_top [expr {$pmos_bottom + $width(outp) + 0.81}]
set rail_vin [list [expr {$pmos_top + 0.3}] [expr {$pmos_top + 1.7}]]
set cell_top [expr {[lindex $rail_vin 1] + 0.5}]

# gate routing tracks in the gap
set track_mid [expr {$nmos_top + $gap / 2.0}]
set track_up [expr {$pmos_bottom - 0.35}]
set track_down [expr {$nmos_top + 0.35}]

proc um {value} {
    return [format %.3fum $value]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# the generator puts the lower left corner of the device's bounding box at the cursor box
proc nmos {name w cx} {
    global nmos_top
    box [um [expr {$cx - 0.365}]] [um [expr {$nmos_top - $w - 0.57}]] [um [expr {$cx - 0.365}]] [um [expr {$nmos_top - $w - 0.57}]]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l 0.15 nf 1 guard 0 topc 1 botc 0
}

proc pmos {name w cx} {
    global pmos_bottom
    box [um [expr {$cx - 0.545}]] [um $pmos_bottom] [um [expr {$cx - 0.545}]] [um $pmos_bottom]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l 0.15 nf 1 guard 0 topc 0 botc 1
}

# via1 from the end of a drain strip, and a metal2 jog out to the drain wire beside the gate
proc drain_via {x y_end direction side} {
    set y1 [expr {$y_end - $direction * 0.06}]
    set y2 [expr {$y_end - $direction * 0.32}]
    set y3 [expr {$y_end - $direction * 0.38}]
    paint_box metal1 [expr {$x - 0.18}] $y_end [expr {$x + 0.18}] $y3
    paint_box metal2 [expr {$x - $side * 0.18}] $y_end [expr {$x + $side * 0.56}] $y3
    paint_box via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc gate_via {x y} {
    paint_box metal1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    paint_box metal2 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc source_to_rails {cx side wn wp} {
    global nmos_top pmos_bottom rail_vss rail_vin
    set x1 [expr {$cx - $side * 0.105}]
    set x2 [expr {$cx - $side * 0.335}]
    paint_box metal1 $x1 [expr {$nmos_top - 0.44 - $wn}] $x2 [lindex $rail_vss 1]
    paint_box metal1 $x1 [expr {$pmos_bottom + 0.5 + $wp}] $x2 [lindex $rail_vin 0]
}

# inverter whose output leaves on side (+1 right, -1 left) and ends on the gate of the next column
proc inverter {name wn wp cx side} {
    global nmos_top pmos_bottom
    nmos ${name}n $wn $cx
    pmos ${name}p $wp $cx
    paint_box metal1 [expr {$cx - 0.145}] [expr {$nmos_top - 0.28}] [expr {$cx + 0.145}] [expr {$pmos_bottom + 0.295}]
    source_to_rails $cx $side $wn $wp
    set xd [expr {$cx + $side * 0.22}]
    drain_via $xd [expr {$nmos_top - 0.44}] 1 $side
    drain_via $xd [expr {$pmos_bottom + 0.5}] -1 $side
    set xw [expr {$cx + $side * 0.6}]
    paint_box metal2 [expr {$xw - 0.18}] [expr {$nmos_top - 0.44}] [expr {$xw + 0.18}] [expr {$pmos_bottom + 0.5}]
}

# the drain wire runs beside the gate, clear of the via that the previous column lands there
proc output_to {cx side x_next y} {
    set xw [expr {$cx + $side * 0.6}]
    paint_box metal2 [expr {$xw - 0.18}] [expr {$y - 0.19}] $x_next [expr {$y + 0.19}]
    gate_via $x_next $y
}

# phase input: metal2 from its bus up into the gap, then onto the gate of the first column
proc phase_tap {cx side bus} {
    global track_mid
    set xt [expr {$cx - $side * 0.85}]
    set yb [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}]
    paint_box metal2 [expr {$xt - 0.21}] [expr {$yb - 0.21}] [expr {$xt + 0.21}] [expr {$track_mid + 0.19}]
    paint_box via2 [expr {$xt - 0.16}] [expr {$yb - 0.16}] [expr {$xt + 0.16}] [expr {$yb + 0.16}]
    paint_box metal2 [expr {$xt - 0.2}] [expr {$track_mid - 0.19}] $cx [expr {$track_mid + 0.19}]
    gate_via $cx $track_mid
}

# output stage, drains on side and joined by the plate wire on metal3
# The plate wire carries the output PMOS's saturation current, about 4 mA at its peak (bench drivers
# at ff_hot), and is sized for it at the kit's average-current limits of 2.8 mA/um on met1 and met2
# and 6.8 mA/um on met3, with via1 and via2 arrays along the whole drain strips.
proc output_stage {name cx side} {
    global width nmos_top pmos_bottom track_up track_down cell_top rail_vss rail_vin plate_width
    set wn $width(outn)
    set wp $width(outp)
    nmos ${name}n $wn $cx
    pmos ${name}p $wp $cx
    set xd [expr {$cx + $side * 0.22}]
    set n_bottom [expr {$nmos_top - 0.44 - $wn}]
    set n_top [expr {$nmos_top - 0.44}]
    set p_bottom [expr {$pmos_bottom + 0.5}]
    set p_top [expr {$p_bottom + $wp}]
    foreach {y1 y2} [list $n_bottom $n_top $p_bottom $p_top] {
        paint_box metal1 [expr {$xd - 0.18}] $y1 [expr {$xd + 0.18}] $y2
        paint_box metal2 [expr {$xd - 0.18}] $y1 [expr {$xd + 0.18}] $y2
        paint_box via1 [expr {$xd - 0.13}] [expr {$y1 + 0.06}] [expr {$xd + 0.13}] [expr {$y2 - 0.06}]
        paint_box via2 [expr {$xd - 0.16}] [expr {$y1 + 0.06}] [expr {$xd + 0.16}] [expr {$y2 - 0.06}]
    }
    set x3 [expr {$xd - $side * 0.2}]
    paint_box metal3 $x3 $n_bottom [expr {$x3 + $side * $plate_width}] $cell_top

    # wide sources, straight into the rails
    set xs1 [expr {$cx - $side * 0.105}]
    set xs2 [expr {$cx - $side * 1.2}]
    paint_box metal1 $xs1 $n_bottom $xs2 [lindex $rail_vss 1]
    paint_box metal1 $xs1 $p_top $xs2 [lindex $rail_vin 0]

    # separate gates, each reached from its own path
    paint_box metal1 [expr {$cx - 0.16}] [expr {$track_up - 0.19}] [expr {$cx + 0.16}] [expr {$pmos_bottom + 0.295}]
    paint_box metal1 [expr {$cx - 0.16}] [expr {$nmos_top - 0.28}] [expr {$cx + 0.16}] [expr {$track_down + 0.19}]
    return [list $x3 [expr {$x3 + $side * $plate_width}]]
}

proc well_tap {x1 x2} {
    global pmos_bottom rail_vin
    set y1 [expr {$pmos_bottom + 0.4}]
    set y2 [lindex $rail_vin 0]
    paint_box nsd $x1 $y1 $x2 [expr {$y2 + 0.3}]
    paint_box li [expr {$x1 + 0.05}] [expr {$y1 + 0.02}] [expr {$x2 - 0.05}] [expr {$y2 + 0.5}]
    paint_box nsc [expr {$x1 + 0.09}] [expr {$y1 + 0.12}] [expr {$x2 - 0.09}] [expr {$y2 - 0.12}]
    paint_box mcon [expr {$x1 + 0.09}] [expr {$y1 + 0.12}] [expr {$x2 - 0.09}] [expr {$y2 - 0.12}]
    paint_box metal1 [expr {$x1 + 0.03}] [expr {$y1 + 0.06}] [expr {$x2 - 0.03}] $y2
}

# one driver chain: pull-up path from its own phase, pull-down path from the other phase
# The second chain of a stage is the mirror image of the first, so both plate wires are alike.
proc chain {prefix x_left mirror own_bus other_bus} {
    global width pitch margin chain_width track_mid track_up track_down
    set s [expr {$mirror ? -1 : 1}]
    for {set i 0} {$i < 6} {incr i} {
        if {$mirror} {
            set cx($i) [expr {$x_left + $chain_width - $margin - $i * $pitch}]
        } else {
            set cx($i) [expr {$x_left + $margin + $i * $pitch}]
        }
    }

    # pull-up path, three inverters into the output PMOS gate
    inverter ${prefix}_up1 $width(up1n) $width(up1p) $cx(0) $s
    inverter ${prefix}_up2 $width(up2n) $width(up2p) $cx(1) $s
    inverter ${prefix}_up3 $width(up3n) $width(up3p) $cx(2) $s
    phase_tap $cx(0) $s $own_bus
    output_to $cx(0) $s $cx(1) $track_mid
    output_to $cx(1) $s $cx(2) $track_mid
    output_to $cx(2) $s $cx(3) $track_up

    # pull-down path, two inverters into the output NMOS gate
    inverter ${prefix}_down2 $width(down2n) $width(down2p) $cx(4) [expr {-$s}]
    inverter ${prefix}_down1 $width(down1n) $width(down1p) $cx(5) [expr {-$s}]
    phase_tap $cx(5) [expr {-$s}] $other_bus
    output_to $cx(5) [expr {-$s}] $cx(4) $track_mid
    output_to $cx(4) [expr {-$s}] $cx(3) $track_down

    # well taps along both edges of the chain, so that no PMOS lies far from one
    foreach xt [list [expr {$x_left + 0.1}] [expr {$x_left + $chain_width - 0.45}]] {
        well_tap $xt [expr {$xt + 0.35}]
    }

    return [output_stage ${prefix}_out $cx(3) $s]
}

set x 0
set plates {}
foreach {prefix mirror own other} [list a1 0 $bus_ph1 $bus_ph2 b1 1 $bus_ph2 $bus_ph1 a2 0 $bus_ph1 $bus_ph2 b2 1 $bus_ph2 $bus_ph1] {
    lappend plates [chain $prefix $x $mirror $own $other]
    set x [expr {$x + $chain_width + $chain_space}]
}
set cell_right [expr {$x - $chain_space}]

# rails and phase buses across the block
paint_box metal1 0 [lindex $rail_vss 0] $cell_right [lindex $rail_vss 1]
paint_box metal1 0 [lindex $rail_vin 0] $cell_right [lindex $rail_vin 1]
paint_box metal3 0 [lindex $bus_ph1 0] $cell_right [lindex $bus_ph1 1]
paint_box metal3 0 [lindex $bus_ph2 0] $cell_right [lindex $bus_ph2 1]

# substrate taps under the ground rail, well taps under the supply rail
set tap_y1 [expr {[lindex $rail_vss 0] + 0.35}]
set tap_y2 [expr {[lindex $rail_vss 1] - 0.35}]
paint_box psd 0.1 [expr {$tap_y1 - 0.12}] [expr {$cell_right - 0.1}] [expr {$tap_y2 + 0.12}]
paint_box li 0.15 $tap_y1 [expr {$cell_right - 0.15}] $tap_y2
paint_box psc 0.25 [expr {$tap_y1 + 0.1}] [expr {$cell_right - 0.25}] [expr {$tap_y2 - 0.1}]
paint_box mcon 0.25 [expr {$tap_y1 + 0.1}] [expr {$cell_right - 0.25}] [expr {$tap_y2 - 0.1}]

set tap_y1 [expr {[lindex $rail_vin 0] + 0.35}]
set tap_y2 [expr {[lindex $rail_vin 1] - 0.35}]
paint_box nwell -0.2 [expr {$pmos_bottom}] [expr {$cell_right + 0.2}] [expr {[lindex $rail_vin 1] + 0.2}]
paint_box nsd 0.1 [expr {$tap_y1 - 0.12}] [expr {$cell_right - 0.1}] [expr {$tap_y2 + 0.12}]
paint_box li 0.15 $tap_y1 [expr {$cell_right - 0.15}] $tap_y2
paint_box nsc 0.25 [expr {$tap_y1 + 0.1}] [expr {$cell_right - 0.25}] [expr {$tap_y2 - 0.1}]
paint_box mcon 0.25 [expr {$tap_y1 + 0.1}] [expr {$cell_right - 0.25}] [expr {$tap_y2 - 0.1}]

# ports, labelled on metal in this cell
proc port_label {name layer x y number} {
    box [um $x] [um $y] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $name c $layer
    port make $number
}
port_label PH1 metal3 0.2 [lindex $bus_ph1 0] 1
port_label PH2 metal3 0.2 [lindex $bus_ph2 0] 2
set number 3
foreach name {CA1 CB1 CA2 CB2} plate $plates {
    set xp [expr {([lindex $plate 0] + [lindex $plate 1]) / 2.0 - 0.1}]
    port_label $name metal3 $xp [expr {$cell_top - 0.2}] $number
    incr number
}
port_label VIN metal1 0.2 [lindex $rail_vin 0] 7
port_label VSS metal1 0.2 [lindex $rail_vss 0] 8

select top cell
writeall force
gds write pb_drivers
quit -noprompt
