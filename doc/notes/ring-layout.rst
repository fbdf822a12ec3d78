Ring layout
===========

The ring is drawn as one cell, hs_ring, so that its extraction holds the routes between the stages and the
return route to the multiplexer (design review M13). layout/hs_mux.tcl draws the multiplexer and
layout/hs_ring.tcl places it with four hs_delay_cell instances from layout/hs_delay_cell.tcl. Both scripts are
run by ``make layout``, which writes build/layout/CELL.mag and CELL.gds. doc/ring_layout.png is drawn from
build/layout/hs_ring.gds by ``$PYTHON_EXE doc/plots/ring_layout.py``.

.. image:: ../ring_layout.png

Floorplan
---------

All three cells use the row frame of layout/hs_row.tcl: a 20 um row, vss and vdd rails on met1, the vcn, vfn
and vbp straps on met3 across the full width, and the differential signal on two met2 tracks at y 10.0 (p) and
11.0 (n).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - hs_mux
     - 25.2 x 20.0
     - 504
   * - hs_delay_cell
     - 8.8 x 20.0
     - 181
   * - hs_ring
     - 62.4 x 20.0
     - 1248

hs_mux has three levels of devices. The lower level holds the coarse and fine tail devices of both tails, the
two steering switches and the reference tail's pull-down. The upper level holds the reference and feedback
pairs and the four drain switches, all low vt. The pmos level holds the four loads and the two hold pull-ups.

Each pair is one diffusion of eight fingers (4 um each) in the order A B B A A B B A, with the tail between the
two devices and the drains at the ends, so both devices have their centroid in the middle of the diffusion.
A field poly line at each end of the diffusion serves as the dummy. It is a poly line, not a transistor, so
it adds no load to the ring's feedback inputs. The four loads share one pmos diffusion of sixteen fingers
(2.5 um) in the order Dp Lp Ln Dn Dn Ln Lp Dp, two fingers each. The diode gates are strapped under the
diffusion to their own drain stripe, and the vbp gates above it.

Every diffusion terminal has its own contact column and met1 stripe, and the horizontal connections run on
met2 over the devices. The gate straps are poly with li over them, placed 0.34 um from the diffusion so that
they pass the other device's finger ends. The tails reach the pairs through short met3 links, and the hold
pull-ups reach the reference drains the same way.

The multiplexer's pins are placed for the ring. ref_p, ref_n and sel_b are met2 stubs at the left edge, which
is the ring's left edge. sel is the met1 column at x 10.45. fb_p and fb_n are met3 pads at (20.95, 13.6) and
(21.75, 12.6), which the return route reaches from above.

Routes and crossing
-------------------

The stages abut: xmux at x 0, then xcell1 to xcell4 at a pitch of 8.8 um, each output meeting the next input
on the met2 tracks. The return route leaves xcell4 at its right edge. Its out_p track runs to x 61.0 and climbs
in met3 to a met4 line at y 12.6, which is fb_n. Its out_n track runs to x 61.8 and climbs to a met4 line at
y 13.6, which is fb_p. The two met4 lines run together over the row to the multiplexer's pads, about 40 um
each. The crossing is made by the change of layer at the right end, so neither net crosses the other on one
layer. A folded placement was not drawn, because the row already keeps the return route within the delay
cells' length, and a fold would need hand routes between the cells as well.

Extracted wiring capacitance
----------------------------

``signoff extract signoff/hipspan_drawn.toml hs_ring`` wrote build/extracted/hs_ring.spice (Magic, parasitics
"c"). The table gives each ring net's total wiring capacitance, to ground and to other nets, summed from the
extracted netlist's wire capacitors. The schematic's estimate in netlists/hs_ring_estimate.spice puts 32 fF on
each output.

.. list-table::
   :header-rows: 1

   * - Net
     - p (fF)
     - n (fF)
   * - line0 (multiplexer output)
     - 20.4
     - 19.6
   * - line1
     - 11.2
     - 10.5
   * - line2
     - 11.2
     - 10.5
   * - line3
     - 11.2
     - 10.5
   * - fb (return route)
     - 17.6
     - 16.7

4.6 fF of each fb net is the coupling between the two met4 lines. vcn, vfn and vbp carry 33.8, 17.2 and 19.0
fF. The pex check gives hs_ring.wiring_fF = 317.5 for the whole ring.

DRC and LVS
-----------

``signoff run signoff/hipspan_drawn.toml --only drc,lvs`` passes for hs_delay_cell, hs_mux and hs_ring: no
error in the KLayout deck or in Magic's full rules, and netgen matches each layout uniquely (hs_mux 34 devices
and 20 nets, hs_ring 64 devices and 30 nets after merging). The whole configuration then ran with
``signoff run signoff/hipspan_drawn.toml -j 2``: lock, drc, lvs and pex pass, and spec is open (see below).
Since the benches make their own bias the whole configuration passes (commit e938d83).

