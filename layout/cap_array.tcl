# plate sides in um, on a 10 nm grid so that half a side stays on the 5 nm grid;
# base_side sets C_f and must follow cells/cap_array.spice
set base_side 21.3
set gain_sides {3.98 5.69 8.11 11.53 16.37}
set unit_side 3.01

# offset units from the top row down, by bit; d is an inner dummy
set offset_units {
    {d 4 4 3 4 4 d}
    {4 3 4 2 4 3 4}
    {3 2 1 0 1 2 3}
    {4 3 4 2 4 3 4}
    {d 4 4 3 4 4 d}
}

# transmission-gate widths (n p) of each gain bit and of every offset bit
set gain_gate_widths {{0.42 0.42} {0.42 0.42} {0.42 0.64} {0.6 1.2} {1.0 2.2}}
set offset_gate_widths {0.42 0.84}

drc off
snap internal
set top_cell cap_array
load $top_cell -silent

source [file join [file dirname [info script]] draw.tcl]

# rings of one row share their height, so that their metal strips line up as rails
proc fet {type width ring {fingers 1}} {
    set core [expr {$type eq "n" ? 0.44 : 0.485}]
    set parameters [list w $width l 0.5 nf $fingers viagt 100 viagb 100 \
        set_y_to_guard [expr {$ring - $width / 2.0 - $core}]]
    set cell cap_array_${type}fet_[name $width]_[name $ring]_$fingers
    return [generate $cell sky130_fd_pr__${type}fet_g5v0d10v5 $parameters]
}

# fet terminals: source pad on the left, drain pad on the right, gate contact on top
proc drain_to {x y target} {
    via 1 [expr {$x + 0.395}] $y
    hwire m2 $y [expr {$x + 0.395}] $target
    via 2 $target $y
}

proc source_down {x y bottom} {
    rect m1 [expr {$x - 0.8}] $bottom [expr {$x - 0.45}] [expr {$y + 0.1}]
}

# floorplan
set unit_width [mim_width $unit_side]
set unit_height [expr {$unit_side + 0.4}]
# a channel holds four 0.7 um bus tracks, and every stub keeps 1.34 um from the next
# row's capm (capm.11)
set pitch_x [expr {$unit_width + 1.2}]
set pitch_y [expr {$unit_height + 4.1}]
set columns [expr {[llength [lindex $offset_units 0]] + 2}]
set rows [expr {[llength $offset_units] + 2}]
set side_gap 5.0

set base_width [mim_width $base_side]
set base_height [expr {$base_side + 0.4}]
set left_edge $base_width
set array_left [expr {$left_edge + $side_gap}]
set array_right [expr {$array_left + ($columns - 1) * $pitch_x + $unit_width}]
set right_edge [expr {$array_right + $side_gap}]
set array_height [expr {($rows - 1) * $pitch_y + $unit_height}]
set array_middle [expr {-($rows - 1) * $pitch_y / 2.0}]
set base_gap [expr {max(2.0, $array_height - 2 * $base_height)}]
set base_y [list [expr {$array_middle + ($base_height + $base_gap) / 2.0}] \
    [expr {$array_middle - ($base_height + $base_gap) / 2.0}]]

set top_row_y 0.0
set bottom_row_y [expr {-($rows - 1) * $pitch_y}]
set cap_top [expr {max($unit_height / 2.0, [lindex $base_y 0] + $base_height / 2.0)}]
set cap_bottom [expr {min($bottom_row_y - $unit_height / 2.0, [lindex $base_y 1] - $base_height / 2.0)}]

set mass_x [expr {$left_edge + 0.8}]
set mass_y [expr {$cap_bottom - 1.94}]
set band_top [expr {$mass_y - 1.0}]
proc track {index} {
    return [expr {$::band_top - 0.7 * $index}]
}
set ota_track 0

for {set bit 0} {$bit < 5} {incr bit} {
    set gain_spine($bit) [expr {$left_edge + 2.4 + 0.55 * $bit}]
    set offset_spine($bit) [expr {$array_right + 0.5 + 0.5 * (4 - $bit)}]
    set spine([expr {1 + $bit}]) $gain_spine($bit)
    set spine([expr {6 + $bit}]) $offset_spine($bit)
}

