.subckt hs_shaper in slew out vdd vss

* input buffer
* timing path, wide to keep mismatch delay small
xbuf1n in_b in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf1p in_b in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives the switch and the reset pfet
xbuf2n go in_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbuf2p go in_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* local slew bias
* the filter resistor is small against the impedance of vnb, so vnb still carries most of each
* ramp kick and recovers over several reference cycles.
xfilter slew bias vss sky130_fd_pr__res_high_po_0p35 l=1
* mim, about 1.3 pF. a mos cap at vnb sits near threshold, so its value and its mismatch let the ramp
* kick bias by 130 mV and the two ramps then slowed by different amounts.
xdecouple bias vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* ramp
* returns the ramp to vdd within the reset pulse
xreset out go vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* l of the 2/1 vnb diode, 45x its 10 uA, area for 0.4% current sigma
xsource out bias tail vss sky130_fd_pr__nfet_01v8 w=90 l=1 ad=26.1 as=26.1 pd=180.58 ps=180.58
* the switch sits below the source because the drain capacitance of the large source device would
* otherwise take most of the ramp in one charge-sharing step.
* small drop at 450 uA
xswitch tail go vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* est wire
cout out vss 15f
.ends hs_shaper
