# miller plates in um on a 10 nm grid; side and count must follow cells/ota.spice
set miller_side 28.7
set miller_plates 15
set miller_columns 5

# input pair and mirror loads: finger width and the row patterns (d is a dummy)
set pair_patterns {{d a b b a a b b a d} {d b a a b b a a b d}}
set pair_finger 22.5
set load_pattern {d a b b a a b b a a b b a a b b a d}
set load_finger 16.5

drc off
snap internal
set top_cell ota
load $top_cell -silent

source [file join [file dirname [info script]] draw.tcl]

# devices
proc fet {type width length fingers {guard 1}} {
    set cell ota_${type}fet_[name $width]_[name $length]_${fingers}_$guard
    return [generate $cell sky130_fd_pr__${type}fet_g5v0d10v5 \
        [list w $width l $length nf $fingers guard $guard viagt 100 viagb 100]]
}

proc resistor {width length} {
    set cell ota_res_[name $width]_[name $length]
    set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
    return [generate $cell $generator [list w $width l $length viagt 100 viagb 100]]
}

proc device {name type width length fingers x y {guard 1}} {
    place [fet $type $width $length $fingers $guard] $x $y
    set ::device($name) [list $type $width $length $fingers $x $y]
}

# source and drain strips from the left, even ones are sources
proc strip {name index} {
    lassign $::device($name) type width length fingers x y
    return [expr {$x + ($index - $fingers / 2.0) * ($length + 0.29)}]
}

proc strips {name parity} {
    set result {}
    set fingers [lindex $::device($name) 3]
    for {set index $parity} {$index <= $fingers} {incr index 2} {
        lappend result [strip $name $index]
    }
    return $result
}

proc gate_y {name side} {
    lassign $::device($name) type width
    set offset [expr {$type eq "n" ? 0.275 : 0.32}]
    return [expr {[lindex $::device($name) 5] + $side * ($width / 2.0 + $offset)}]
}

proc ring_y {name side} {
    lassign $::device($name) type width
    set offset [expr {$type eq "n" ? 0.965 : 1.01}]
    return [expr {[lindex $::device($name) 5] + $side * ($width / 2.0 + $offset)}]
}

# one m1 bar over the gate contacts of every finger
proc gate_bar {name side} {
    lassign $::device($name) type width length fingers x
    set pitch [expr {$length + 0.29}]
    set half [expr {($fingers - 1) * $pitch / 2.0 + $length / 2.0 - 0.02}]
    set y [gate_y $name $side]
    rect m1 [expr {$x - $half}] [expr {$y - 0.115}] [expr {$x + $half}] [expr {$y + 0.115}]
    return $y
}

# m2 strap over a set of m1 strips, stretched to reach the given points
proc strap {y points {reach {}}} {
    foreach x $points {
        via 1 $x $y
    }
    set all [concat $points $reach]
    hwire m2 $y [expr {[tcl::mathfunc::min {*}$all] - 0.18}] [expr {[tcl::mathfunc::max {*}$all] + 0.18}]
}

proc bus {name parity offset {reach {}}} {
    set y [expr {[lindex $::device($name) 5] + $offset}]
    strap $y [strips $name $parity] $reach
    return $y
}

proc trunk {x y0 y1} {
    vwire m3 $x [expr {min($y0, $y1) - 0.2}] [expr {max($y0, $y1) + 0.2}]
}

proc beam {y x0 x1 {width 0.4}} {
    hwire m4 $y [expr {min($x0, $x1) - 0.2}] [expr {max($x0, $x1) + 0.2}] $width
}

proc drop {x y} {
    via 2 $x $y
}

proc rise {x y} {
    via 3 $x $y
}

# a cascode's gate bar to its bias line and one side of its ring to its supply line, both on m4
proc tie {name gate_x bias_line ring_x ring_side supply_line} {
    set y [gate_bar $name 1]
    lift $gate_x $y
    trunk $gate_x $y $bias_line
    rise $gate_x $bias_line
    set ring [ring_y $name $ring_side]
    lift $ring_x $ring
    trunk $ring_x $ring $supply_line
    rise $ring_x $supply_line
}

