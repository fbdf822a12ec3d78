source layout/hs_row.tcl

set cell hs_mux
set width 25.2

file mkdir build/layout
foreach ext {mag gds} { file delete -force build/layout/$cell.$ext }
drc off
load $cell -silent
snap internal

# drawing helpers, um

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc metal1 {x y1 y2} { rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc stack12 {x y} { via1 $x $y; via2 $x $y }

proc metal3 {x y1 y2} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    rect m3 [expr {$x - 0.165}] [expr {$y1 - 0.165}] [expr {$x + 0.165}] [expr {$y2 + 0.165}]
}

# one diffusion with its fingers: seq alternates stripe nets and gate nets, stripes first and last.
# every stripe gets a contact column and a met1 stripe; stripe and gate centres are kept by name
proc band {name x0 y0 w l type seq} {
    global stripe gate geometry
    set p [expr {$l + 0.29}]
    set n [expr {([llength $seq] - 1) / 2}]
    set x1 [expr {$x0 + $n * $p + 0.29}]
    if {$type eq "pfet"} { set diff pdiff; set cont pdc } else { set diff ndiff; set cont ndc }
    rect $diff $x0 $y0 $x1 [expr {$y0 + $w}]
    set geometry($name) [list $x0 $y0 $w $l $x1]
    set stripe($name) {}
    set gate($name) {}
    for {set i 0} {$i <= $n} {incr i} {
        set c [expr {$x0 + 0.145 + $i * $p}]
        rect $cont [expr {$c - 0.085}] [expr {$y0 + 0.06}] [expr {$c + 0.085}] [expr {$y0 + $w - 0.06}]
        rect li [expr {$c - 0.085}] [expr {$y0 - 0.02}] [expr {$c + 0.085}] [expr {$y0 + $w + 0.02}]
        rect mcon [expr {$c - 0.085}] [expr {$y0 + 0.1}] [expr {$c + 0.085}] [expr {$y0 + $w - 0.1}]
        metal1 $c [expr {$y0 + 0.04}] [expr {$y0 + $w - 0.04}]
        lappend stripe($name) [list $c [lindex $seq [expr {2 * $i}]]]
        if {$i < $n} {
            set g [expr {$c + $p / 2.0}]
            rect poly [expr {$g - $l / 2.0}] [expr {$y0 - 0.13}] [expr {$g + $l / 2.0}] [expr {$y0 + $w + 0.13}]
            if {$type eq "nfetlvt"} {
                rect nfetlvt [expr {$g - $l / 2.0}] $y0 [expr {$g + $l / 2.0}] [expr {$y0 + $w}]
            }
            lappend gate($name) [list $g [lindex $seq [expr {2 * $i + 1}]]]
        }
    }
}

proc xs {name net} {
    global stripe
    set out {}
    foreach s $stripe($name) { if {[lindex $s 1] eq $net} { lappend out [lindex $s 0] } }
    return $out
}

proc gs {name net} {
    global gate
    set out {}
    foreach s $gate($name) { if {[lindex $s 1] eq $net} { lappend out [lindex $s 0] } }
    return $out
}

# poly strap 0.34 beyond the diffusion, clear of the other fingers' end caps, with a contact on
# each finger and an li strap over them; taps get mcon and a met1 pad. returns the strap centre
proc strap {name side xlist taps} {
    global geometry
    lassign $geometry($name) x0 y0 w l
    if {$side eq "top"} { set ys [expr {$y0 + $w + 0.34}] } else { set ys [expr {$y0 - 0.71}] }
    set yc [expr {$ys + 0.185}]
    set all [lsort -real [concat $xlist $taps]]
    set lo [lindex $all 0]
    set hi [lindex $all end]
    rect poly [expr {$lo - 0.165}] $ys [expr {$hi + 0.165}] [expr {$ys + 0.37}]
    rect li [expr {$lo - 0.165}] [expr {$yc - 0.085}] [expr {$hi + 0.165}] [expr {$yc + 0.085}]
    foreach g $xlist {
        if {$side eq "top"} {
            rect poly [expr {$g - $l / 2.0}] [expr {$y0 + $w}] [expr {$g + $l / 2.0}] $ys
        } else {
            rect poly [expr {$g - $l / 2.0}] [expr {$ys + 0.37}] [expr {$g + $l / 2.0}] $y0
        }
    }
    foreach g $all {
        rect pc [expr {$g - 0.085}] [expr {$yc - 0.085}] [expr {$g + 0.085}] [expr {$yc + 0.085}]
    }
    foreach t $taps {
        rect mcon [expr {$t - 0.085}] [expr {$yc - 0.085}] [expr {$t + 0.085}] [expr {$yc + 0.085}]
        metal1 $t [expr {$yc - 0.145}] [expr {$yc + 0.145}]
    }
    return $yc
}

