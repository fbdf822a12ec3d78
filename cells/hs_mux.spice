.subckt hs_mux ref_p ref_n fb_p fb_n sel sel_b vcn vfn vbp out_p out_n vdd vss

* reference pair
* low vt as in the delay cell
xref_p ref_dn ref_p ref_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref_n ref_dp ref_n ref_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* feedback pair
xfb_p fb_dn fb_p fb_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfb_n fb_dp fb_n fb_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* drain switches
* they take the reference pair off the outputs outside the window. its high input hung its unsteered tail
* on one output, so each reference edge outside the window moved that load to the other output
* low vt and wide for a small drop at full tail current. each switch shares one diffusion with its pair
* device, so that junction is counted on the pair. the feedback pair never leaves the outputs, and its
* switches are held on so that both edges pass the same devices
xswitch_ref_n out_n sel ref_dn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=0 pd=32.58 ps=0
xswitch_ref_p out_p sel ref_dp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=0 pd=32.58 ps=0
xswitch_fb_n out_n vdd fb_dn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=0 pd=32.58 ps=0
xswitch_fb_p out_p vdd fb_dp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=0 pd=32.58 ps=0

* tail steering
* wide switches for a small drop at full tail current
xsteer_ref ref_tail sel tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsteer_fb fb_tail sel_b tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* symmetric load
xdiode_p out_p out_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_p out_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode_n out_n out_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_n out_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* steered tail, 53% of the cell's tail
xcoarse tail vcn vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.3 ad=4.93 as=4.93 pd=34.58 ps=34.58
xfine tail vfn vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.3 ad=0.609 as=0.609 pd=4.78 ps=4.78

* feedback tail, 47% of the cell's tail and never steered
* a ring stage whose edge starts before its node has settled from the last one is faster, and at slow
* edges each stage keeps about a tenth of an edge's displacement (the multiplexer a sixth). a full
* replacement came out of the line with up to twice its skew, so the ring's own edge keeps this share of
* the multiplexer's current in the window, and the injected edge lands between the two edges
xcoarse_fb fb_tail vcn vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58
xfine_fb fb_tail vfn vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.3 ad=0.551 as=0.551 pd=4.38 ps=4.38

* reference island outside the window
* pull-ups on the drains and a pull-down on the tail give it a dc path, and they set it as its input
* sets it (the on side low, the off side high), so that the switch-over finds it in a known state
* the pull-ups are long and narrow, because the on side draws their current through the pair
xhold_ref_dn ref_dn sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_ref_dp ref_dp sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_ref_tail ref_tail sel_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends hs_mux
