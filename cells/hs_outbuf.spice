.subckt hs_outbuf in out vdd vss

* taper into 250 fF
* about 3x a stage, pfets 2x, input small for the converter
xstage1n x1 in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstage1p x1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xstage2n x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xstage2p x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstage3n x3 x2 vss vss sky130_fd_pr__nfet_01v8 w=7.0 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xstage3p x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=14.0 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xstage4n out x3 vss vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xstage4p out x3 vdd vdd sky130_fd_pr__pfet_01v8 w=40.0 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* est wire
cwire_x3 x3 vss 5f
.ends
