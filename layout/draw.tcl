# drawing helpers, all in um; the script sets top_cell and loads it before sourcing this file
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc hwire {layer y x0 x1 {width 0.3}} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y0 y1 {width 0.4}} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

array set via_size {1 0.26 2 0.28 3 0.32 4 1.18}

proc via {level x y} {
    set half [expr {$::via_size($level) / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${level}_draw
}

proc place {cell x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
}

proc port_label {name x y {layer metal3}} {
    box values [um [expr {$x - 0.2}]] [um $y] [um [expr {$x + 0.2}]] [um [expr {$y + 0.4}]]
    label $name c $layer
    port make [incr ::port_index]
}

# inner nets that benches probe keep their names through extraction
proc net_label {name x y {layer metal1}} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}
set port_index 0

# kit generators draw each device once into its own cell
set generated {}

proc generate {cell generator parameters} {
    if {[lsearch $::generated $cell] < 0} {
        load $cell -silent
        box values 0 0 0 0
        set defaults [sky130::${generator}_defaults]
        sky130::${generator}_draw [dict merge $defaults $parameters]
        load $::top_cell -silent
        lappend ::generated $cell
    }
    return $cell
}

proc name {value} {
    return [string map {. p} [format %g $value]]
}

# a MIM cell is centred on its bounding box, with the bottom-plate tab on the right;
# the plate itself lies 0.73 um left of the centre
proc mim_width {side} {
    return [expr {$side + 1.86}]
}

proc lift {x y} {
    via 1 $x $y
    via 2 $x $y
}

# coverage +1 puts the top contact on a strip along one edge: metal 4 over a whole plate would be
# extracted as wiring to the bottom plate on top of the MIM model. The generator's largest side
# of 30 um is raised to the plate's own.
proc mim {side {coverage 100}} {
    set cell ${::top_cell}_mim_[name $side]_[string map {+ w} $coverage]
    set limit [expr {max(30.0, $side)}]
    return [generate $cell sky130_fd_pr__cap_mim_m3_1 \
        [list w $side l $side ccov $coverage wmax $limit lmax $limit]]
}