# li to m1 on a stub outside one side of a drawn ring, clear of its tap contacts
proc ring_rail {x0 x1 y side} {
    rect li $x0 $y $x1 [expr {$y + $side * 0.6}]
    set rail [expr {$y + $side * 0.4}]
    rect mcon $x0 [expr {$rail - 0.1}] $x1 [expr {$rail + 0.1}]
    rect m1 [expr {$x0 - 0.1}] [expr {$rail - 0.2}] [expr {$x1 + 0.1}] [expr {$rail + 0.2}]
    return $rail
}

proc guard {contact diffusion x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    suspendall
    tech unlock *
    pushbox
    sky130::guard_ring_draw $contact $diffusion
    popbox
    tech revert
    resumeall
}

# horizontal lines on m4
set vss_y -50.0
set out_y -46.5
set bias_n_y -39.075
set bias_c_y 25.0
set bias_p_y 50.0
set zero_y 55.0
set vdd_y 58.0
set bottom -52.0

# input pair in two rows, crossed so that both devices share one centroid; the rings of the
# rows share their middle side, which keeps every finger within the latch-up distance of a tap
set pair_pitch 8.0
set pair_half [expr {$pair_finger / 2.0}]
set pair_strip [expr {(7 + 0.29) / 2.0}]
set pair_row_y [expr {$pair_half + 1.1}]
set row 0
foreach pattern $pair_patterns side {1 -1} {
    set count [llength $pattern]
    set index 0
    foreach role $pattern {
        set x [expr {($index - ($count - 1) / 2.0) * $pair_pitch}]
        device pair${row}_$index n $pair_finger 7 1 $x [expr {$side * $pair_row_y}] 0
        lappend pair_x($row,$role) $x
        incr index
    }
    incr row
}
set pair_ring_x [expr {($count - 1) / 2.0 * $pair_pitch + $pair_strip + 0.145 + 0.61}]
set pair_ring_y [expr {2 * $pair_row_y}]
guard mvpsc mvpsd -$pair_ring_x 0 $pair_ring_x $pair_ring_y
guard mvpsc mvpsd -$pair_ring_x -$pair_ring_y $pair_ring_x 0
set pair_rail [ring_rail [expr {-$pair_ring_x + 1.0}] [expr {$pair_ring_x - 1.0}] -$pair_ring_y -1]

# dummies: gate, source and drain on one m1 cap at the outer edge, tied to the ring in li
set gate_outer [gate_y pair0_0 1]
foreach row {0 1} side {1 -1} {
    foreach x $pair_x($row,d) {
        set y [expr {$side * $pair_row_y}]
        rect m1 [expr {$x - $pair_strip - 0.115}] [expr {$side * ($pair_ring_y - 1.2)}] \
            [expr {$x + $pair_strip + 0.115}] [expr {$side * ($gate_outer + 0.115)}]
        set outer [expr {$x < 0 ? -1 : 1}]
        rect li [expr {$x + $outer * ($pair_strip - 0.085)}] [expr {$y - 2.0}] \
            [expr {$outer * $pair_ring_x}] [expr {$y + 2.0}]
    }
}

# gates: a on the outer edge of each row, b on the inner edge
set inp_x -43.0
set inn_x -44.5
set gate_inner [gate_y pair0_0 -1]
foreach row {0 1} side {1 -1} {
    strap [expr {$side * $gate_outer}] $pair_x($row,a) $inp_x
    strap [expr {$side * $gate_inner}] $pair_x($row,b) $inn_x
    drop $inp_x [expr {$side * $gate_outer}]
    drop $inn_x [expr {$side * $gate_inner}]
}

# sources and drains of each row, joined between the rows on m3
set tail_x 2.0
set drain_plus_x 44.0
set drain_minus_x -46.0
foreach row {0 1} side {1 -1} {
    set sources [lmap x [concat $pair_x($row,a) $pair_x($row,b)] {expr {$x - $pair_strip}}]
    set tail_bus($row) [expr {$side * ($pair_row_y + 6.0)}]
    set drain_plus($row) [expr {$side * 3.0}]
    set drain_minus($row) [expr {$side * 9.0}]
    strap $tail_bus($row) $sources
    drop $tail_x $tail_bus($row)
}

