.subckt hs_mux ref_p ref_n fb_p fb_n sel sel_b vcn vfn vbp out_p out_n vdd vss wire=1

* reference pair
* low vt as in the delay cell
xref_p ref_dn ref_p ref_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref_n ref_dp ref_n ref_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* feedback pair
xfb_p fb_dn fb_p fb_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfb_n fb_dp fb_n fb_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* drain switches
* they take the unselected pair off the outputs. its tail floats, and its high input hung that tail on
* one output, so each reference edge outside the window moved the load to the other output
* low vt and wide for a small drop at full tail current. each switch shares one diffusion with its pair
* device, so that junction is counted on the pair
xswitch_ref_n out_n sel ref_dn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=0 pd=32.58 ps=0
xswitch_ref_p out_p sel ref_dp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=0 pd=32.58 ps=0
xswitch_fb_n out_n sel_b fb_dn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=0 pd=32.58 ps=0
xswitch_fb_p out_p sel_b fb_dp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=0 pd=32.58 ps=0

* tail steering
* wide switches for a small drop at full tail current
xsteer_ref ref_tail sel tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsteer_fb fb_tail sel_b tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* symmetric load
xdiode_p out_p out_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_p out_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode_n out_n out_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_n out_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail as in the delay cell
xcoarse tail vcn vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfine tail vfn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* est wire
cwire_p out_p vss {wire*32f}
cwire_n out_n vss {wire*32f}
cwire_ref ref_tail vss {wire*3f}
cwire_fb fb_tail vss {wire*3f}
cwire_tail tail vss {wire*12f}
cwire_ref_dn ref_dn vss {wire*2f}
cwire_ref_dp ref_dp vss {wire*2f}
cwire_fb_dn fb_dn vss {wire*2f}
cwire_fb_dp fb_dp vss {wire*2f}

.ends hs_mux
