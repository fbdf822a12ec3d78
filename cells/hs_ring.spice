.subckt hs_ring ref_p ref_n sel sel_b vcn vfn vbp fb_p fb_n vdd vss

* ring, closed through the mux feedback pair
xmux ref_p ref_n fb_p fb_n sel sel_b vcn vfn vbp line0_p line0_n vdd vss hs_mux
xcell1 line0_p line0_n vcn vfn vbp line1_p line1_n vdd vss hs_delay_cell
xcell2 line1_p line1_n vcn vfn vbp line2_p line2_n vdd vss hs_delay_cell
xcell3 line2_p line2_n vcn vfn vbp line3_p line3_n vdd vss hs_delay_cell

* crossed back to the mux for the odd inversion
xcell4 line3_p line3_n vcn vfn vbp fb_n fb_p vdd vss hs_delay_cell

.ends hs_ring