# cascodes beside the pair
set cascode_x 52.0
set cascode_y -6.0
device cascode_plus n 10 1 6 $cascode_x $cascode_y
device cascode_minus n 10 1 6 -$cascode_x $cascode_y
strap $drain_plus(0) [lmap x $pair_x(0,a) {expr {$x + $pair_strip}}] $drain_plus_x
strap $drain_plus(1) [concat [lmap x $pair_x(1,a) {expr {$x + $pair_strip}}] [strips cascode_plus 0]] $drain_plus_x
strap $drain_minus(0) [lmap x $pair_x(0,b) {expr {$x + $pair_strip}}] $drain_minus_x
strap $drain_minus(1) [concat [lmap x $pair_x(1,b) {expr {$x + $pair_strip}}] [strips cascode_minus 0]] $drain_minus_x
foreach x [list $drain_plus_x $drain_minus_x] first [list $drain_plus(0) $drain_minus(0)] \
    second [list $drain_plus(1) $drain_minus(1)] {
    drop $x $first
    drop $x $second
    trunk $x $first $second
}
set stage1_x 54.0
set mirror_x -48.0
set stage1_low [bus cascode_plus 1 -2.5 $stage1_x]
set mirror_low [bus cascode_minus 1 2.5 $mirror_x]
foreach name {cascode_plus cascode_minus} sign {1 -1} {
    tie $name [expr {$sign * $cascode_x}] $bias_c_y [expr {$sign * ($cascode_x - 2.0)}] -1 $vss_y
}

# inputs leave at the bottom edge
trunk $inp_x $gate_outer $bottom
trunk $inn_x $gate_inner $bottom

# tail, its resistor below it
set tail_y -31.6
device tail n 8 2 21 0 $tail_y
set tail_top [bus tail 1 2.0]
set tail_source [bus tail 0 -2.0]
drop $tail_x $tail_top
trunk $tail_x $tail_bus(0) $tail_top
set y [gate_bar tail -1]
lift 0 $y
trunk 0 $y $bias_n_y
rise 0 $bias_n_y

set resistor_y -44.0
set end [expr {31.61 / 2.0 + 1.0}]
set rail [expr {31.61 / 2.0 + 2.645}]
place [resistor 5.73 31.61] 0 $resistor_y 90
drop -$end $tail_source
lift -$end $resistor_y
trunk -$end $tail_source $resistor_y
lift $end $resistor_y
lift $rail $resistor_y
hwire m3 $resistor_y $end $rail 0.4
trunk $end $resistor_y $vss_y
rise $end $vss_y

# pair ring and tail ring to vss
set x -20.0
lift $x $pair_rail
lift $x [ring_y tail 1]
lift $x [ring_y tail -1]
trunk $x $pair_rail $vss_y
rise $x $vss_y

# mirror loads in one well with its own ring
set load_y 37.5
set load_pitch 4.4
set load_count [llength $load_pattern]
set load_half [expr {$load_finger / 2.0}]
set load_strip [expr {(3 + 0.29) / 2.0}]
set index 0
foreach role $load_pattern {
    set x [expr {($index - ($load_count - 1) / 2.0) * $load_pitch}]
    device load$index p $load_finger 3 1 $x $load_y 0
    set load_x($index) $x
    lappend load_fingers($role) $index
    incr index
}
set load_ring_x [expr {$load_x([expr {$load_count - 1}]) + $load_strip + 0.145 + 0.8}]
set load_ring_y [expr {$load_half + 1.25}]
rect nwell [expr {-$load_ring_x - 0.6}] [expr {$load_y - $load_ring_y - 0.6}] \
    [expr {$load_ring_x + 0.6}] [expr {$load_y + $load_ring_y + 0.6}]
guard mvnsc mvnsd -$load_ring_x [expr {$load_y - $load_ring_y}] $load_ring_x [expr {$load_y + $load_ring_y}]
set load_rail [ring_rail [expr {-$load_ring_x + 1.0}] [expr {$load_ring_x - 1.0}] [expr {$load_y + $load_ring_y}] 1]

set load_gate [gate_y load0 1]
foreach index $load_fingers(d) {
    set x $load_x($index)
    rect m1 [expr {$x - $load_strip - 0.115}] [expr {$load_y + $load_half - 0.1}] \
        [expr {$x + $load_strip + 0.115}] [expr {$load_gate + 0.115}]
}

