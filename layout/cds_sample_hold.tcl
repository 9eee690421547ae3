# plate sides in um, as in cells/cds_sample_hold.spice
set clamp_side 28.15
set hold_side 22.2
set columns 5

drc off
snap internal
set top_cell cds_sample_hold
load $top_cell -silent

source [file join [file dirname [info script]] draw.tcl]

# one finger, gate contact on one side only, ring metal along the bottom
proc fet {type width gate} {
    set parameters [list w $width l 0.5 nf 1 viagb 100 \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}]]
    set cell cds_sample_hold_${type}fet_[name $width]_$gate
    return [generate $cell sky130_fd_pr__${type}fet_g5v0d10v5 $parameters]
}

# ring geometry as the generator draws these devices: the ring edge lies w/2 + ring_margin
# from the cell origin, the gate contact gate_inset and the diffusion pad_inset from the
# edge on the gate side, and the ring metal rail_offset inside the bottom edge
array set ring_margin {n 1.14 p 1.31}
array set gate_inset {n 1.02 p 1.17}
array set pad_inset {n 1.295 p 1.49}
array set rail_offset {n 0.33 p 0.475}

# floorplan
set plate_width [mim_width $clamp_side]
set plate_height [expr {$clamp_side + 0.4}]
set row_gap 1.6
set row_y [list [expr {($row_gap + $plate_height) / 2.0}] [expr {-($row_gap + $plate_height) / 2.0}]]
set array_right [expr {$columns * $plate_width}]
set bottom [expr {-$row_gap / 2.0 - $plate_height}]

proc plate_x {column} {
    return [expr {($column + 0.5) * $::plate_width}]
}

# clamp capacitor, plates abutting so that their bottom plates merge into one ota_out plate
set plate_cell [mim $clamp_side +1]
foreach y $row_y {
    for {set column 0} {$column < $columns} {incr column} {
        place $plate_cell [plate_x $column] $y
    }
}
rect m3 0 [expr {-$row_gap / 2.0}] $array_right [expr {$row_gap / 2.0}]

# switches right of the array, nfets over pfets and the clamp pair left of the hold pair,
# with the gate contacts facing the gap between the rows, where the gate wiring runs
set clamp_x [expr {$array_right + 6.55}]
set hold_x [expr {$clamp_x + 3.48}]
set row_space 1.8
set n_bottom -7.7
set n_top [expr {$n_bottom + 4 + 2 * $ring_margin(n)}]
set p_top [expr {$n_bottom - $row_space}]
set p_bottom [expr {$p_top - 8 - 2 * $ring_margin(p)}]

foreach {type width gate x} [list n 2 bottom $clamp_x n 4 bottom $hold_x p 4 top $clamp_x p 8 top $hold_x] {
    set y [expr {$type eq "n" ? $n_bottom + $width / 2.0 + $ring_margin(n) : $p_bottom + $width / 2.0 + $ring_margin(p)}]
    place [fet $type $width $gate] $x $y
}

set n_pads [expr {$n_bottom + $pad_inset(n)}]
set p_pads [expr {$p_bottom + 2 * $ring_margin(p) - $pad_inset(p)}]
set pad 0.395
set middle_x [expr {$clamp_x - $pad}]
set out_x [expr {$hold_x + $pad}]
# the spine keeps clear of the hold gate vias
set spine [expr {$hold_x - $pad - 0.135}]

# clamp resistor, upright, left of the switches
set resistor_x [expr {$array_right + 1.85}]
set resistor_y -12.6
place [generate cds_sample_hold_res_14 sky130_fd_pr__res_high_po_0p35 {w 0.35 l 14}] $resistor_x $resistor_y
set resistor_head [expr {$resistor_y + 8.0}]
set resistor_foot [expr {$resistor_y - 8.0}]

# hold capacitor above the switches, mirrored so that its strip lies on the far side
set hold_width [mim_width $hold_side]
set hold_left [expr {$array_right + 0.4}]
set hold_bottom 2.0
set hold_y [expr {$hold_bottom + ($hold_side + 0.4) / 2.0}]
set hold_right [expr {$hold_left + $hold_width}]
place [mim $hold_side +1] [expr {$hold_left + $hold_width / 2.0}] $hold_y h
set hold_strip [expr {$hold_right - 0.56}]

# lanes down to the ports on the bottom edge
set clamp_lane [expr {$array_right + 3.55}]
set clamp_b_lane [expr {$clamp_lane + 0.8}]
set hold_lane [expr {$hold_x + 2.32}]
set hold_b_lane [expr {$hold_lane + 0.8}]
set vdd_x [expr {$hold_b_lane + 0.8}]
set vss_x [expr {$hold_right + 0.1}]

