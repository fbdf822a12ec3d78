.subckt hs_mux ref_p ref_n fb_p fb_n sel sel_b vcn vfn vbp out_p out_n vdd vss wire=1

* reference pair
* low vt as in the delay cell
xref_p out_n ref_p ref_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref_n out_p ref_n ref_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* feedback pair
xfb_p out_n fb_p fb_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfb_n out_p fb_n fb_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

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

.ends hs_mux
