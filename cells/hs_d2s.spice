.subckt hs_d2s in_p in_n out vdd vss

* input pair
* wide short pair for gain at 800 MHz
xpair_p left in_p tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpair_n right in_n tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate at vdd, about 90 uA with the pair common mode near 1.35 V
xtail tail vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* mirror load
* mirror sized to hold the pair out of triode at the top of the swing
xload_l left left vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xload_r right left vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* restore to cmos
* balanced, right swings rail to rail. a ratioed trip point sits on the slow top of the swing and
* turned the threshold mismatch into 10 ps of delay mismatch.
xbuf1n mid right vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf1p mid right vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives the edge gate clock buffer
xbuf2n out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf2p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* est wire
cright right vss 1f
* est wire
cout out vss 2f
.ends hs_d2s