# clamp_node, from the strips of both rows along the row gap and down a spine between the pairs
set strip_offset [expr {$plate_width / 2.0 - 0.56}]
set strip_end [expr {$clamp_side / 2.0 - 0.295}]
foreach y $row_y sign {-1 1} {
    for {set column 0} {$column < $columns} {incr column} {
        vwire m4 [expr {[plate_x $column] - $strip_offset}] 0 [expr {$y + $sign * $strip_end}] 0.33
    }
}
hwire m4 0 [expr {[plate_x 0] - $strip_offset - 0.165}] [expr {$spine + 0.3}] 0.6
via 3 $spine 0
via 2 $spine 0
rect m3 [expr {$spine - 0.3}] -0.3 [expr {$spine + 0.3}] 0.3

set n_bridge [expr {$n_pads + 0.5}]
set p_bridge [expr {$p_pads + 2.7}]
vwire m2 $spine [expr {$p_bridge - 0.15}] 0 0.3
foreach y [list $n_bridge $p_bridge] {
    via 1 [expr {$clamp_x + $pad}] $y
    via 1 [expr {$hold_x - $pad}] $y
    hwire m2 $y [expr {$clamp_x + $pad}] [expr {$hold_x - $pad}]
}
net_label clamp_node $spine -2.0 metal2

# clamp_mid, both left pads to the head of the resistor
set middle_y [expr {$n_pads + 1.6}]
lift $middle_x $middle_y
lift $middle_x [expr {$p_pads + 1.4}]
vwire m3 $middle_x [expr {$p_pads + 1.4}] $middle_y
via 1 $resistor_x $middle_y
hwire m2 $middle_y $resistor_x $middle_x

# out, both right pads up to the strip of the hold plate
set out_y 0.3
set out_via [expr {$hold_strip - 0.85}]
lift $out_x [expr {$n_pads + 3.4}]
lift $out_x [expr {$p_pads + 4.7}]
vwire m3 $out_x [expr {$p_pads + 4.7}] [expr {$out_y + 0.2}]
hwire m3 $out_y [expr {$out_x - 0.2}] $out_via 0.4
via 3 $out_via $out_y
rect m4 [expr {$out_via - 0.165}] [expr {$out_y - 0.2}] [expr {$hold_strip + 0.165}] [expr {$out_y + 0.2}]
vwire m4 $hold_strip $out_y [expr {$hold_y - $hold_side / 2.0 + 0.3}] 0.33

# gates out to their lanes
set n_gate [expr {$n_bottom + $gate_inset(n) - 0.1}]
foreach {x y lane} [list \
    $clamp_x $n_gate $clamp_lane \
    $clamp_x [expr {$p_bottom + 4 + 2 * $ring_margin(p) - $gate_inset(p) + 0.1}] $clamp_b_lane \
    $hold_x $n_gate $hold_lane \
    $hold_x [expr {$p_top - $gate_inset(p) + 0.1}] $hold_b_lane] {
    via 1 $x $y
    hwire m2 $y $x $lane
    via 2 $lane $y
    vwire m3 $lane $bottom $y
}

# vcom from the foot of the resistor
lift $resistor_x $resistor_foot
vwire m3 $resistor_x $bottom $resistor_foot

# ring rails, vss along the nfet row and vdd along the pfet row
set vss_rail [expr {$n_bottom + $rail_offset(n)}]
set vdd_rail [expr {$p_bottom + $rail_offset(p)}]
hwire m1 $vss_rail [expr {$clamp_x - 1.0}] [expr {$vss_x + 0.2}] 0.23
lift $vss_x $vss_rail
hwire m1 $vdd_rail [expr {$clamp_x - 1.0}] [expr {$vdd_x + 0.2}] 0.23
lift $vdd_x $vdd_rail
vwire m3 $vdd_x $bottom $vdd_rail
vwire m3 $vss_x $bottom [expr {$hold_bottom + 1.0}]

# one nwell over the pfets, one thick-oxide area over all four switches
rect nwell [expr {$clamp_x - 1.54}] $p_bottom [expr {$hold_x + 1.54}] $p_top
box values [um [expr {$clamp_x - 2.0}]] [um [expr {$p_bottom - 0.5}]] \
    [um [expr {$hold_x + 2.0}]] [um [expr {$n_top + 0.5}]]
property MASKHINTS_HVI [box values]

foreach name {vdd vss vcom ota_out out clamp clamp_b hold hold_b} \
    x [list $vdd_x $vss_x $resistor_x 0.3 [expr {$out_via - 1.0}] $clamp_lane $clamp_b_lane $hold_lane $hold_b_lane] \
    y [list $bottom $bottom $bottom -0.2 [expr {$out_y - 0.2}] $bottom $bottom $bottom $bottom] {
    port_label $name $x $y
}

select top cell
puts "cds_sample_hold: [box width] x [box height] (internal units)"
gds write cds_sample_hold
quit -noprompt
