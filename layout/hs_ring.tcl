source layout/hs_row.tcl

set cell hs_ring

foreach ext {mag gds} { file delete -force build/layout/$cell.$ext }
drc off
addpath build/layout
load $cell -silent
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc place {name instance x} {
    box values [format %.3fum $x] 0 [format %.3fum $x] 0
    getcell $name
    identify $instance
}

proc cell_width {name} {
    load $name -silent
    set bbox [property FIXED_BBOX]
    return [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.005}]
}

# row: the multiplexer, then four delay cells, each output abutting the next input
set mux_width [cell_width hs_mux]
set delay_width [cell_width hs_delay_cell]
load $cell -silent
place hs_mux xmux 0
set x $mux_width
foreach instance {xcell1 xcell2 xcell3 xcell4} {
    place hs_delay_cell $instance $x
    set x [expr {$x + $delay_width}]
}
set right $x

# return route: xcell4's out_p comes back as fb_n and its out_n as fb_p, a met4 pair over the row
# the mux's feedback pins are met3 pads at (20.95, 13.6) for fb_p and (21.75, 12.6) for fb_n
set fb_n_y 12.6
set fb_p_y 13.6
set turn_p [expr {$right + 0.6}]
set turn_n [expr {$right + 1.4}]
rect m2 [expr {$right - 0.1}] [expr {$p_track_y - 0.15}] [expr {$turn_p + 0.185}] [expr {$p_track_y + 0.15}]
via2 $turn_p $p_track_y
rect m3 [expr {$turn_p - 0.165}] $p_track_y [expr {$turn_p + 0.165}] $fb_n_y
via3 $turn_p $fb_n_y
rect m2 [expr {$right - 0.1}] [expr {$n_track_y - 0.15}] [expr {$turn_n + 0.185}] [expr {$n_track_y + 0.15}]
via2 $turn_n $n_track_y
rect m3 [expr {$turn_n - 0.165}] $n_track_y [expr {$turn_n + 0.165}] $fb_p_y
via3 $turn_n $fb_p_y
rect m4 21.55 [expr {$fb_n_y - 0.2}] [expr {$turn_p + 0.2}] [expr {$fb_n_y + 0.2}]
via3 21.75 $fb_n_y
rect m4 20.75 [expr {$fb_p_y - 0.2}] [expr {$turn_n + 0.2}] [expr {$fb_p_y + 0.2}]
via3 20.95 $fb_p_y
set width [expr {$turn_n + 0.6}]

# ports, on metal drawn in this cell over the subcells' pins
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [format %.3fum [expr {($x1 + $x2) / 2}]] [format %.3fum [expr {($y1 + $y2) / 2}]] \
        [format %.3fum [expr {($x1 + $x2) / 2}]] [format %.3fum [expr {($y1 + $y2) / 2}]]
    label $name c $layer
    port make
}
pin ref_p m2 0 4.725 0.5 5.025
pin ref_n m2 0 9.775 0.5 10.075
pin sel m1 10.32 7.8 10.58 8.2
pin sel_b m2 0.4 1.075 0.9 1.375
pin vcn m3 0 $vcn_strap_bottom 1.0 $vcn_strap_top
pin vfn m3 0 $vfn_strap_bottom 1.0 $vfn_strap_top
pin vbp m3 0 $vbp_strap_bottom 1.0 $vbp_strap_top
pin fb_p m4 30.0 [expr {$fb_p_y - 0.2}] 31.0 [expr {$fb_p_y + 0.2}]
pin fb_n m4 30.0 [expr {$fb_n_y - 0.2}] 31.0 [expr {$fb_n_y + 0.2}]
pin vdd m1 0 $vdd_rail_bottom 1.0 $vdd_rail_top
pin vss m1 0 $vss_rail_bottom 1.0 $vss_rail_top

box values 0 0 [format %.3fum $width] [format %.3fum $row_height]
property FIXED_BBOX "0 0 [expr {int(round($width * 200))}] [expr {int(round($row_height * 200))}]"

select top cell
expand
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
puts "hs_ring drc errors: $errors"
cd build/layout
save $cell
gds write $cell
cd ../..
quit -noprompt
