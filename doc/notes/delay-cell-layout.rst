Delay cell layout
=================

hs_delay_cell is drawn by layout/hs_delay_cell.tcl in Magic, in the row frame of layout/hs_row.tcl
(20 um high, rails on met1, bias straps on met3, signal tracks on met2 at y 10.0 and 11.0 um). ``make
layout`` runs it and writes build/layout/hs_delay_cell.mag and .gds. The devices are painted from the kit's
layers, so Magic extracts them as nfet_01v8, nfet_01v8_lvt and pfet_01v8, and every wire is drawn by the
script.

Floorplan
---------

The cell is 8.8 um wide. Three device rows are stacked from the ground rail to the supply rail, with the
sources and drains on vertical met1 strips and the gates on poly bars with li.

.. list-table::
   :header-rows: 1

   * - Row (y in um)
     - Devices
     - Fingers
     - Arrangement
   * - tail, 1.75 to 5.75
     - xcoarse W = 32, xfine W = 4, L = 0.3
     - 8 and 1 of W = 4
     - dummy, coarse x8, fine, dummy
   * - input pair, 7.4 to 11.4
     - xpair_p, xpair_n, W = 16, L = 0.15, low vt
     - 4 each of W = 4
     - dummy, A A B B B B A A, dummy (ABBA, drains shared in pairs)
   * - loads, 13.3 to 18.3
     - xdiode_p, xload_p, xdiode_n, xload_n, W = 10, L = 0.15
     - 2 each of W = 5
     - dummy, dn ln dp lp lp dp ln dn, dummy (common centroid)

The pair and the loads have the same pitch and the same column order, so each output drain strip runs on met1
from the pair straight up to the loads: out_n on columns 2 and 8, out_p on columns 4 and 6. The outputs reach
the right edge on met2 at y 10.0 (out_p) and 11.0 (out_n). The inputs enter on met2 at the left edge and
climb on met1 at x = 1.5 um to the li bars of the pair's gates, in_p below the pair and in_n above it. The
coarse gates reach the vcn strap through a via stack at the left edge and the fine gate the vfn strap at the
right edge. The load gates reach the vbp strap through a stack above the loads, between two supply strips.
Each diode-connected load finger is tied to its own drain by li under the load row.

Every dummy has its gate tied to its own source and drain, so LVS drops it as shorted: the tail row's dummies
sit on vss and on the tail node, the pair's on the tail node and the loads' on vdd. A substrate tap runs
under the ground rail and a well tap under the supply rail, both across the whole cell.

Metal use leaves room for the ring above the cell: met3 only in the three straps, met2 only in the signal
tracks and the short bias stacks (x = 0.5, 4.4 and 8.3 um), and nothing on met4.

Checks
------

``signoff run signoff/hipspan_drawn.toml --only drc,lvs`` (commit f20f5a2): DRC found no violation in the
kit's KLayout deck or in Magic's full rules, and LVS matched 8 devices and 9 ports. The area is 181 um2 by
signoff's count (8.8 by 20 um abutment box, 176 um2).

``signoff extract signoff/hipspan_drawn.toml hs_delay_cell`` gives 44.2 fF of wiring capacitance in all.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - out_p
     - 8.35
   * - out_n
     - 8.34
   * - in_p
     - 2.78
   * - in_n
     - 2.09
   * - tail
     - 15.02

The outputs are balanced within 0.01 fF. The inputs are not: in_p's route is 0.7 fF heavier, so the
previous stage's out_p carries 11.1 fF and its out_n 10.4 fF. The couplings across the pair differ too
(in_n to out_p 0.52 fF, in_p to out_n 0.27 fF).

Delay bench
-----------

benches/cell_delay.sp drives the cell from another hs_delay_cell and loads it with a third. Its bias is made
in the bench from kit devices at the sizes of hs_bias and both DACs, with the DACs' coded units switched
through 1k (design note "Bias in the drawn blocks' benches"), so the bench holds drawn cells only. Until
commit 6300991 it held hs_bias and both DACs as schematics, and signoff held its rows open. The driver's
inputs swing from vdd down to vbp, the swing of a ring stage. The bench reads the delay between the
differential crossings of the cell's inputs and outputs, averaged over one falling and one rising edge, at
code 0 and at coarse 63 with fine 255.