# offset array, ring of dummies included
proc unit_x {column} {
    return [expr {$::array_left + $::unit_width / 2.0 + $column * $::pitch_x}]
}

proc unit_y {row} {
    return [expr {-$row * $::pitch_y}]
}

set unit_cell [mim $unit_side]
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [unit_x $column]
        set y [unit_y $row]
        place $unit_cell $x $y
        set bit d
        if {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1} {
            set bit [lindex $offset_units $row-1 $column-1]
        }
        if {$bit eq "d" && $row > 0 && $row < $rows - 1} {
            rect m4 [expr {$x + 0.5}] [expr {$y - 0.5}] [expr {$x + 2.0}] [expr {$y + 0.5}]
        }
    }
}

# top plates and dummies on mass: m4 down every column, joined along the ring rows;
# via4 cannot stand on a MIM contact, so m5 is reached between plates or beside them
for {set column 0} {$column < $columns} {incr column} {
    vwire m4 [expr {[unit_x $column] - 0.73}] $bottom_row_y $top_row_y 1.0
}
foreach y [list $top_row_y $bottom_row_y] {
    hwire m4 $y [expr {[unit_x 0] - 2.03}] [expr {[unit_x [expr {$columns - 1}]] + 2.415}] 1.6
    for {set column 0} {$column < $columns - 1} {incr column} {
        via 4 [expr {[unit_x $column] + 3.225}] $y
    }
    hwire m5 $y $left_edge $right_edge 1.6
}

# bottom plates: a stub from each tab to its bit's bus in the channel below the row
for {set row 1} {$row < $rows - 1} {incr row} {
    set pattern [lindex $offset_units $row-1]
    set bits [lsort -unique -decreasing [lsearch -all -inline -not $pattern d]]
    set plate_bottom [expr {[unit_y $row] - $unit_height / 2.0}]
    foreach bit $bits {
        set y [expr {$plate_bottom - 0.55 - 0.7 * [lsearch $bits $bit]}]
        set first $offset_spine($bit)
        foreach column [lsearch -all $pattern $bit] {
            set x [expr {[unit_x [expr {$column + 1}]] + 2.175}]
            vwire m3 $x [expr {$plate_bottom + 0.1}] [expr {$y - 0.19}]
            via 2 $x $y
            set first [expr {min($first, $x)}]
        }
        hwire m2 $y [expr {$first - 0.14}] [expr {$offset_spine($bit) + 0.2}]
        via 1 $offset_spine($bit) $y
        if {![info exists offset_spine_top($bit)]} {
            set offset_spine_top($bit) $y
        }
    }
}
for {set bit 0} {$bit < 5} {incr bit} {
    set y [track [expr {6 + $bit}]]
    vwire m1 $offset_spine($bit) [expr {$y - 0.13}] [expr {$offset_spine_top($bit) + 0.13}] 0.3
    via 1 $offset_spine($bit) $y
}

# feedback base plates, mirrored about the array; bottom plates to ota_out
set base_cell [mim $base_side +1]
set half_top [expr {$base_side / 2.0 - 0.195}]
set tab_left 0.26
set tab_right [expr {$right_edge + $base_width - 0.26}]
foreach y $base_y {
    place $base_cell [expr {$base_width / 2.0}] $y h
    place $base_cell [expr {$right_edge + $base_width / 2.0}] $y
    rect m4 [expr {$left_edge - 0.5}] [expr {$y - $half_top}] [expr {$left_edge + 1.8}] [expr {$y + $half_top}]
    rect m4 [expr {$right_edge - 1.8}] [expr {$y - $half_top}] [expr {$right_edge + 0.5}] [expr {$y + $half_top}]
    for {set pad [expr {$y - $half_top + 0.8}]} {$pad < $y + $half_top - 0.7} {set pad [expr {$pad + 2.5}]} {
        via 4 [expr {$left_edge + 0.8}] $pad
        via 4 [expr {$right_edge - 0.8}] $pad
    }
}
set tab_half [expr {$base_side / 2.0 + 0.14}]
set tab_top [expr {[lindex $base_y 0] - $tab_half}]
set tab_bottom [expr {[lindex $base_y 1] + $tab_half}]
set base_bottom [expr {[lindex $base_y 1] - $base_height / 2.0}]
foreach x [list $tab_left $tab_right] {
    vwire m4 $x $tab_bottom $tab_top 0.48
    vwire m3 $x [expr {$base_bottom + 0.1}] [expr {[track $ota_track] - 0.19}]
    via 2 $x [track $ota_track]
}
hwire m2 [track $ota_track] [expr {$tab_left - 0.2}] [expr {$tab_right + 0.2}]