Ring bench
----------

benches/ring_frequency.sp runs the ring with a replica hs_delay_cell holding the reference inputs, select
held on the feedback pair, and the input stages of the three hs_d2s taps on its outputs. Its bias is made in
the bench from kit devices at the sizes of hs_bias and both DACs (design note "Bias in the drawn blocks'
benches"), so every cell in the bench is drawn and signoff judges the rows on the layout. It prints the
free-running frequency at the lowest code (coarse 0, fine 0) and the highest (coarse 63, fine 255), read over
7 to 19 cycles after 10 ns.

``signoff run signoff/hipspan_drawn.toml -j 1`` on commit e938d83 (extracted ring, no mismatch) read 242.35,
299.50 and 293.02 MHz at the lowest code and 1,052.48, 1,150.63 and 1,084.22 MHz at the highest at tt, ss
and ff, so all four rows are met: range_low (at most 400 MHz), range_high (at least 800 MHz), the budget's
330 MHz at ff and its 1.0 GHz at ss. Each run took 8.3 to 8.8 s of CPU.

The table below is the first run (commit 73b3973), before the coarse DAC unit of 1/11 and the bias of the
tail spread work, when the bench still held hs_bias, the DACs and three hs_d2s taps as schematics with their
estimated wire loads. The bare and loaded columns come from the same deck on a temporary copy in build/ring_estimate, with
hs_ring_estimate at wire=0 and wire=1 (``signoff sim`` at each corner). They are not rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted fmin (MHz)
     - Bare fmin
     - Loaded fmin
     - Extracted fmax (MHz)
     - Bare fmax
     - Loaded fmax
     - Ratio to bare, fmin / fmax
   * - tt
     - 236.7
     - 326.2
     - 218.0
     - 1276.4
     - 1592.1
     - 1004.3
     - 0.73 / 0.80
   * - ss
     - 296.3
     - 375.2
     - 243.8
     - 1377.2
     - 1660.9
     - 1072.1
     - 0.79 / 0.83
   * - ff
     - 287.2
     - 432.2
     - 301.0
     - 1313.9
     - 1714.7
     - 1075.8
     - 0.66 / 0.77

The extracted figures come from ``signoff run signoff/hipspan_drawn.toml -j 2`` with the bench as
committed in 73b3973, without mismatch. Each run took 13.7 to 14.8 s of CPU, and the
estimate runs 8.6 to 10.1 s. Every row held on the extracted ring: range_low (at most 400 MHz) at 236.7 to
296.3 MHz, range_high (at least 800 MHz) at 1276.4 to 1377.2 MHz, the budget's 330 MHz at ff at 287.2 MHz and
its 1.0 GHz at ss at 1377.2 MHz. The extracted ring carries 10 to 20 fF of wire on each stage instead of the
estimated 32 fF, so its top end is 21 to 28% above the loaded schematic. At ff the lowest code runs at 0.66 of
bare, slower than the loaded schematic (301.0 MHz), while at tt and ss it runs faster than the loaded
schematic. The cause was not looked for.

Failures met
------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - First hs_mux run: 10 errors in Magic's full rules (via1 and met1 spacing at x 9.6 and 7.4, met3
       spacing at x 21, nwell overlap of the well tap)
     - The met3 links landed on the met2 buses through a via1 as well, which put met1 pads beside the switch
       stripes. At x 3.0 the same pad would have joined the reference pair's dp and tail stripes, which DRC
       does not see. The two feedback pins were 0.135 um apart in met3, and the well tap reached 0.15 um
       from the well's edge.
     - The links land with via2 alone. The fb_n pin moved from x 21.5 to 21.75. The well tap ends at y 19.8.
       DRC then read zero and LVS matched at the first run.
   * - signoff: "build/layout/hs_mux.gds has no cell hs_mux with shapes"
     - Magic's ``save build/layout/hs_mux`` names the cell after the path.
     - The scripts change into build/layout before ``save`` and ``gds write``.
   * - Ring bench: "unknown subckt hs_d2s"
     - The drawn configuration did not list the taps.
     - hs_d2s is listed as a cell with no layout.
   * - spec: ring_budget_low and ring_budget_high "measured only at ff" and "at ss"
     - A row with fewer corners needs a reason.
     - Each budget row gives its reason.
   * - The first ring run read 3 crossings at the lowest code at tt (two periods in 14 ns)
     - The low code runs near 240 MHz, and a 24 ns run leaves 14 ns to read.
     - The lowest code runs for 40 ns and is read over 7 to 9 cycles.
