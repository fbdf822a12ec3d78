.subckt hs_bias vcn vfn vbp vnb ibias_coarse ibias_fine vdd vss wire=1

* constant-gm core
* about 10 uA a branch on a resistor drop of 0.1 V, so offsets count here more than anywhere
* in the bias. The nmos pair is four series segments of four l=2 devices, so that it keeps nearly
* the corner behaviour of the l=1 core while its area grows 64 times. A single long device moves
* the current the other way at ff and ss and costs the line its range.
* pmos pair at four times the area of w=32 l=8 and the same W/L, which halves its offset
xcore_p1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=16 ad=18.56 as=18.56 pd=129.16 ps=129.16
xcore_p2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=16 ad=18.56 as=18.56 pd=129.16 ps=129.16
xcore_n1a vn vn n1_1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
xcore_n1b n1_1 vn n1_2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
xcore_n1c n1_2 vn n1_3 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
xcore_n1d n1_3 vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
xcore_n2a vp vn n2_1 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4 m=4
xcore_n2b n2_1 vn n2_2 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4 m=4
xcore_n2c n2_2 vn n2_3 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4 m=4
xcore_n2d n2_3 vn core_r vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4 m=4
* wide for matching, length trimmed for 10 uA at tt
xcore_r core_r vss vss sky130_fd_pr__res_high_po w=1.41 l=35

* start-up
* weak pull-up, released once vn rises
xstart_pull start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_sense start vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_kick vp start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* shaper slew bias
* w=2 l=1 diode at 10 uA, source as the core pmos
xslew_src vnb vp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=16 ad=18.56 as=18.56 pd=129.16 ps=129.16
xslew_diode vnb vnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* coarse dac reference
* the dac unit is 1/8 of this current. Segments as the first core nmos, 31 columns, 6/5 of the 26
* that met the range budget, because the coarse tail diode has 6 units instead of 5.
xcoarse_ref_a ibias_coarse vn cref_1 vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 ad=0.3074 as=0.3074 pd=2.70 ps=2.70 mult=31 m=31
xcoarse_ref_b cref_1 vn cref_2 vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 ad=0.3074 as=0.3074 pd=2.70 ps=2.70 mult=31 m=31
xcoarse_ref_c cref_2 vn cref_3 vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 ad=0.3074 as=0.3074 pd=2.70 ps=2.70 mult=31 m=31
xcoarse_ref_d cref_3 vn vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 ad=0.3074 as=0.3074 pd=2.70 ps=2.70 mult=31 m=31

* fine dac floor
* two columns of the coarse reference added to the fine reference, so that the fine share rises
* at the low bands, where the band overlap is least, and falls at the high bands, where the skew
* per fine code is largest.
xfine_floor_a ibias_fine vn ffl_1 vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 ad=0.3074 as=0.3074 pd=2.70 ps=2.70 mult=2 m=2
xfine_floor_b ffl_1 vn ffl_2 vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 ad=0.3074 as=0.3074 pd=2.70 ps=2.70 mult=2 m=2
xfine_floor_c ffl_2 vn ffl_3 vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 ad=0.3074 as=0.3074 pd=2.70 ps=2.70 mult=2 m=2
xfine_floor_d ffl_3 vn vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 ad=0.3074 as=0.3074 pd=2.70 ps=2.70 mult=2 m=2

* tail diodes
* single l=0.3 devices of the first cut's width, because only they keep the mirror ratio to the cell
* tails over the corners (a stack of l=0.3 segments lost it by 10%). Their offset is the largest term
* of the tail spread, so the coarse diode carries 6/10 of a cell tail and the fine diode 6 times a
* cell's fine tail.
xcoarse_diode vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98 mult=6 m=6
xfine_diode vfn vfn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=12 m=12

* fine dac reference
* follows the coarse current, so the fine range is a fixed share of it. Three times the first
* cut's length for matching, width trimmed for a fine share of 7.8% at the lowest band at tt.
xfine_ref ibias_fine vcn vss vss sky130_fd_pr__nfet_01v8 w=4.45 l=1.59 ad=1.29 as=1.29 pd=9.48 ps=9.48

* replica half cell
* 1/4 of the delay cell
xrep_pair rep_out vdd rep_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep_diode rep_out rep_out vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrep_load rep_out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrep_coarse rep_tail vcn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep_fine rep_tail vfn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica amplifier
* low vt pair, its inputs sit near 0.75 v at the top of the range
xamp_in_p amp_mirror rep_out amp_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp_in_n vbp vbp amp_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp_mirror amp_mirror amp_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamp_load vbp amp_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about twice the core branch
xamp_tail amp_tail vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica loop compensation
xdecap_vbp vbp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* bias decoupling
* the multiplexer's tails and the replica kick vcn and vfn at each reference edge through their gate-drain
* capacitance; about 0.4 pF on each, as on vbp. With the fine diode's gm at ss (0.21 mS at band 36 and fine
* code 32, 0.11 mS at band 0) vfn settles a code step with a time constant of about 2.6 to 5.2 ns there.
xdecap_vcn vcn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xdecap_vfn vfn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* est wire
cwire_vcn vcn vss {wire*25f}
cwire_vfn vfn vss {wire*25f}
cwire_vbp vbp vss {wire*25f}
cwire_vnb vnb vss {wire*40f}
cwire_rep rep_out vss {wire*2f}

.ends hs_bias