set load_vdd [expr {$load_y + 4.5}]
set load_plus_y [expr {$load_y + 0.5}]
set load_minus_y [expr {$load_y - 3.5}]
set sources {}
for {set index 0} {$index < $load_count} {incr index} {
    lappend sources [expr {$load_x($index) - $load_strip}]
}
strap $load_vdd $sources
strap $load_gate [lmap index [concat $load_fingers(a) $load_fingers(b)] {set load_x($index)}] $mirror_x
drop 0 $load_vdd
lift 0 $load_rail
trunk 0 $load_vdd $vdd_y
rise 0 $vdd_y

# p cascodes beside the loads
set pcascode_x 50.0
set pcascode_y 34.0
device pcascode_plus p 15 1 8 $pcascode_x $pcascode_y
device pcascode_minus p 15 1 8 -$pcascode_x $pcascode_y
strap $load_plus_y [concat [lmap index $load_fingers(a) {expr {$load_x($index) + $load_strip}}] \
    [strips pcascode_plus 0]]
strap $load_minus_y [concat [lmap index $load_fingers(b) {expr {$load_x($index) + $load_strip}}] \
    [strips pcascode_minus 0]]
set stage1_high [bus pcascode_plus 1 -5.0 $stage1_x]
set mirror_high [bus pcascode_minus 1 4.0 $mirror_x]
foreach name {pcascode_plus pcascode_minus} sign {1 -1} {
    tie $name [expr {$sign * $pcascode_x}] $bias_p_y [expr {$sign * ($pcascode_x - 4.0)}] 1 $vdd_y
}

# first-stage nodes and bias_p
beam $bias_p_y -98 $pcascode_x
foreach y [list $stage1_low $stage1_high] {
    drop $stage1_x $y
}
trunk $stage1_x $stage1_low $stage1_high
foreach y [list $mirror_low $mirror_high $load_gate] {
    drop $mirror_x $y
}
trunk $mirror_x $mirror_low $load_gate
net_label stage1 $stage1_x 10.0 metal3
net_label mirror $mirror_x 10.0 metal3
net_label tail $tail_x 0 metal3

# nulling resistor between stage1 and zero
set null_x 60.0
set null_y 6.0
set null_end 2.06
set null_rail 3.71
place [resistor 1.41 2.125] $null_x $null_y
via 1 $null_x [expr {$null_y - $null_end}]
drop $stage1_x [expr {$null_y - $null_end}]
hwire m2 [expr {$null_y - $null_end}] $stage1_x $null_x
lift $null_x [expr {$null_y + $null_end}]
trunk $null_x [expr {$null_y + $null_end}] $zero_y
rise $null_x $zero_y
lift $null_x [expr {$null_y - $null_rail}]
trunk $null_x [expr {$null_y - $null_rail}] $vss_y
rise $null_x $vss_y
net_label zero $null_x 30.0 metal3

# second stage: driver over sink, sink resistor below
set out_x 81.0
set driver_x 70.0
set driver_y 30.5
device driver p 30 1 10 $driver_x $driver_y
set driver_vdd [bus driver 0 7.5]
set driver_out [bus driver 1 -7.5 $out_x]
set y [gate_bar driver -1]
via 1 64.2 $y
drop $stage1_x $y
hwire m2 $y $stage1_x 64.2
drop $driver_x $driver_vdd
lift $driver_x [ring_y driver 1]
trunk $driver_x $driver_vdd $vdd_y
rise $driver_x $vdd_y

set sink_y -20.0
device sink n 37.6 2 10 $driver_x $sink_y
set sink_source [bus sink 0 6.0]
set sink_out [bus sink 1 -6.0 $out_x]
set y [gate_bar sink -1]
lift $driver_x $y
rise $driver_x $y
rect m3 [expr {$driver_x - 0.3}] [expr {$y - 0.4}] [expr {$driver_x + 0.3}] [expr {$y + 0.4}]
set x [expr {$driver_x - 4.0}]
lift $x [ring_y sink -1]
trunk $x [ring_y sink -1] $vss_y
rise $x $vss_y

