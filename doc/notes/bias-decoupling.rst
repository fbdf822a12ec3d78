Bias disturbance on the drawn ring
==================================

Failure: the row bias_disturbance (the largest change of the one-period mean of vcn, vfn or vbp in the 3 ns
after a reference edge, transistor run cycles 4 to 10, at most 0.5 mV) was met in every sample in the CI
runs of e6ecabe, 795c85f and 16416b1 on the schematic ring, and missed on the drawn ring: 0.508 mV at ff
sample 1 (``signoff sim`` on f23d3be), and in the CI run of 2331115 0.792 mV at ss sample 2 (on vfn, band 36,
lock code 57) and 0.512 mV at ff sample 1 (on vcn). From 9666f5e on the row stood on the pending list, which
the rule on met rows does not allow.

Cause
-----

vcn and vfn carry only their diodes, the gates on them and their wire. The multiplexer's tails (w = 17 and
15 on vcn) and the replica's fine tail, which takes vfn directly (design note "Replica bias filter on vfn"),
switch at each reference edge and kick both nets through their gate-drain capacitance. vfn is the weaker
net: the fine diode's gm at ss is 0.21 mS at band 36 and fine code 32 and 0.37 mS at code 57 (operating
points of the core's netlist at ss sample 2), so the kick grows at low fine codes. ss sample 2 locked at
code 57 with 0.792 mV on vfn, where the CI run of ec1ce1e locked it in band 35 at code 153 with 0.356 mV.

Fix
---

A 14 x 14 um MIM capacitor (about 0.4 pF, as on vbp) from each of vcn and vfn to ground in hs_bias, and the
same two in the drawn blocks' bench bias (benches/bench_bias.spice). A fine code step then settles on vfn
with a time constant of about 2.6 ns at band 36 and fine code 32 at ss and 5.2 ns at band 0 (0.55 pF, the
capacitor and an estimate of the net's own from its gate areas, over the diode's gm), within the 20 ns
reference cycle; the first vfn filter, whose 35 ns constant made the pre-run read the line slow, had 20
kohm in series.

Run
---