# met2 bus at y joining the stripes listed, each stripe's met1 carried to the bus
proc bus {y xlist {lo {}} {hi {}}} {
    set all [lsort -real $xlist]
    if {$lo eq ""} { set lo [expr {[lindex $all 0] - 0.16}] }
    if {$hi eq ""} { set hi [expr {[lindex $all end] + 0.16}] }
    rect m2 $lo [expr {$y - 0.15}] $hi [expr {$y + 0.15}]
    foreach x $xlist { via1 $x $y }
}

proc reach {name xlist y} {
    global geometry
    lassign $geometry($name) x0 y0 w
    foreach x $xlist {
        if {$y < $y0} { metal1 $x [expr {$y - 0.16}] [expr {$y0 + 0.2}] }
        if {$y > $y0 + $w} { metal1 $x [expr {$y0 + $w - 0.2}] [expr {$y + 0.16}] }
    }
}

proc dummy_poly {name} {
    global geometry
    lassign $geometry($name) x0 y0 w l x1
    foreach x [list [expr {$x0 - 0.15}] [expr {$x1 + 0.15}]] {
        rect poly [expr {$x - 0.075}] [expr {$y0 - 0.13}] [expr {$x + 0.075}] [expr {$y0 + $w + 0.13}]
    }
}

# frame: rails with substrate and well taps, bias straps
rect m1 0 $vss_rail_bottom $width $vss_rail_top
rect m1 0 $vdd_rail_bottom $width $vdd_rail_top
rect psubdiff 0.3 0.15 [expr {$width - 0.3}] 0.65
rect psc 0.45 0.315 [expr {$width - 0.45}] 0.485
rect li 0.37 0.315 [expr {$width - 0.37}] 0.485
rect mcon 0.45 0.315 [expr {$width - 0.45}] 0.485
rect nwell 0 11.9 $width $row_height
rect nsubdiff 0.3 19.35 [expr {$width - 0.3}] 19.8
rect nsc 0.45 19.49 [expr {$width - 0.45}] 19.66
rect li 0.37 19.49 [expr {$width - 0.37}] 19.66
rect mcon 0.45 19.49 [expr {$width - 0.45}] 19.66
rect m3 0 $vcn_strap_bottom $width $vcn_strap_top
rect m3 0 $vfn_strap_bottom $width $vfn_strap_top
rect m3 0 $vbp_strap_bottom $width $vbp_strap_top
set vcn_y [expr {($vcn_strap_bottom + $vcn_strap_top) / 2}]
set vfn_y [expr {($vfn_strap_bottom + $vfn_strap_top) / 2}]
set vbp_y [expr {($vbp_strap_bottom + $vbp_strap_top) / 2}]

# lower level: tails, steering switches and the reference tail's pull-down
set low 1.75
band hold_n 1.0 $low 0.42 0.15 nfet {rt sel_b vss}
band fine 2.4 $low 2.1 0.3 nfet {vss vfn tl}
band fine_fb 3.55 $low 1.9 0.3 nfet {fbt vfn vss}
band steer_ref 6.1 $low 2.0 0.15 nfet {rt sel tl sel rt sel tl sel rt sel tl sel rt sel tl sel rt}
band coarse 10.9 $low 2.43 0.3 nfet {vss vcn tl vcn vss vcn tl vcn vss vcn tl vcn vss vcn tl}
band coarse_fb 15.59 $low 2.5 0.3 nfet {vss vcn fbt vcn vss vcn fbt vcn vss vcn fbt vcn vss}
band steer_fb 20.4 $low 2.0 0.15 nfet {fbt sel_b tl sel_b fbt sel_b tl sel_b fbt sel_b tl sel_b fbt sel_b tl sel_b fbt}