set sink_resistor_y -45.0
set end [expr {13.5 / 2.0 + 1.0}]
set rail [expr {13.5 / 2.0 + 2.645}]
place [resistor 5.73 13.5] $driver_x $sink_resistor_y 90
set x [expr {$driver_x - $end}]
drop $x $sink_source
lift $x $sink_resistor_y
trunk $x $sink_source $sink_resistor_y
set x [expr {$driver_x + $end}]
lift $x $sink_resistor_y
lift [expr {$driver_x + $rail}] $sink_resistor_y
hwire m3 $sink_resistor_y $x [expr {$driver_x + $rail}] 0.4
trunk $x $sink_resistor_y $vss_y
rise $x $vss_y

foreach y [list $driver_out $sink_out] {
    drop $out_x $y
}
trunk $out_x $driver_out $out_y
rise $out_x $out_y

# bias branch: p row over n row, the diode resistor under them
set p_row 36.0
set n_row 8.0
set p_devices {
    {pbias_top 3 3 1 -98} {pbias 5 1 2 -92}
    {nsource_top 3 3 1 -86} {nsource 5 1 2 -80}
    {csource_top 3 3 1 -74} {csource 5 1 2 -68}
}
foreach entry $p_devices {
    lassign $entry name width length fingers x
    device $name p $width $length $fingers $x $p_row
}
rect nwell -101.0 [expr {$p_row - 3.51 - 0.6}] -65.4 [expr {$p_row + 3.51 + 0.6}]

# each pair of the chain: the upper device on vdd, the lower one below it; gates on bias_p
foreach {upper lower} {pbias_top pbias nsource_top nsource csource_top csource} {
    set x [lindex $::device($upper) 4]
    set y [bus $upper 0 0.75]
    drop [expr {$x - 1.645}] $y
    lift [expr {$x - 1.645}] [ring_y $upper 1]
    trunk [expr {$x - 1.645}] $y $vdd_y
    rise [expr {$x - 1.645}] $vdd_y
    strap [expr {$p_row - 0.75}] [concat [strips $upper 1] [strips $lower 0]]
    set y [gate_y $upper 1]
    lift $x $y
    trunk $x $y $bias_p_y
    rise $x $bias_p_y
    set x [lindex $::device($lower) 4]
    set y [gate_bar $lower 1]
    lift $x $y
    trunk $x $y $bias_p_y
    rise $x $bias_p_y
    lift [expr {$x + 1.0}] [ring_y $lower 1]
    trunk [expr {$x + 1.0}] [ring_y $lower 1] $vdd_y
    rise [expr {$x + 1.0}] $vdd_y
}

set n_devices {{reference -99} {reference_copy -92} {ndiode -79.5}}
foreach entry $n_devices {
    lassign $entry name x
    device $name n 4 2 2 $x $n_row
}

# ibias: reference drain and both gates, out on the left edge
set y [gate_y reference 1]
rect m1 [expr {-99 - 2.125}] [expr {$y - 0.115}] [expr {-92 + 2.125}] [expr {$y + 0.115}]
set drain [bus reference 1 1.0]
drop -99 $drain
lift -99 $y
trunk -99 $drain $y
rise -99 $y
beam $y -104.0 -99
set ibias_y $y

# sources of both references to vss
foreach name {reference reference_copy} {
    set x [expr {[lindex $::device($name) 4] - 2.29}]
    set y [bus $name 0 -1.0]
    drop $x $y
    lift $x [ring_y $name -1]
    trunk $x $y $vss_y
    rise $x $vss_y
}

# bias_p from the copy and the diode-connected p device
set y [bus reference_copy 1 1.0]
drop -92 $y
set top [bus pbias 1 1.75]
drop -92 $top
trunk -92 $y [gate_y pbias 1]

# bias_n from the n source through the n diode to the tail and the sink
set top [bus nsource 1 1.75 -79.5]
drop -79.5 $top
set drain [bus ndiode 1 1.0]
drop -79.5 $drain
lift -79.5 [gate_bar ndiode 1]
trunk -79.5 $top $bias_n_y
rise -79.5 $bias_n_y
lift -82.0 [ring_y ndiode -1]
trunk -82.0 [ring_y ndiode -1] $vss_y
rise -82.0 $vss_y
beam $bias_n_y -79.5 $driver_x