# gain plates above the array, centres on one m5 strap
set largest [tcl::mathfunc::max {*}$gain_sides]
set gain_bottom [expr {$cap_top + 4.8}]
set gain_y [expr {$gain_bottom + $largest / 2.0 + 0.2}]
set x [expr {$left_edge + 1.6}]
foreach side $gain_sides bit {0 1 2 3 4} {
    set width [mim_width $side]
    place [mim $side +1] [expr {$x + $width / 2.0}] $gain_y
    rect m4 [expr {$x - 1.8}] [expr {$gain_y - 0.8}] [expr {$x + 0.5}] [expr {$gain_y + 0.8}]
    via 4 [expr {$x - 0.8}] $gain_y
    set tab [expr {$x + $width - 0.26}]
    set y [expr {$gain_bottom - 0.55 - 0.7 * $bit}]
    vwire m3 $tab [expr {$gain_y - $side / 2.0 - 0.1}] [expr {$y - 0.19}]
    via 2 $tab $y
    hwire m2 $y [expr {$gain_spine($bit) - 0.2}] [expr {$tab + 0.14}]
    via 1 $gain_spine($bit) $y
    set track_y [track [expr {1 + $bit}]]
    vwire m1 $gain_spine($bit) [expr {$track_y - 0.13}] [expr {$y + 0.13}] 0.3
    via 1 $gain_spine($bit) $track_y
    set x [expr {$x + $width + 2.6}]
}
hwire m5 $gain_y $left_edge [expr {$x - 2.6}] 1.6

# mass trunks over the gaps beside the array, and the drop towards the reset switch
vwire m5 $mass_x [expr {$mass_y - 0.8}] [expr {$gain_y + 0.8}] 1.6
vwire m5 [expr {$right_edge - 0.8}] $cap_bottom $cap_top 1.6
rect m4 [expr {$mass_x - 0.8}] [expr {$mass_y - 0.8}] [expr {$mass_x + 0.8}] [expr {$mass_y + 0.8}]
via 4 $mass_x $mass_y
via 3 $mass_x $mass_y

# switch rows from the band down: off switch, n gate, p gate, inverter p, inverter n
set slices {}
foreach widths $gain_gate_widths bit {0 1 2 3 4} {
    lappend slices [list gain$bit {*}$widths [expr {1 + $bit}]]
}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend slices [list ofs$bit {*}$offset_gate_widths [expr {6 + $bit}]]
}
set n_widest [tcl::mathfunc::max {*}[lmap slice $slices {lindex $slice 1}]]
set p_widest [tcl::mathfunc::max {*}[lmap slice $slices {lindex $slice 2}]]
set ring [list [expr {0.21 + 1.2}] [expr {$n_widest / 2.0 + 1.2}] [expr {$p_widest / 2.0 + 1.2}] \
    [expr {0.42 + 1.2}] [expr {0.21 + 1.2}]]
set row_gaps {0.6 1.3 0.6 1.3 0}

set y [expr {[track 10] - 0.9}]
foreach radius $ring gap $row_gaps {
    set y [expr {$y - $radius - 0.145}]
    lappend row_y $y
    set y [expr {$y - $radius - 0.145 - $gap}]
}
lassign $row_y off_y ngate_y pgate_y invp_y invn_y
lassign $ring off_ring ngate_ring pgate_ring invp_ring invn_ring
set ngate_bus [expr {$ngate_y - $n_widest / 2.0 - 0.55}]
set pgate_bus [expr {$pgate_y - $p_widest / 2.0 - 0.55}]