# upper level: reference and feedback pairs in common centroid with dummy poly, drain switches
set up 5.4
set pair_seq {t a dn a t b dp b t b dp b t a dn a t}
band ref_pair 1.3 $up 4.0 0.15 nfetlvt $pair_seq
band switch_ref_n 5.6 $up 4.0 0.15 nfetlvt {on sel dn sel on sel dn sel on}
band switch_ref_p 7.95 $up 4.0 0.15 nfetlvt {op sel dp sel op sel dp sel op}
band switch_fb_n 10.9 $up 4.0 0.15 nfetlvt {on vdd dn vdd on vdd dn vdd on}
band switch_fb_p 13.55 $up 4.0 0.15 nfetlvt {op vdd dp vdd op vdd dp vdd op}
band fb_pair 16.5 $up 4.0 0.15 nfetlvt $pair_seq
dummy_poly ref_pair
dummy_poly fb_pair

# pmos level: loads in common centroid, diode gates strapped to their drains, and the hold pull-ups
set top 13.0
band load 11.345 $top 2.5 0.15 pfet {vdd dp op dp vdd lp op lp vdd ln on ln vdd dn on dn vdd dn on dn vdd ln on ln vdd lp op lp vdd dp op dp vdd}
band hold_p 7.0 $top 0.42 1.0 pfet {dn sel vdd sel dp}

# gates
set y_sel_b [strap hold_n bottom [gs hold_n sel_b] 0.55]
strap steer_fb bottom [gs steer_fb sel_b] 24.7
strap fine bottom [concat [gs fine vfn] [gs fine_fb vfn]] 4.95
strap coarse bottom [concat [gs coarse vcn] [gs coarse_fb vcn]] 19.9
set y_sel_low [strap steer_ref bottom [gs steer_ref sel] 10.45]
set y_ref_p [strap ref_pair bottom [gs ref_pair a] 0.55]
set y_ref_n [strap ref_pair top [gs ref_pair b] 0.55]
set y_sel_up [strap switch_ref_n bottom [concat [gs switch_ref_n sel] [gs switch_ref_p sel]] 10.45]
set y_vdd_sw [strap switch_fb_n top [concat [gs switch_fb_n vdd] [gs switch_fb_p vdd]] 13.25]
set y_fb_p [strap fb_pair bottom [gs fb_pair a] 20.95]
set y_fb_n [strap fb_pair top [gs fb_pair b] 21.75]
set load_gates [gs load dp]
set y_diode [strap load bottom [lrange $load_gates 0 1] {}]
strap load bottom [lrange $load_gates 2 3] {}
strap load bottom [concat [gs load dn]] {}
set y_vbp [strap load top [concat [gs load lp] [gs load ln]] 18.98]
set y_sel_hold [strap hold_p bottom [gs hold_p sel] 10.45]

# lower level wiring
foreach b {hold_n fine fine_fb coarse coarse_fb} { reach $b [xs $b vss] 0.7 }
bus $y_sel_b {0.55 24.7} 0.385 24.86
set tail_x [concat [xs fine tl] [xs steer_ref tl] [xs coarse tl] [xs steer_fb tl]]
bus 2.9 $tail_x
set rt_x [concat [xs hold_n rt] [xs steer_ref rt]]
reach hold_n [xs hold_n rt] 4.3
reach steer_ref [xs steer_ref rt] 4.3
bus 4.3 $rt_x
set fbt_x [concat [xs coarse_fb fbt] [xs steer_fb fbt]]
reach coarse_fb [xs coarse_fb fbt] 4.3
reach steer_fb [xs steer_fb fbt] 4.3
bus 4.3 $fbt_x
set link_fb [lindex [xs coarse_fb fbt] 0]
reach fine_fb [xs fine_fb fbt] 1.7
reach coarse_fb $link_fb 1.7
bus 1.7 [concat [xs fine_fb fbt] $link_fb]

# gate taps to the bias straps and the select column
metal1 4.95 $y_sel_b $vfn_y
stack12 4.95 $vfn_y
metal1 19.9 $y_sel_b $vcn_y
stack12 19.9 $vcn_y
metal1 10.45 $y_sel_low $y_sel_hold

