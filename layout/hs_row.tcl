# row frame shared by hs_delay_cell and hs_mux, um from the lower-left corner of the abutment box

set row_height 20.0

# rails, met1, full width
set vss_rail_bottom 0.0
set vss_rail_top 0.8
set vdd_rail_bottom 19.2
set vdd_rail_top 20.0

# bias straps, met3, full width
set vcn_strap_bottom 2.0
set vcn_strap_top 2.6
set vfn_strap_bottom 3.2
set vfn_strap_top 3.8
set vbp_strap_bottom 16.4
set vbp_strap_top 17.0

# signal tracks, met2, in at the left edge and out at the right edge
set track_width 0.3
set p_track_y 10.0
set n_track_y 11.0
