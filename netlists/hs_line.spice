.subckt hs_line ref_p ref_n sel sel_b c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 fb_p fb_n vcn vfn vbp vnb vdd vss wire=1

* bias and dacs
xbias vcn vfn vbp vnb ibias_coarse ibias_fine vdd vss hs_bias wire={wire}
xdac_coarse c0 c1 c2 c3 c4 c5 vcn ibias_coarse vdd vss hs_dac_coarse wire={wire}
xdac_fine f0 f1 f2 f3 f4 f5 f6 f7 vfn ibias_fine vdd vss hs_dac_fine wire={wire}

* ring, closed through the mux feedback pair
xmux ref_p ref_n fb_p fb_n sel sel_b vcn vfn vbp line0_p line0_n vdd vss hs_mux wire={wire}
xcell1 line0_p line0_n vcn vfn vbp line1_p line1_n vdd vss hs_delay_cell wire={wire}
xcell2 line1_p line1_n vcn vfn vbp line2_p line2_n vdd vss hs_delay_cell wire={wire}
xcell3 line2_p line2_n vcn vfn vbp line3_p line3_n vdd vss hs_delay_cell wire={wire}

* crossed back to the mux for the odd inversion
xcell4 line3_p line3_n vcn vfn vbp fb_n fb_p vdd vss hs_delay_cell wire={wire}

.ends hs_line