set slice_pitch 4.6
set ota_x [expr {$mass_x + 1.5}]
set first_x [expr {$mass_x + 3.5}]
set count [llength $slices]
set last_x [expr {$first_x + ($count - 1) * $slice_pitch}]
set trim_x [expr {$last_x + 3.6}]
set vdd_x [expr {$trim_x + 0.8}]
set vss_x [expr {$vdd_x + 0.8}]

set reset_x [expr {$mass_x - 4.5}]
set reset_ota_x [expr {$reset_x - 3.8}]
set rst_x [expr {$reset_x + 1.6}]
set rst_b_x [expr {$reset_x - 1.6}]
set reset_n_ring 2.965
set reset_p_ring 7.26
set reset_n_y [expr {$off_y + $off_ring - $reset_n_ring}]
set reset_p_y [expr {$pgate_y + $pgate_ring - $reset_p_ring}]
set bottom [expr {min($invn_y - $invn_ring - 0.145, $reset_p_y - $reset_p_ring - 0.62) - 1.0}]

set index 0
foreach slice $slices {
    lassign $slice code n_width p_width plate_track
    set x [expr {$first_x + $index * $slice_pitch}]
    set x_b [expr {$x + 1.2}]
    set x_plate [expr {$x + 2.4}]

    place [fet n 0.42 $off_ring] $x_b $off_y
    lift $x_b [expr {$off_y + 0.21 + 0.33}]
    drain_to $x_b $off_y $x_plate
    source_down $x_b $off_y [expr {$off_y - $off_ring}]

    place [fet n $n_width $ngate_ring] $x $ngate_y
    lift $x [expr {$ngate_y + $n_width / 2.0 + 0.33}]
    drain_to $x $ngate_y $x_plate
    source_down $x $ngate_y [expr {$ngate_bus - 0.13}]
    via 1 [expr {$x - 0.62}] $ngate_bus

    place [fet p $p_width $pgate_ring] $x_b $pgate_y
    lift $x_b [expr {$pgate_y + $p_width / 2.0 + 0.33}]
    drain_to $x_b $pgate_y $x_plate
    source_down $x_b $pgate_y [expr {$pgate_bus - 0.13}]
    via 1 [expr {$x_b - 0.62}] $pgate_bus

    place [fet p 0.84 $invp_ring] $x $invp_y
    lift $x [expr {$invp_y + 0.42 + 0.33}]
    drain_to $x $invp_y $x_b
    source_down $x $invp_y [expr {$invp_y - $invp_ring}]

    place [fet n 0.42 $invn_ring] $x $invn_y
    lift $x [expr {$invn_y + 0.21 + 0.33}]
    drain_to $x $invn_y $x_b
    source_down $x $invn_y [expr {$invn_y - $invn_ring}]

    vwire m3 $x_plate [expr {$pgate_y - 0.2}] [expr {[track $plate_track] + 0.2}]
    via 2 $x_plate [track $plate_track]
    hwire m2 [track $plate_track] [expr {min($x_plate, $spine($plate_track)) - 0.2}] \
        [expr {max($x_plate, $spine($plate_track)) + 0.2}]
    vwire m3 $x_b [expr {$invn_y - 0.2}] [expr {$off_y + 0.54 + 0.2}]
    vwire m3 $x $bottom [expr {$ngate_y + $n_width / 2.0 + 0.53}]
    port_label $code $x $bottom
    incr index
}

