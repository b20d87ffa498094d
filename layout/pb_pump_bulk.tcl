file delete -force pb_pump_bulk.mag
load pb_pump_bulk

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

# The two capacitors are mirror images about x = 0, with the switches in the column between
# them. The plate current peaks at 0.33 mA (bench pump_bulk at tt, extracted), so 0.6 um of
# met2 holds it within the kit's rms limit of 6.1 mA/um.
set column 9.0
set nmos_y 22.0
set pmos_y 40.0

# flying capacitors, bottom plates on the outer side
set unit_pitch 31.6
set cap_x [expr {$column + 15.93}]
place cap_a sky130_fd_pr__cap_mim_m3_1 -$cap_x 31.6 1 w 30 l 30 nx 1 ny 2
place cap_b sky130_fd_pr__cap_mim_m3_1 $cap_x 31.6 0 w 30 l 30 nx 1 ny 2

# one continuous bottom plate for each capacitor
both rect m3 [expr {$column + 31.86}] 0.6 $column 62.6

# top plates joined across the gap between units, then strapped to the column
both rect m4 [expr {$column + 1.86}] 30.0 [expr {$column + 27.0}] 33.2
foreach unit {0 1} {
    set y [expr {15.8 + $unit * $unit_pitch}]
    both rect m4 [expr {$column + 6.0}] [expr {$y - 3.0}] 6.0 [expr {$y + 3.0}]
    both via via3 7.2 [expr {$y - 3.0}] 6.0 [expr {$y + 3.0}]
}

# top plate trunks on met3, outside the gate trunks
both rect m3 7.2 12.8 6.0 50.4

# NMOS in a p-well at VIN inside a deep n-well that is tied to VIN as well. VIN is the supply
# itself, so the deep n-well is never below the p-well, at power-up included.
place m1 sky130_fd_pr__nfet_g5v0d10v5 -1.61 $nmos_y 0 w 2 l 0.5 nf 1 guard 1 viagl 100 viagr 100 viagt 60 viagb 60
place m2 sky130_fd_pr__nfet_g5v0d10v5 1.61 $nmos_y 0 w 2 l 0.5 nf 1 guard 1 viagl 100 viagr 100 viagt 60 viagb 60
box -5.1um [expr {$nmos_y - 4.35}]um 5.1um [expr {$nmos_y + 4.35}]um
sky130::mvdeep_nwell_draw
rect pwell -4.07 [expr {$nmos_y - 3.32}] 4.07 [expr {$nmos_y + 3.32}]
foreach side {-1 1} {
    set x [expr {$side * 5.13}]
    via mcon [expr {$x - 0.085}] [expr {$nmos_y - 3.7}] [expr {$x + 0.085}] [expr {$nmos_y + 3.7}]
    set y [expr {$nmos_y + $side * 4.38}]
    via mcon -4.5 [expr {$y - 0.085}] 4.5 [expr {$y + 0.085}]
}
# p-well rings to the deep n-well ring
rect m1 -0.6 [expr {$nmos_y - 2.08}] 0.6 [expr {$nmos_y - 1.85}]
rect m1 -0.3 [expr {$nmos_y - 4.5}] 0.3 [expr {$nmos_y - 1.85}]

# PMOS in one n-well at VBULK
place m3 sky130_fd_pr__pfet_g5v0d10v5 -1.61 $pmos_y 0 w 2 l 0.5 nf 1 guard 1 viagl 100 viagr 100 viagt 60 viagb 60
place m4 sky130_fd_pr__pfet_g5v0d10v5 1.61 $pmos_y 0 w 2 l 0.5 nf 1 guard 1 viagl 100 viagr 100 viagt 60 viagb 60
rect nwell -0.5 [expr {$pmos_y - 2.485}] 0.5 [expr {$pmos_y + 2.485}]
rect m1 -1.33 [expr {$pmos_y - 0.3}] 1.33 [expr {$pmos_y + 0.3}]

# sources of the NMOS to the top plate trunks, drains to V1
both rect m2 7.2 [expr {$nmos_y - 0.3}] 1.875 [expr {$nmos_y + 0.3}]
both via via1 2.135 [expr {$nmos_y - 0.3}] 1.875 [expr {$nmos_y + 0.3}]
both via via2 7.2 [expr {$nmos_y - 0.3}] 6.0 [expr {$nmos_y + 0.3}]
rect m2 -1.345 [expr {$nmos_y - 0.3}] 1.345 [expr {$nmos_y + 0.3}]
both via via1 1.345 [expr {$nmos_y - 0.3}] 1.085 [expr {$nmos_y + 0.3}]
rect m2 -0.3 0.0 0.3 $nmos_y

# drains of the PMOS to the top plate trunks
both rect m2 7.2 [expr {$pmos_y - 0.3}] 1.875 [expr {$pmos_y + 0.3}]
both via via1 2.135 [expr {$pmos_y - 0.3}] 1.875 [expr {$pmos_y + 0.3}]
both via via2 7.2 [expr {$pmos_y - 0.3}] 6.0 [expr {$pmos_y + 0.3}]

# gate trunks, each crossed over to the top plate trunk of the other half by links of equal
# length 7 um apart in y
set nmos_gate [expr {$nmos_y - 1.275}]
set pmos_gate [expr {$pmos_y - 1.32}]
both rect m3 1.31 [expr {$nmos_gate - 0.3}] 1.91 [expr {$pmos_gate + 0.3}]
foreach y [list $nmos_gate $pmos_gate] {
    both via via1 1.48 [expr {$y - 0.13}] 1.74 [expr {$y + 0.13}]
    both via via2 1.31 [expr {$y - 0.3}] 1.91 [expr {$y + 0.3}]
}
rect m4 -7.2 27.5 1.91 28.5
via via3 -7.2 27.5 -6.0 28.5
via via3 1.31 27.5 1.91 28.5
rect m4 7.2 34.5 -1.91 35.5
via via3 7.2 34.5 6.0 35.5
via via3 -1.31 34.5 -1.91 35.5

# substrate tap
box 2.0um 2.0um 6.0um 2.3um
sky130::mvsubconn_draw
via mcon 2.0 2.065 6.0 2.235

# ports
rect m1 -4.0 0.0 -3.4 [expr {$nmos_y - 4.2}]
rect m1 2.0 0.0 6.0 2.4
rect m1 -0.66 $pmos_y 0.66 63.2
pin V1 metal2 -0.3 0.0 0.3 0.6 1
pin CA2 metal3 -40.86 30.0 -40.26 33.2 2
pin CB2 metal3 40.26 30.0 40.86 33.2 3
pin VBULK metal1 -0.66 62.6 0.66 63.2 4
pin VIN metal1 -4.0 0.0 -3.4 0.6 5
pin VSS metal1 5.4 0.0 6.0 0.6 6

select top cell
writeall force
gds write pb_pump_bulk
quit -noprompt
