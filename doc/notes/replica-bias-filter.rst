Replica bias filter on vfn
==========================

The replica cell in hs_core takes vcn and vbp through a filter of 20 kohm (``res_high_po_0p35``, l = 18) and
a 20 x 20 um MIM capacitor, so that its kicks at the reference edges reach the ring's bias only after
filtering. The first version filtered vfn as well.

Cause
-----

vfn is held by a weak diode (w = 2, l = 0.3) at the fine DAC's small current. The filter's 0.8 pF hung on
it through 20 kohm made vfn settle with a time constant of about 35 ns. In the loop bench's transistor run
at tt sample 1, vfn rose from 0.53 V at 20 ns to 0.66 V at 60 ns and 0.70 V at 140 ns after the fine code
was preset. The pre-run reads the core's frequency between 20 and 46 ns, so it read the line about 15 MHz
slow and predicted a lock code about 110 codes too high. Both samples then ran the ten cycles far from lock,
with the replaced cycle 330 to 360 ps long, and a fine code step would have taken about two reference cycles
to act.

Fix
---

vfn goes to the replica directly. Over the same run vcn, which the coarse diode holds at the whole coarse
current, stayed within 0.5 mV from 20 ns on, so its filter was kept. vbp fell by 2.4 mV between 20 and
140 ns. The replica amplifier follows the tail current, so that may follow vfn, and the vbp filter was kept.
In the rerun without the vfn filter (tt sample 1, band 58) vcn and vbp stayed within 1 mV from 40 ns on, and
vfn settled to within 1 mV of its final value by 40 ns.

Run
---

``HIPSPAN_LOOP_STAGE=transistor signoff sim signoff/hipspan.toml loop --corner tt`` (schematic, both
samples, transistor run 1,250 and 1,305 s of CPU with the vfn filter, 1,146 s for sample 1 of the rerun).
