Bias in the drawn blocks' benches
=================================

The ring bench (benches/ring_frequency.sp) and the cell delay bench (benches/cell_delay.sp) of the drawn
configuration hold only drawn cells: hs_ring with a replica hs_delay_cell, and three hs_delay_cell. Their
bias is made in the bench from kit devices by benches/bench_bias.spice, which both decks include. While the
benches held hs_bias, both DACs and hs_d2s, none of which is drawn, signoff held every row of the
configuration open and judged the schematic in its place (design review, M27).

Bench bias
----------

benches/bench_bias.spice contains the devices of hs_bias and both DACs that set vcn, vfn and vbp, at the
schematics' sizes and on the same nets as in the blocks:

.. list-table::
   :header-rows: 1

   * - Path
     - Devices
   * - constant-gm reference
     - core pair, segmented nmos pair, res_high_po of w = 1.41, l = 35 um, start-up
   * - DAC references
     - coarse reference (31 columns from vn), fine floor (2 columns from vn) and the fine reference device
       on vcn
   * - tail diodes
     - coarse diode 6 x W = 3.2, L = 0.3 um on vcn, fine diode 12 x W = 2, L = 0.3 um on vfn
   * - coarse DAC
     - reference of 11 units with its cascode and drop, base of 14 units, the 63 coded units as one group
       with its output and dump switches
   * - fine DAC
     - reference of 50 units with its cascode and drop, the 255 coded units as one group with its output and
       dump switches
   * - vbp
     - replica half cell, replica amplifier and its 14 x 14 um MIM capacitor
   * - routes
     - 35 fF on vcn and vfn, 25 fF on vbp and 2 fF on the replica output, the estimates of hs_bias and the
       DACs

The shaper's slew bias (vnb) is left out, because no device of either bench uses it. The coded units of
both DACs switch together on two nets driven through 1 kohm, dac_on (the output switches) and dac_off (the
dump switches), so the benches run the lowest code (coarse 0, fine 0) and the highest (coarse 63, fine 255)
exactly as the DACs' input inverters set them. The tail currents therefore follow the corner as the core's
do: the constant-gm reference sets them from the kit resistor and the nmos pair at each corner. Every device
is named after the schematic device that it copies, with the prefix bias\_, cdac\_ or fdac\_, and
tests/test_netlists.py holds its model, sizes and unit count to the schematic, so a change in hs_bias or a
DAC that is not made in the bench fails the tests.

The ring bench loads the ring with the input stages of its three hs_d2s taps (output, divider and
converter): the pair, tail, mirror load and first inverter of each, with 1 fF on the mirror output. The
three taps are alike and share their inputs, so each device is written once at m = 3. The taps' second
inverter and their 5 fF outputs were left out, because they do not load the ring.

Currents
--------

A probe deck run by ``signoff sim`` at each corner (a temporary configuration in build/, not committed; no
mismatch) read the current into each tail diode at both codes, once from the schematics of hs_bias and the
DACs and once from benches/bench_bias.spice. Both gave the same figures to five digits, except the fine
DAC's current at fine code 0, which is leakage (0.46, 2.37 and 0.42 nA) and agreed once the bench had the
dump switches. The cell's coarse tail carries 32/19.2 of the coarse diode's current and its fine tail 1/6 of
the fine diode's.

.. list-table::
   :header-rows: 1

   * - Corner
     - coarse diode, code 0 (uA)
     - coarse diode, code 63 (uA)
     - fine diode, code 255 (uA)
     - vbp, lowest and highest code (V)
   * - tt
     - 46.81
     - 257.37
     - 131.02
     - 0.968, 0.755
   * - ss
     - 50.45
     - 277.43
     - 132.09
     - 0.970, 0.711
   * - ff
     - 46.00
     - 252.86
     - 133.94
     - 1.020, 0.836

Rows
----

``signoff run signoff/hipspan_drawn.toml -j 1`` on commit e938d83 (extracted ring and delay cell,
capacitance only, bias from the bench, no mismatch) ended in SIGNOFF PASS: DRC, LVS and extraction of the
three cells passed, the fault delay_cell_open_drain was caught by LVS, and every row was judged on the
layout and met. The schematic-bias column is the same configuration with the benches of commit d1bdfba,
which held hs_bias, the DACs and hs_d2s (``signoff run``, rows held open and met on the schematic). The
pending column is the figure that the pending rows carried, from the run of commit 02fef82.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Corner
     - Bench bias
     - Schematic bias
     - Pending row
   * - ring_range_low
     - at most 400 MHz
     - tt, ss, ff
     - 242.35, 299.50, 293.02
     - 242.35, 299.50, 293.02
     - 240.8, 301.6, 291.5
   * - ring_range_high
     - at least 800 MHz
     - tt, ss, ff
     - 1,052.48, 1,150.63, 1,084.22
     - 1,052.36, 1,150.56, 1,084.23
     - 1,046.5, 1,157.4, 1,078.7
   * - ring_budget_low
     - at most 330 MHz
     - ff
     - 293.02
     - 293.02
     - 291.5
   * - ring_budget_high
     - at least 1,000 MHz
     - ss
     - 1,150.63
     - 1,150.56
     - 1,157.4
   * - cell_delay_high
     - at most 100 ps
     - tt, ss, ff
     - 85.65, 78.43, 85.87
     - 85.65, 78.43, 85.88
     - 86.15, 78.01, 86.43
   * - cell_delay_low
     - at least 250 ps
     - tt, ss, ff
     - 344.08, 266.05, 375.35
     - 344.08, 266.05, 375.37
     - 347.10, 264.58, 377.06
   * - cell_delay_budget_low
     - at least 303 ps
     - ff
     - 375.35
     - 375.37
     - 377.06

The bench bias and the schematic bias agree within 0.02%. The pending figures differ from both by up to
0.9% (cell_delay_low at tt), because commit 02fef82 came before the bias and DAC resizing of the tail spread
work was merged (515701e), which changed the diodes and the DAC references. No row changed its verdict.

Run time
--------

In that run each ring run took 8.3 to 8.8 s of CPU and each cell delay run 3.2 to 3.7 s, against 15.8 s
for the ring with the old bench at tt. The whole configuration, DRC, LVS, extraction and the fault
included, took 48.6 s (46.9 s of user CPU) with one job.
