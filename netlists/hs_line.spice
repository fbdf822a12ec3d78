.subckt hs_line ref_p ref_n sel sel_b c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 fb_p fb_n vcn vfn vbp vnb vdd vss wire=1

* bias and dacs
xbias vcn vfn vbp vnb ibias_coarse ibias_fine vdd vss hs_bias wire={wire}
xdac_coarse c0 c1 c2 c3 c4 c5 vcn ibias_coarse vdd vss hs_dac_coarse wire={wire}
xdac_fine f0 f1 f2 f3 f4 f5 f6 f7 vfn ibias_fine vdd vss hs_dac_fine wire={wire}

* ring, drawn as one cell
xring ref_p ref_n sel sel_b vcn vfn vbp fb_p fb_n vdd vss hs_ring

.ends hs_line