# bias_c from the c source and the weak diode to the cascode gates
set top [bus csource 1 1.75]
drop -68 $top
trunk -68 $top $bias_c_y
rise -68 $bias_c_y
set diode_y -4.0
device cdiode n 1 20 1 -80 $diode_y
set x [strip cdiode 1]
via 1 $x [expr {$diode_y + 0.25}]
drop $x [expr {$diode_y + 0.25}]
set y [gate_y cdiode 1]
lift -71 $y
rect m3 -71.2 [expr {$diode_y + 0.05}] [expr {$x + 0.2}] [expr {$y + 0.2}]
trunk $x [expr {$diode_y + 0.25}] $bias_c_y
rise $x $bias_c_y
beam $bias_c_y $x $cascode_x
set x [strip cdiode 0]
lift $x [expr {$diode_y - 0.25}]
lift $x [ring_y cdiode -1]
trunk $x [expr {$diode_y - 0.25}] $vss_y
rise $x $vss_y

# diode resistor from the n diode source to vss
set resistor_y -18.0
set resistor_x -78.0
set end [expr {38.5 / 2.0 + 1.0}]
set rail [expr {38.5 / 2.0 + 2.645}]
place [resistor 0.35 38.5] $resistor_x $resistor_y 90
set y [bus ndiode 0 -1.0]
set x [strip ndiode 2]
drop $x $y
trunk $x $y $resistor_y
drop $x $resistor_y
via 1 [expr {$resistor_x + $end}] $resistor_y
hwire m2 $resistor_y $x [expr {$resistor_x + $end}]
set x [expr {$resistor_x - $end}]
lift $x $resistor_y
lift [expr {$resistor_x - $rail}] $resistor_y
hwire m3 $resistor_y [expr {$resistor_x - $rail}] $x 0.4
trunk $x $resistor_y $vss_y
rise $x $vss_y

# miller array: bottom plates on out from below, top strips on zero from above
set plate_width [mim_width $miller_side]
set plate_height [expr {$miller_side + 0.4}]
set columns [expr {min($miller_plates, $miller_columns)}]
set rows [expr {($miller_plates + $columns - 1) / $columns}]
set pitch_x [expr {$plate_width + 1.44}]
set pitch_y [expr {$plate_height + 1.5}]
set array_left 84.0
set array_bottom -43.8
set plate_cell [mim $miller_side +1]
set strip_offset [expr {-$plate_width / 2.0 + 0.57}]
set tab_offset [expr {$plate_width / 2.0 - 0.26}]
set plate 0
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns && $plate < $miller_plates} {incr column} {
        set x [expr {$array_left + $plate_width / 2.0 + $column * $pitch_x}]
        set y [expr {$array_bottom + $plate_height / 2.0 + $row * $pitch_y}]
        place $plate_cell $x $y
        set plate_top($column) [expr {$y + $miller_side / 2.0 + 0.14}]
        if {$row == 0} {
            set plate_low($column) [expr {$y - $miller_side / 2.0 + 0.195}]
        }
        incr plate
    }
}
foreach column [lsort -integer [array names plate_top]] {
    set x [expr {$array_left + $plate_width / 2.0 + $column * $pitch_x}]
    vwire m4 [expr {$x + $strip_offset}] $plate_low($column) [expr {$zero_y + 0.2}] 0.4
    vwire m4 [expr {$x + $tab_offset}] [expr {$out_y - 0.2}] $plate_top($column) 0.48
    set zero_end [expr {$x + $strip_offset}]
    set out_end [expr {$x + $tab_offset}]
}
beam $zero_y $null_x $zero_end
beam $out_y $out_x $out_end

# supply lines and ports
beam $vss_y [expr {-99 - 2.29}] [expr {$driver_x + 7.75}] 1.0
beam $vdd_y [expr {-98 - 1.645}] $driver_x 1.0

foreach name {vdd vss ibias inp inn out} x [list -95.0 -95.0 -103.5 $inp_x $inn_x [expr {$out_x + 2.0}]] \
    y [list $vdd_y $vss_y $ibias_y $bottom $bottom $out_y] layer {metal4 metal4 metal4 metal3 metal3 metal4} {
    port_label $name $x [expr {$y - 0.2}] $layer
}

# one thick-oxide area over every transistor; device areas alone leave gaps under the spacing rule
box values [um -103.0] [um -49.5] [um 83.0] [um 49.0]
property MASKHINTS_HVI [box values]

select top cell
puts "ota: [box width] x [box height] (internal units)"
gds write ota
quit -noprompt