# transmission-gate sources: ota_out for the gain bits, trim for the offset bits
set gain_last [expr {$first_x + 4 * $slice_pitch - 0.62}]
set offset_first [expr {$gain_last + $slice_pitch}]
foreach bus [list $ngate_bus $pgate_bus] shift {0 1.2} {
    hwire m2 $bus [expr {$ota_x - 0.14}] [expr {$gain_last + $shift + 0.13}]
    hwire m2 $bus [expr {$offset_first + $shift - 0.13}] [expr {$trim_x + 0.14}]
    via 2 $ota_x $bus
    via 2 $trim_x $bus
}
vwire m3 $ota_x [expr {$pgate_bus - 0.2}] [expr {[track $ota_track] + 0.2}]
via 2 $ota_x [track $ota_track]
vwire m3 $trim_x $bottom [expr {$ngate_bus + 0.2}]
port_label trim $trim_x $bottom

# wells and supply rails
set row_left [expr {$first_x - 1.3}]
rect nwell [expr {$reset_x - 2.725}] [expr {$invp_y - $invp_ring - 0.475}] \
    [expr {$last_x + 2.8}] [expr {$pgate_y + $pgate_ring + 0.475}]
foreach y $row_y radius $ring supply {vss vss vdd vdd vss} {
    set strap [expr {$supply eq "vdd" ? $vdd_x : $vss_x}]
    foreach rail [list [expr {$y + $radius}] [expr {$y - $radius}]] {
        hwire m1 $rail $row_left [expr {$strap + 0.2}] 0.23
        lift $strap $rail
    }
}
hwire m1 [expr {$off_y + $off_ring}] [expr {$reset_x - 1.1}] $row_left 0.23
hwire m1 [expr {$pgate_y + $pgate_ring}] [expr {$reset_x - 2.2}] $row_left 0.23
vwire m3 $vdd_x $bottom [expr {$pgate_y + $pgate_ring + 0.2}]
vwire m3 $vss_x $bottom [expr {$off_y + $off_ring + 0.2}]

# reset switch across C_f: mass on the right of each device, ota_out on the left
place [fet n 4 $reset_n_ring] $reset_x $reset_n_y
via 1 [expr {$reset_x - 0.395}] $reset_n_y
hwire m2 $reset_n_y $reset_ota_x [expr {$reset_x - 0.395}]
via 2 $reset_ota_x $reset_n_y
drain_to $reset_x $reset_n_y $mass_x
set y [expr {$reset_n_y + 2.0 + 0.33}]
via 1 $reset_x $y
hwire m2 $y $reset_x $rst_x
via 2 $rst_x $y
vwire m3 $rst_x $bottom [expr {$y + 0.2}]

place [fet p 12.5 $reset_p_ring 4] $reset_x $reset_p_y
set y [expr {$reset_p_y + 6.57}]
rect m1 $rst_b_x [expr {$y - 0.115}] [expr {$reset_x + 1.415}] [expr {$y + 0.115}]
lift $rst_b_x $y
vwire m3 $rst_b_x $bottom [expr {$y + 0.2}]
set y [expr {$reset_p_y + 2.5}]
foreach dx {-1.58 0 1.58} {
    via 1 [expr {$reset_x + $dx}] $y
}
hwire m2 $y $reset_ota_x [expr {$reset_x + 1.71}]
via 2 $reset_ota_x $y
set y [expr {$reset_p_y - 2.5}]
foreach dx {-0.79 0.79} {
    via 1 [expr {$reset_x + $dx}] $y
}
hwire m2 $y [expr {$reset_x - 0.92}] $mass_x
via 2 $mass_x $y
vwire m3 $reset_ota_x $bottom [expr {[track $ota_track] + 0.2}]
via 2 $reset_ota_x [track $ota_track]
vwire m3 $mass_x $bottom $mass_y

foreach name {ota_out rst_b rst mass vdd vss} x [list $reset_ota_x $rst_b_x $rst_x $mass_x $vdd_x $vss_x] {
    port_label $name $x $bottom
}

# one thick-oxide area over the switches; per-device areas leave gaps under the 0.7 um spacing
box values [um [expr {$reset_ota_x - 1.0}]] [um $bottom] [um [expr {$vss_x + 1.0}]] [um [expr {[track 10] - 0.5}]]
property MASKHINTS_HVI [box values]

select top cell
puts "cap_array: [box width] x [box height] (internal units)"
gds write cap_array
quit -noprompt