``signoff run signoff/hipspan_drawn.toml`` (commit 3a798d7), extracted delay cell, bias and dacs as
schematics, no mismatch; schematic figures from ``signoff sim ... cell_delay --corner C --schematic``; the
estimate column is a copy of the bench with hs_delay_cell_estimate (netlists/hs_ring_estimate.spice, 32 fF
on each output and 12 fF on the tail), run by hand with signoff sim.

.. list-table::
   :header-rows: 1

   * - Corner
     - delay_low_ps extracted
     - delay_high_ps extracted
     - delay_low_ps schematic
     - delay_high_ps schematic
     - delay_low_ps estimate
     - delay_high_ps estimate
   * - tt
     - 353.52
     - 71.47
     - 291.10
     - 57.10
     - 451.80
     - 93.39
   * - ss
     - 269.45
     - 65.95
     - 231.96
     - 55.55
     - 385.45
     - 87.38
   * - ff
     - 382.34
     - 70.73
     - 273.22
     - 54.92
     - 359.76
     - 92.65

Each run took 5 to 6 s of CPU (3.7 to 4.1 s on the schematic). The row cell_delay_high (at most 100 ps) is met
at every corner with at least 28% margin. The row cell_delay_low, first written as at least 303 ps at every
corner, is missed at ss.

With the coarse DAC unit at 1/11 of its reference (signoff run of the drawn configuration on commit
02fef82), the extracted cell took 347.10 and 86.15 ps at tt, 264.58 and 78.01 ps at ss, and 377.06 and
86.43 ps at ff (lowest and highest code). With the bias and DACs of the tail spread work, made in the bench
from kit devices, ``signoff run signoff/hipspan_drawn.toml -j 1`` on commit e938d83 judged the rows on the
extracted cell and met all three: 344.08 and 85.65 ps at tt, 266.05 and 78.43 ps at ss, and 375.35 and
85.87 ps at ff. Each run took 3.2 to 3.7 s of CPU.

Failures met
------------

Low-code delay at ss
~~~~~~~~~~~~~~~~~~~~

The extracted cell takes 269.45 ps at code 0 at ss, against 303 ps. With the estimated cells the bench orders
the corners as the line bench does (ff fastest at code 0), but the drawn cell's outputs carry 8.3 fF of
wiring instead of 32 fF, and without that fixed load ss at 125 C becomes the fastest corner. The bias
currents at each corner were not read, so which device sets this order is not known yet. At ff the extracted cell is slower than the estimate. A hand rerun of the ff deck gave 313.6 ps with
every wiring capacitor of the extracted cell removed and 378.9 ps with only the couplings between in_p, in_n,
out_p and out_n removed, so the extracted junctions and the wiring to the supplies and the tail node account
for the rest. The cell is not changed for this: the low end of the range is set by the coarse DAC's base
current. The bound of 303 ps came from the range budget of 330 MHz, which the plan sets at ff alone. The row
cell_delay_low now asks at least 250 ps at every corner, which a ring of five stages needs to come down to
the specification's 400 MHz, and cell_delay_budget_low asks the 303 ps at ff. Both are met (section Delay
bench), and the extracted line meets range_low at ss with 274.8 to 309.1 MHz (design note "Range on the
drawn ring").

Drawn at twice the size
~~~~~~~~~~~~~~~~~~~~~~~

The first script gave ``box values`` coordinates in internal units of 5 nm, but Magic reads them in lambda
(10 nm) until ``snap internal`` is set. Magic's DRC passed, because every size was doubled, and LVS then
reported W = 32 and L = 0.3 against W = 16 and L = 0.15. The script now sets ``snap internal`` first.

Well tap rules
~~~~~~~~~~~~~~

The well tap first ran to the cell's edges, where the well encloses it by less than 0.18 um (diff/tap.10),
and its contact sat 0.1 um inside its ends (licon.7 wants 0.12 um). The tap now stops 0.2 um and its contact
0.35 um from each edge.

Cell name in the GDS
~~~~~~~~~~~~~~~~~~~~

Saving with a path (``save build/layout/hs_delay_cell``) named the cell after the path. The script now changes
to build/layout before it saves and writes the GDS.

Picture
-------

doc/delay_cell_layout.png is written by ``$PYTHON_EXE doc/plots/cell_layout.py`` from the GDS of ``make
layout``. It shows the conductor layers and the well.
