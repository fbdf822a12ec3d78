.subckt hs_sign_arbiter a b q q_b vdd vss

* cross-coupled nor pair, inputs fall
* large area for a small offset
xpa pa_mid a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpxa win_a win_b pa_mid vdd sky130_fd_pr__pfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
* nfets at half the pfet width
xna win_a a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnxa win_a win_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb pb_mid b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpxb win_b win_a pb_mid vdd sky130_fd_pr__pfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnb win_b b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnxb win_b win_a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58

* outputs, q high once a has won
* minimum, drives one retime flop
xoutan q win_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutap q win_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoutbn q_b win_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutbp q_b win_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* est wire
cwina win_a vss 1f
* est wire
cwinb win_b vss 1f
.ends hs_sign_arbiter
