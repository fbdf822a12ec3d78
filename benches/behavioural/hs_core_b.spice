.subckt hs_core_b ref_in refclk sel fb_drive_p fb_drive_n c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28
+ q29 q30 q31 vdd vss

* reference path on transistors
xrefbuf ref_in refclk ref_cp ref_cn vdd vss hs_refbuf
xreplica ref_cp ref_cn vcn vfn vbp ref_p ref_n vdd vss hs_delay_cell

* bias and dacs on transistors, wired as in hs_line, for the replica cell
xbias vcn vfn vbp vnb ibias_coarse ibias_fine vdd vss hs_bias
xdac_coarse c0 c1 c2 c3 c4 c5 vcn ibias_coarse vdd vss hs_dac_coarse
xdac_fine f0 f1 f2 f3 f4 f5 f6 f7 vfn ibias_fine vdd vss hs_dac_fine

* line from the behavioural oscillator, through the source resistance of a cell output
rfb_p fb_drive_p fb_p 500
rfb_n fb_drive_n fb_n 500

* loads of the transistor core: mux inputs (est, w=16 pairs) and the taps on both sides
cmux_ref_p ref_p vss 25f
cmux_ref_n ref_n vss 25f
cmux_fb_p fb_p vss 25f
cmux_fb_n fb_n vss 25f
xd2s_out fb_p fb_n tap_out vdd vss hs_d2s
xd2s_div fb_p fb_n tap_div vdd vss hs_d2s
xd2s_dummy1 ref_p ref_n dummy1 vdd vss hs_d2s
xd2s_dummy2 ref_p ref_n dummy2 vdd vss hs_d2s

* converter on transistors
xstdc ref_p ref_n fb_p fb_n refclk sel vnb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19
+ q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss hs_stdc
.ends hs_core_b
