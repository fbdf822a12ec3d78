.subckt hs_stdc ref_p ref_n line_p line_n refclk sel vnb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss

* taps
xtap_ref ref_p ref_n tap_ref vdd vss hs_d2s
xtap_line line_p line_n tap_line vdd vss hs_d2s

* edge gates
xgate_ref tap_ref vdd refclk edge_ref vdd vss hs_edge_gate
xgate_line tap_line sel refclk edge_line vdd vss hs_edge_gate

* ramps
xshaper_ref edge_ref vnb ramp_ref vdd vss hs_shaper
xshaper_line edge_line vnb ramp_line vdd vss hs_shaper

* arbiters
xarb0 ramp_ref ramp_line win0 lose0 vdd vss hs_arbiter
xarb1 ramp_ref ramp_line win1 lose1 vdd vss hs_arbiter
xarb2 ramp_ref ramp_line win2 lose2 vdd vss hs_arbiter
xarb3 ramp_ref ramp_line win3 lose3 vdd vss hs_arbiter
xarb4 ramp_ref ramp_line win4 lose4 vdd vss hs_arbiter
xarb5 ramp_ref ramp_line win5 lose5 vdd vss hs_arbiter
xarb6 ramp_ref ramp_line win6 lose6 vdd vss hs_arbiter
xarb7 ramp_ref ramp_line win7 lose7 vdd vss hs_arbiter
xarb8 ramp_ref ramp_line win8 lose8 vdd vss hs_arbiter
xarb9 ramp_ref ramp_line win9 lose9 vdd vss hs_arbiter
xarb10 ramp_ref ramp_line win10 lose10 vdd vss hs_arbiter
xarb11 ramp_ref ramp_line win11 lose11 vdd vss hs_arbiter
xarb12 ramp_ref ramp_line win12 lose12 vdd vss hs_arbiter
xarb13 ramp_ref ramp_line win13 lose13 vdd vss hs_arbiter
xarb14 ramp_ref ramp_line win14 lose14 vdd vss hs_arbiter
xarb15 ramp_ref ramp_line win15 lose15 vdd vss hs_arbiter
xarb16 ramp_ref ramp_line win16 lose16 vdd vss hs_arbiter
xarb17 ramp_ref ramp_line win17 lose17 vdd vss hs_arbiter
xarb18 ramp_ref ramp_line win18 lose18 vdd vss hs_arbiter
xarb19 ramp_ref ramp_line win19 lose19 vdd vss hs_arbiter
xarb20 ramp_ref ramp_line win20 lose20 vdd vss hs_arbiter
xarb21 ramp_ref ramp_line win21 lose21 vdd vss hs_arbiter
xarb22 ramp_ref ramp_line win22 lose22 vdd vss hs_arbiter
xarb23 ramp_ref ramp_line win23 lose23 vdd vss hs_arbiter
xarb24 ramp_ref ramp_line win24 lose24 vdd vss hs_arbiter
xarb25 ramp_ref ramp_line win25 lose25 vdd vss hs_arbiter
xarb26 ramp_ref ramp_line win26 lose26 vdd vss hs_arbiter
xarb27 ramp_ref ramp_line win27 lose27 vdd vss hs_arbiter
xarb28 ramp_ref ramp_line win28 lose28 vdd vss hs_arbiter
xarb29 ramp_ref ramp_line win29 lose29 vdd vss hs_arbiter
xarb30 ramp_ref ramp_line win30 lose30 vdd vss hs_arbiter
xsign ramp_ref ramp_line win31 lose31 vdd vss hs_sign_arbiter

* retime
xretime win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15 win16 win17 win18 win19 win20 win21 win22 win23 win24 win25 win26 win27 win28 win29 win30 win31 refclk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss hs_retime
.ends hs_stdc
