source layout/hs_row.tcl

set cell_width 8.8
set centre 4.4

proc rect {layer x1 y1 x2 y2} {
    box values [expr {round($x1*200)}] [expr {round($y1*200)}] [expr {round($x2*200)}] [expr {round($y2*200)}]
    paint $layer
}

# contact column over a source or drain: licon, li, mcon and a met1 strip
proc column {type x bottom top} {
    rect $type [expr {$x-0.085}] [expr {$bottom+0.06}] [expr {$x+0.085}] [expr {$top-0.06}]
    rect li [expr {$x-0.085}] [expr {$bottom-0.02}] [expr {$x+0.085}] [expr {$top+0.02}]
    rect mcon [expr {$x-0.085}] [expr {$bottom+0.06}] [expr {$x+0.085}] [expr {$top-0.06}]
    rect m1 [expr {$x-0.115}] $bottom [expr {$x+0.115}] $top
}

# poly contact pad on a finger of length l, with li
proc gate_contact {x y l} {
    set half [expr {max($l/2.0, 0.135)}]
    rect poly [expr {$x-$half}] [expr {$y-0.165}] [expr {$x+$half}] [expr {$y+0.165}]
    rect pc [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect li [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
}

# gate tied to the source or drain column beside it
proc tie {x y l column_x} {
    gate_contact $x $y $l
    rect li [expr {min($x,$column_x)-0.085}] [expr {$y-0.165}] [expr {max($x,$column_x)+0.085}] [expr {$y+0.165}]
}

proc via1 {x y} {
    rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc mcon {x y} {
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect m1 [expr {$x-0.13}] [expr {$y-0.145}] [expr {$x+0.13}] [expr {$y+0.145}]
}

drc off
snap internal
cellname rename (UNNAMED) hs_delay_cell

proc tail_x {k} { return [expr {$::centre + ($k-5)*0.6}] }
proc tail_column {j} { return [expr {$::centre + ($j-5.5)*0.6}] }
proc pair_x {k} { return [expr {$::centre + ($k-4.5)*0.45}] }
proc pair_column {j} { return [expr {$::centre + ($j-5)*0.45}] }

# rails with substrate and well taps under them
rect m1 0 $vss_rail_bottom $cell_width $vss_rail_top
rect m1 0 $vdd_rail_bottom $cell_width $vdd_rail_top
rect psd 0 0.25 $cell_width 0.55
rect psc 0.2 0.315 [expr {$cell_width-0.2}] 0.485
rect li 0.2 0.235 [expr {$cell_width-0.2}] 0.565
rect mcon 0.2 0.315 [expr {$cell_width-0.2}] 0.485
rect nwell 0 12.5 $cell_width $row_height
rect nsd 0.2 19.45 [expr {$cell_width-0.2}] 19.75
rect nsc 0.35 19.515 [expr {$cell_width-0.35}] 19.685
rect li 0.35 19.435 [expr {$cell_width-0.35}] 19.765
rect mcon 0.35 19.515 [expr {$cell_width-0.35}] 19.685

# tail row: dummy, coarse x8, fine, dummy (l 0.3, fingers 4 um)
set bottom 1.75
set top 5.75
rect ndiff [expr {[tail_column 0]-0.145}] $bottom [expr {[tail_column 11]+0.145}] $top
for {set k 1} {$k <= 9} {incr k} {
    rect poly [expr {[tail_x $k]-0.15}] 1.0 [expr {[tail_x $k]+0.15}] 5.88
}
rect poly [expr {[tail_x 1]-0.15}] 1.0 [expr {[tail_x 8]+0.15}] 1.4
for {set k 1} {$k <= 9} {incr k} {
    rect pc [expr {[tail_x $k]-0.085}] 1.115 [expr {[tail_x $k]+0.085}] 1.285
}
foreach k {0 10} column {0 11} {
    rect poly [expr {[tail_x $k]-0.15}] 1.62 [expr {[tail_x $k]+0.15}] 6.2
    tie [tail_x $k] 6.2 0.3 [tail_column $column]
}
for {set j 0} {$j <= 11} {incr j} {
    column ndiffc [tail_column $j] $bottom $top
}
foreach j {0 11} {
    rect li [expr {[tail_column $j]-0.085}] $top [expr {[tail_column $j]+0.085}] 6.2
}
foreach j {0 1 3 5 7 9} {
    rect m1 [expr {[tail_column $j]-0.115}] 0 [expr {[tail_column $j]+0.115}] $bottom
}
foreach j {2 4 6 8 10 11} {
    rect m1 [expr {[tail_column $j]-0.115}] $top [expr {[tail_column $j]+0.115}] 6.35
}

# coarse gates to the vcn strap, fine gate to the vfn strap
rect li 0.415 1.0 [expr {[tail_x 8]+0.085}] 1.4
rect li [expr {[tail_x 9]-0.085}] 1.0 [expr {$cell_width-0.415}] 1.4
foreach x [list 0.5 [expr {$cell_width-0.5}]] strap [list [expr {($vcn_strap_bottom+$vcn_strap_top)/2}] [expr {($vfn_strap_bottom+$vfn_strap_top)/2}]] {
    mcon $x 1.2
    via1 $x 1.2
    rect m2 [expr {$x-0.14}] 1.07 [expr {$x+0.14}] $strap
    via2 $x $strap
}

# tail node
rect m1 [expr {[pair_column 0]-0.115}] 5.95 [expr {[tail_column 11]+0.115}] 6.35

# input pair, ABBA: dummy, in_p x2, in_n x4, in_p x2, dummy (lvt, l 0.15, fingers 4 um)
set bottom 7.4
set top 11.4
rect ndiff [expr {[pair_column 0]-0.145}] $bottom [expr {[pair_column 10]+0.145}] $top
foreach k {1 2 7 8} {
    rect poly [expr {[pair_x $k]-0.075}] 6.6 [expr {[pair_x $k]+0.075}] 11.53
}
rect poly [expr {[pair_x 1]-0.135}] 6.6 [expr {[pair_x 8]+0.135}] 7.0
foreach k {3 4 5 6} {
    rect poly [expr {[pair_x $k]-0.075}] 7.27 [expr {[pair_x $k]+0.075}] 12.05
}
rect poly [expr {[pair_x 3]-0.135}] 11.65 [expr {[pair_x 6]+0.135}] 12.05
foreach k {0 9} column {0 10} {
    rect poly [expr {[pair_x $k]-0.075}] 7.27 [expr {[pair_x $k]+0.075}] 11.85
    tie [pair_x $k] 11.85 0.15 [pair_column $column]
}
for {set k 0} {$k <= 9} {incr k} {
    rect nfetlvt [expr {[pair_x $k]-0.075}] $bottom [expr {[pair_x $k]+0.075}] $top
}
foreach k {1 2 7 8} {
    rect pc [expr {[pair_x $k]-0.085}] 6.715 [expr {[pair_x $k]+0.085}] 6.885
}
foreach k {3 4 5 6} {
    rect pc [expr {[pair_x $k]-0.085}] 11.765 [expr {[pair_x $k]+0.085}] 11.935
}
for {set j 0} {$j <= 10} {incr j} {
    column ndiffc [pair_column $j] $bottom $top
}
foreach j {0 10} {
    rect li [expr {[pair_column $j]-0.085}] $top [expr {[pair_column $j]+0.085}] 11.85
}
foreach j {0 1 3 5 7 9 10} {
    rect m1 [expr {[pair_column $j]-0.115}] 5.95 [expr {[pair_column $j]+0.115}] $bottom
}

# inputs from the left edge
set input_x 1.5
rect li [expr {$input_x-0.085}] 6.6 [expr {[pair_x 8]+0.085}] 7.0
rect li [expr {$input_x-0.085}] 12.2 [expr {[pair_x 6]+0.085}] 12.5
rect li [expr {[pair_x 3]-0.085}] 11.65 [expr {[pair_x 6]+0.085}] 12.5
mcon $input_x 6.8
mcon $input_x 12.35
rect m1 [expr {$input_x-0.13}] 6.655 [expr {$input_x+0.13}] $p_track_y
rect m1 [expr {$input_x-0.13}] $n_track_y [expr {$input_x+0.13}] 12.495
via1 $input_x $p_track_y
via1 $input_x $n_track_y
set half_track [expr {$track_width/2}]
rect m2 0 [expr {$p_track_y-$half_track}] [expr {$input_x+0.16}] [expr {$p_track_y+$half_track}]
rect m2 0 [expr {$n_track_y-$half_track}] [expr {$input_x+0.16}] [expr {$n_track_y+$half_track}]

# symmetric loads, common centroid: dummy, diode_n, load_n, diode_p, load_p x2, diode_p, load_n, diode_n, dummy
set bottom 13.3
set top 18.3
rect pdiff [expr {[pair_column 0]-0.145}] $bottom [expr {[pair_column 10]+0.145}] $top
foreach k {1 3 6 8} column {2 4 6 8} {
    rect poly [expr {[pair_x $k]-0.075}] 12.85 [expr {[pair_x $k]+0.075}] 18.43
    tie [pair_x $k] 12.85 0.15 [pair_column $column]
    rect li [expr {[pair_column $column]-0.085}] 12.85 [expr {[pair_column $column]+0.085}] $bottom
}
foreach k {2 4 5 7} {
    rect poly [expr {[pair_x $k]-0.075}] 13.17 [expr {[pair_x $k]+0.075}] 19.05
}
rect poly [expr {[pair_x 2]-0.135}] 18.65 [expr {[pair_x 7]+0.135}] 19.05
foreach k {2 4 5 7} {
    rect pc [expr {[pair_x $k]-0.085}] 18.765 [expr {[pair_x $k]+0.085}] 18.935
}
rect li [expr {[pair_x 2]-0.085}] 18.65 [expr {[pair_x 7]+0.085}] 19.05
foreach k {0 9} column {0 10} {
    rect poly [expr {[pair_x $k]-0.075}] 13.17 [expr {[pair_x $k]+0.075}] 18.75
    tie [pair_x $k] 18.75 0.15 [pair_column $column]
    rect li [expr {[pair_column $column]-0.085}] $top [expr {[pair_column $column]+0.085}] 18.75
}
for {set j 0} {$j <= 10} {incr j} {
    column pdiffc [pair_column $j] $bottom $top
}
foreach j {0 1 3 5 7 9 10} {
    rect m1 [expr {[pair_column $j]-0.115}] $top [expr {[pair_column $j]+0.115}] $vdd_rail_bottom
}

# outputs: drain strips run from the pair to the loads, and met2 takes them to the right edge
foreach j {2 4 6 8} {
    rect m1 [expr {[pair_column $j]-0.115}] 11.4 [expr {[pair_column $j]+0.115}] 13.3
}
foreach j {4 6} { via1 [pair_column $j] $p_track_y }
foreach j {2 8} { via1 [pair_column $j] $n_track_y }
rect m2 [expr {[pair_column 4]-0.16}] [expr {$p_track_y-$half_track}] $cell_width [expr {$p_track_y+$half_track}]
rect m2 [expr {[pair_column 2]-0.16}] [expr {$n_track_y-$half_track}] $cell_width [expr {$n_track_y+$half_track}]

# load gates to the vbp strap, from above the loads between two supply strips
set x [pair_column 4]
mcon $x 18.75
via1 $x 18.75
set strap [expr {($vbp_strap_bottom+$vbp_strap_top)/2}]
rect m2 [expr {$x-0.14}] $strap [expr {$x+0.14}] 18.88
via2 $x $strap

# straps
rect m3 0 $vcn_strap_bottom $cell_width $vcn_strap_top
rect m3 0 $vfn_strap_bottom $cell_width $vfn_strap_top
rect m3 0 $vbp_strap_bottom $cell_width $vbp_strap_top

# ports in the schematic's order
set ports [list \
    in_p m2 0 [expr {$p_track_y-$half_track}] 0.3 [expr {$p_track_y+$half_track}] \
    in_n m2 0 [expr {$n_track_y-$half_track}] 0.3 [expr {$n_track_y+$half_track}] \
    vcn m3 0 $vcn_strap_bottom 0.6 $vcn_strap_top \
    vfn m3 0 $vfn_strap_bottom 0.6 $vfn_strap_top \
    vbp m3 0 $vbp_strap_bottom 0.6 $vbp_strap_top \
    out_p m2 [expr {$cell_width-0.3}] [expr {$p_track_y-$half_track}] $cell_width [expr {$p_track_y+$half_track}] \
    out_n m2 [expr {$cell_width-0.3}] [expr {$n_track_y-$half_track}] $cell_width [expr {$n_track_y+$half_track}] \
    vdd m1 0 $vdd_rail_bottom 0.6 $vdd_rail_top \
    vss m1 0 $vss_rail_bottom 0.6 $vss_rail_top]
set index 1
foreach {name layer x1 y1 x2 y2} $ports {
    box values [expr {round($x1*200)}] [expr {round($y1*200)}] [expr {round($x2*200)}] [expr {round($y2*200)}]
    label $name c $layer
    port make $index
    incr index
}

property FIXED_BBOX "0 0 [expr {round($cell_width*200)}] [expr {round($row_height*200)}]"

select top cell
drc on
drc check
drc catchup
set errors [drc listall why]
puts "hs_delay_cell drc: [expr {[llength $errors]/2}] rules broken"
foreach {why boxes} $errors { puts "  $why: [llength $boxes] at [lrange $boxes 0 2]" }

# magic names the cell after the path it is saved under, so save from inside the folder
file mkdir build/layout
cd build/layout
save hs_delay_cell
gds write hs_delay_cell
quit -noprompt
