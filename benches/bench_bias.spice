* devices of hs_bias and both dacs that set vcn, vfn and vbp, named as in the schematics with a prefix
* (bias_, cdac_, fdac_) so that tests/test_netlists.py can hold their sizes to them. dac_on low and dac_off
* high put every coded unit on the diodes (the highest code)

* constant-gm core
xbias_core_p1 bias_vn bias_vp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=16 ad=18.56 as=18.56 pd=129.16 ps=129.16
xbias_core_p2 bias_vp bias_vp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=16 ad=18.56 as=18.56 pd=129.16 ps=129.16
xbias_core_n1a bias_vn bias_vn bias_n1_1 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
xbias_core_n1b bias_n1_1 bias_vn bias_n1_2 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
xbias_core_n1c bias_n1_2 bias_vn bias_n1_3 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
xbias_core_n1d bias_n1_3 bias_vn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
xbias_core_n2a bias_vp bias_vn bias_n2_1 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4 m=4
xbias_core_n2b bias_n2_1 bias_vn bias_n2_2 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4 m=4
xbias_core_n2c bias_n2_2 bias_vn bias_n2_3 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4 m=4
xbias_core_n2d bias_n2_3 bias_vn bias_core_r 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4 m=4
xbias_core_r bias_core_r 0 0 sky130_fd_pr__res_high_po w=1.41 l=35

* start-up
xbias_start_pull bias_start 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_start_sense bias_start bias_vn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_start_kick bias_vp bias_start 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* coarse dac reference
xbias_coarse_ref_a cdac_ibias bias_vn bias_cref_1 0 sky130_fd_pr__nfet_01v8 w=1.06 l=1 ad=0.3074 as=0.3074 pd=2.70 ps=2.70 mult=31 m=31
xbias_coarse_ref_b bias_cref_1 bias_vn bias_cref_2 0 sky130_fd_pr__nfet_01v8 w=1.06 l=1 ad=0.3074 as=0.3074 pd=2.70 ps=2.70 mult=31 m=31
xbias_coarse_ref_c bias_cref_2 bias_vn bias_cref_3 0 sky130_fd_pr__nfet_01v8 w=1.06 l=1 ad=0.3074 as=0.3074 pd=2.70 ps=2.70 mult=31 m=31
xbias_coarse_ref_d bias_cref_3 bias_vn 0 0 sky130_fd_pr__nfet_01v8 w=1.06 l=1 ad=0.3074 as=0.3074 pd=2.70 ps=2.70 mult=31 m=31

* fine dac reference: its floor and the share that follows the coarse current
xbias_fine_floor_a fdac_ibias bias_vn bias_ffl_1 0 sky130_fd_pr__nfet_01v8 w=1.06 l=1 ad=0.3074 as=0.3074 pd=2.70 ps=2.70 mult=2 m=2
xbias_fine_floor_b bias_ffl_1 bias_vn bias_ffl_2 0 sky130_fd_pr__nfet_01v8 w=1.06 l=1 ad=0.3074 as=0.3074 pd=2.70 ps=2.70 mult=2 m=2
xbias_fine_floor_c bias_ffl_2 bias_vn bias_ffl_3 0 sky130_fd_pr__nfet_01v8 w=1.06 l=1 ad=0.3074 as=0.3074 pd=2.70 ps=2.70 mult=2 m=2
xbias_fine_floor_d bias_ffl_3 bias_vn 0 0 sky130_fd_pr__nfet_01v8 w=1.06 l=1 ad=0.3074 as=0.3074 pd=2.70 ps=2.70 mult=2 m=2
xbias_fine_ref fdac_ibias vcn 0 0 sky130_fd_pr__nfet_01v8 w=4.45 l=1.59 ad=1.29 as=1.29 pd=9.48 ps=9.48

* tail diodes
xbias_coarse_diode vcn vcn 0 0 sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98 mult=6 m=6
xbias_fine_diode vfn vfn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=12 m=12

* coarse dac: reference, base and the 63 coded units as one group
xcdac_ref_src cdac_ref_mid cdac_gate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=11 m=11
xcdac_ref_cas cdac_gate cdac_ibias cdac_ref_mid vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=11 m=11
xcdac_ref_drop cdac_gate vdd cdac_ibias 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcdac_base_src cdac_base_mid cdac_gate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=14 m=14
xcdac_base_cas vcn cdac_ibias cdac_base_mid vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=14 m=14
xcdac_src cdac_mid cdac_gate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=63 m=63
xcdac_cas cdac_drain cdac_ibias cdac_mid vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=63 m=63
xcdac_sw_out vcn dac_on cdac_drain vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=63 m=63
xcdac_sw_dump 0 dac_off cdac_drain vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=63 m=63

* fine dac: reference and the 255 coded units as one group
xfdac_ref_src fdac_ref_mid fdac_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=50 m=50
xfdac_ref_cas fdac_gate fdac_ibias fdac_ref_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=50 m=50
xfdac_ref_drop fdac_gate vdd fdac_ibias 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfdac_src fdac_mid fdac_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=255 m=255
xfdac_cas fdac_drain fdac_ibias fdac_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=255 m=255
xfdac_sw_out vfn dac_on fdac_drain vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=255 m=255
xfdac_sw_dump 0 dac_off fdac_drain vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=255 m=255

* replica half cell and amplifier for vbp
xbias_rep_pair bias_rep_out vdd bias_rep_tail 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_rep_diode bias_rep_out bias_rep_out vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xbias_rep_load bias_rep_out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xbias_rep_coarse bias_rep_tail vcn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias_rep_fine bias_rep_tail vfn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_amp_in_p bias_amp_mirror bias_rep_out bias_amp_tail 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_amp_in_n vbp vbp bias_amp_tail 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_amp_mirror bias_amp_mirror bias_amp_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_amp_load vbp bias_amp_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_amp_tail bias_amp_tail bias_vn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_decap_vbp vbp 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* bias decoupling
xbias_decap_vcn vcn 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xbias_decap_vfn vfn 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* est routes from the bias and dacs, as hs_bias and the dacs carry them
croute_vcn vcn 0 35f
croute_vfn vfn 0 35f
croute_vbp vbp 0 25f
croute_rep bias_rep_out 0 2f
