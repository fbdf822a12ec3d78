Falling reference edge
======================

In the first transistor runs of the loop, one output period in every reference cycle was 23 to 35 ps short
at tt, ss and ff, and it alone set dj_ps in lock. It ends about 1.75 ns after the falling reference edge.
At lock the falling edge reaches the multiplexer inputs exactly eight line periods after the rising one, so
it arrives together with one of the ring's own edges. The converter never sees that edge, so no loop can
correct it.

Cause
-----

When the select window is closed, the reference pair of hs_mux has no tail current and its tail node
(``ref_tail``) floats. The reference input that is high keeps its device on, so ``ref_tail`` follows the
output on that side, clipped near 1.2 V. In a ring-only run (below) it swings between 0.78 and 1.22 V in
every ring cycle. The pair's tail (two source junctions, the steering switch's drain and the wire, about
30 fF) therefore loads one output of the multiplexer and not the other. Each reference edge swaps the two
reference inputs and so moves that load to the other output. The output edge that is under way at that
moment is shifted, and the ring keeps the shift until the next injection.

At the rising edge the same swap happens inside the select window, where the replaced cycle takes it up.
At the falling edge nothing takes it up, so one period carries the whole shift.

Fix
---

Each pair of hs_mux now reaches the outputs through its own drain switches (low-vt nfets, w = 16, gates on
sel for the reference pair and on sel_b for the feedback pair). Outside the window the reference pair's
drains are cut from the outputs, so its floating tail loads neither output. The feedback pair gets the same
switches, so the injected edge and the ring's own edge still pass through the same devices.

The switches add a node in each pair's path, and the ring-only run below ran 4.1% slower at the same codes.
Each switch shares one diffusion with its pair device, and the coarse DAC reference in hs_bias was raised by
3% (w = 1.03 to 1.06). The line bench without mismatch at tt (``signoff sim signoff/hipspan.toml line
--corner tt --samples 0``, schematic, about 14 CPU-minutes on a loaded machine) then read:

========================= ============ ==========
Figure                    before       after
========================= ============ ==========
fmin_mhz                  259.4        252.6
fmax_mhz                  890.4        881.5
overlap_codes             139.2        140.6
========================= ============ ==========

The skew per fine code read 3.87 ps at 800 MHz and 4.64 ps at 400 MHz. fmax is 1% lower than before. A further 1% on the coarse reference would restore it and leave fmin below
its old figure, but that was not run.

In the loop
-----------

The loop bench's transistor run prints ``period_dev_ps``, the largest deviation from the median of any period
outside the replaced cycle. With the drain switches and the first replica filter (which also filtered vfn,
design note "Replica bias filter on vfn") it read 3.78 ps in sample 1 and 2.48 ps in sample 2 at tt, and the
periods that end after the falling edge were within 1.1 ps of the median (``HIPSPAN_LOOP_STAGE=transistor
signoff sim signoff/hipspan.toml loop --corner tt``, schematic). Before the fix the same period was 28 and
30 ps short. That run was not in lock, so its replaced cycles are not a figure for the loop.

With the vfn filter taken out, the loop held lock at tt in both samples and no period that ends after the
falling edge moved by more than 2 ps. period_dev_ps read 4.37 and 4.94 ps there and 5.68 ps at ss sample 1, both from the period in which the select window opens, about 0.5 ns after the rising reference
edge. The figures of each run are in the design note "Deterministic jitter attempts".

Experiments
-----------

Every experiment runs at tt on the schematic, through ``signoff sim`` on a scratch configuration, one
candidate path cut at a time. Deviations are line periods (``fb_p`` against ``fb_n``) against the median
period of the run.

.. list-table::
   :header-rows: 1
   :widths: 34 14 52

   * - Run
     - Period at the falling edge (ps)
     - Note
   * - core on transistors, band 63 and fine code 104 held, replica cell on its own copy of hs_bias and
       both DACs, sample 1
     - -20.8, -23.3, -25.4
     - the copy was placed ahead of the line, so the ring drew other mismatch and ran at 1157 ps. No
       window met a reference edge, so the ring ran free between windows, which still shows the falling
       edge. vcn and vbp moved by 0.1 to 0.3 mV at the reference edges, against up to 1 mV with the shared
       bias, so the replica's share is a few ps at most.
   * - as above, converter on vnb from its own copy of hs_bias, sample 1
     - -29.2, -30.2, -29.1
     - vnb moved by 25 to 90 mV at each edge with the converter on the line's bias, but the constant-gm
       core (vp) by at most 0.19 mV. The converter's reset is not the path.
   * - ring only: hs_line, hs_refbuf and the replica, the core's taps, select from a pulse source around
       the rising edge, no converter, no mismatch, fine code 128 and coarse code 58
     - -20.9, -26.8, -27.1
     - ``ref_tail`` swings 0.78 to 1.22 V with the ring. The shift is there without the converter and with
       the replica on the line's own bias.
   * - as above, reference period set to 16 line periods measured after the first injection, so that each
       falling edge meets a ring edge at the multiplexer as in lock
     - -22.5, -26.1, -26.6
     - the base for the three rows below
   * - as above, drain switches on both pairs, tail steering kept (the fix)
     - under 2 in all three
     - the ring runs 4.1% slower at the same codes (1249.5 against 1200.8 ps)
   * - as above, drain switches on both pairs, both pairs' sources on the tail and no steering switches
     - +13.3, +14.1, +13.8
     - the unselected pair's drains float, and its inputs now kick the shared tail. Not taken.
   * - ring only, second reference pair with crossed drains and a tail that floats through an off switch,
       reference period not matched
     - -23.7, -19.0, -18.6
     - the dummy evens out the load between edges, but at each edge both floating tails change sides
       together and still move charge between the outputs. Not taken.

The core run of the same round with the base netlist is not listed, because its select window opened
0.8 ns after the falling edge, and the window's own disturbance fell into the same period. A run with the
multiplexer's reference inputs from a second buffer and replica whose falling edge came 5 ns later was
stopped before it finished.

The same round showed a hazard of the method. Adding instances ahead of the line changes the draw of every
later device, so the copies for a cut must be placed after the devices whose draw is to be kept.