# upper level wiring
bus 5.8 [xs ref_pair t]
bus 6.6 [concat [xs ref_pair dn] [xs switch_ref_n dn]] {} 7.31
bus 7.4 [concat [xs ref_pair dp] [xs switch_ref_p dp]] {} 9.9
bus 5.8 [xs fb_pair t]
bus 6.6 [concat [xs fb_pair dn] [xs switch_fb_n dn]]
bus 7.4 [concat [xs fb_pair dp] [xs switch_fb_p dp]]
via2 3.0 4.3
metal3 3.0 4.3 5.8
via2 3.0 5.8
via2 18.0 4.3
metal3 18.0 4.3 5.8
via2 18.0 5.8

# outputs: switch drains up to the tracks, load drains down
set on_x [concat [xs switch_ref_n on] [xs switch_fb_n on]]
set op_x [concat [xs switch_ref_p op] [xs switch_fb_p op]]
reach switch_ref_n [xs switch_ref_n on] $n_track_y
reach switch_fb_n [xs switch_fb_n on] $n_track_y
reach switch_ref_p [xs switch_ref_p op] $p_track_y
reach switch_fb_p [xs switch_fb_p op] $p_track_y
set load_on [xs load on]
reach load $load_on $n_track_y
bus $n_track_y [concat $on_x $load_on] 5.585 $width
bus $p_track_y $op_x 5.585 $width

# the load drains of out_p cross the out_n track, so they meet on a bus above it and drop in met3
set load_op [xs load op]
reach load $load_op 12.1
bus 12.1 $load_op
stack12 17.65 12.1
metal3 17.65 12.1 $p_track_y
stack12 17.65 $p_track_y
foreach x [list [lindex $load_op 0] [lindex $load_op end]] {
    rect mcon [expr {$x - 0.085}] [expr {$y_diode - 0.085}] [expr {$x + 0.085}] [expr {$y_diode + 0.085}]
}
foreach x [lrange [xs load on] 1 2] {
    rect mcon [expr {$x - 0.085}] [expr {$y_diode - 0.085}] [expr {$x + 0.085}] [expr {$y_diode + 0.085}]
    metal1 $x [expr {$y_diode - 0.2}] [expr {$y_diode + 0.2}]
}

# supplies: pmos sources up to the rail, the held-on switch gates from a load source stripe
reach load [xs load vdd] 19.5
reach hold_p [xs hold_p vdd] 19.5
metal1 13.25 $y_vdd_sw 13.1

# vbp
metal1 18.98 $y_vbp $vbp_y
stack12 18.98 $vbp_y

# hold pull-ups onto the reference drains
foreach {net y} {dn 6.6 dp 7.4} {
    set x [xs hold_p $net]
    stack12 $x 13.21
    metal3 $x 13.21 $y
    via2 $x $y
}

# pins: reference inputs at the left edge, feedback inputs up in met3 for the return route
via1 0.55 $y_ref_p
rect m2 0 [expr {$y_ref_p - 0.15}] 0.71 [expr {$y_ref_p + 0.15}]
via1 0.55 $y_ref_n
rect m2 0 [expr {$y_ref_n - 0.15}] 0.71 [expr {$y_ref_n + 0.15}]
metal1 20.95 $y_fb_p 5.6
stack12 20.95 5.6
metal3 20.95 5.6 13.6
rect m3 20.7 13.35 21.2 13.85
metal1 21.75 $y_fb_n 11.8
stack12 21.75 11.8
metal3 21.75 11.8 12.6
rect m3 21.5 12.35 22.0 12.85

# labels and ports in the schematic's order
proc pin {name layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make
}
pin ref_p m2 0.2 $y_ref_p
pin ref_n m2 0.2 $y_ref_n
pin fb_p m3 20.95 13.6
pin fb_n m3 21.75 12.6
pin sel m1 10.45 8.0
pin sel_b m2 0.5 $y_sel_b
pin vcn m3 0.5 $vcn_y
pin vfn m3 0.5 $vfn_y
pin vbp m3 0.5 $vbp_y
pin out_p m2 [expr {$width - 0.2}] $p_track_y
pin out_n m2 [expr {$width - 0.2}] $n_track_y
pin vdd m1 0.2 19.6
pin vss m1 0.2 0.4

box values 0 0 [format %.3fum $width] [format %.3fum $row_height]
property FIXED_BBOX "0 0 [expr {int(round($width * 200))}] [expr {int(round($row_height * 200))}]"

drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
puts "hs_mux drc errors: $errors"
cd build/layout
save $cell
gds write $cell
cd ../..
quit -noprompt
