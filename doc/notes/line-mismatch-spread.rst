Line frequency spread under mismatch
====================================

Without mismatch the line meets its three rows at tt, ss and ff. With the kit's mismatch drawn (line bench
under ``signoff run``, three samples a corner), the same netlist spreads far more than the plan allowed for.
The samples that completed before that run was stopped gave (schematic):

.. list-table::
   :header-rows: 1

   * - Corner and sample
     - fmin (MHz)
     - fmax (MHz)
     - overlap (codes)
   * - tt, 2
     - 210.8
     - 750.4
     - 103.4
   * - tt, 3
     - 274.1
     - 931.0
     - 92.5
   * - ss, 1
     - 299.2
     - 986.8
     - 55.8
   * - ss, 2
     - 259.8
     - 869.5
     - -2.1
   * - ff, 2
     - 268.6
     - 805.8
     - 133.9

So range_high fails at tt in sample 2 and band_overlap fails at ss in sample 2. The loop bench met the same
effect: with one mismatch draw the whole core ran at 698 MHz where the line alone, with another draw of the
same devices, ran at 800 MHz at the same codes.

Cause: the currents that set the ring's speed pass through several small mirrors (the constant-gm core at
W = 2 to 8 um and L = 1 um, the DAC reference mirrors at W = 0.42 to 1 um, the fine reference at
W = 0.42 um), and each adds its own random error to the tail current.

The kit draws a threshold error of 3.36 mV um / sqrt(W L) for nfet_01v8 and 5.86 mV um / sqrt(W L) for
pfet_01v8. A DC testbench of the bias, both DACs and one delay cell's tails (24 fixed seeds at tt, mismatch
on in one device group at a time) gave a tail current sigma of 10.2 % at the top code. The constant-gm core
contributes most (pmos pair 9.1 %, nmos pair 6.3 %, because its current rests on a resistor drop of only
94 mV), then the coarse tail diode (4.4 %), the coarse DAC reference (3.4 %), the core resistor (2.2 %) and
the coarse DAC sources (1.8 %). The fine reference and fine diode spread the fine share by 16 %, which moves
the band overlap with a sigma of 49 codes.

Attempt 1 (not taken)
---------------------

The core, slew source and replica tail were made six times wider and longer, and the core resistor became
nine segments. Because the tail diodes must keep L = 0.3 um to match the cell tails, they grew with their
current: the coarse diode to half a cell tail, with six times the coarse DAC current, and the fine diode to
twice a cell's fine tail, with four times the fine DAC current. Supply current rose by about 0.3 mA.

The DC testbench then gave 2.6 % tail current sigma at the top code and 13 codes of overlap sigma, and
fine-code settling of vfn fell from 18 to 3 ns for a full-scale step. On the line bench (schematic,
``signoff sim signoff/hipspan.toml line --corner C --samples 3``) fmax held 880 to 1100 MHz in every sample
at tt, ss and ff, but:

- fmin rose to 423 MHz at ff in sample 3 (range_low fails), and the skew per code at 400 MHz reached 7.6 ps
  at ff against a budget of 6 ps. The larger coarse DAC current put the coarse reference mirror at the edge
  of saturation (0.19 V against 0.185 V at tt, 0.17 V against 0.25 V at ss), so the coarse current no longer
  follows the core over the corners.
- tt sample 2 printed an overlap of -7271 codes, because band 12 at fine code 255 ran at its fine-code-0
  frequency. A plain operating point at the same seed and codes is normal, so the bench's own operating
  point after the code change is suspected; the cause is not found.

The change was not taken. The next attempt keeps the core and resistor enlargement, which carries most of
the spread, and gives the DAC mirrors headroom (cascoded sources or a lower reference voltage) before their
current is raised. Until then range_high and band_overlap stay on the pending list.

Attempt 2
---------

A DC testbench (``benches/tail_spread.sp``, ``make tail_spread``, not in CI) holds the bias, both DACs and
five delay cells with their inputs high, and reads the mean tail current of the five cells at coarse and
fine codes 0 and at 63 and 255, the fine share (the rise from fine code 0 to 255 over the current at fine
code 0) at band 0 and band 63, and the supply current of the bias and DACs. Each seed is one run under
``signoff sim`` with the kit's mismatch, and ``hipspan.spread`` gives the mean and the sigma over the seeds.
A run in which a DAC reference node settles outside the supply prints no figures and fails.

Three findings shaped this attempt:

- Enlarging the core by making its devices longer moves the current's dependence on the corner. With the
  nmos pair at L = 6 um (six times wider and longer) and single wide tail diodes (W = 16 and 8 um), the tail
  current at code 0 was 122, 125 and 125 uA at tt, ss and ff, against 122, 142 and 106 uA for the first cut
  (schematic, no mismatch). The first cut's slope over the corners is what keeps fmin low at ff and fmax
  high at ss, and losing it explains the fmin of 423 MHz at ff in attempt 1. The nmos pair is therefore
  built of l = 1 um segments (four in series, four in parallel, W/L as before, sixteen times the area),
  and the tail diodes of parallel units of their first-cut width. The slope returned (124, 144 and 110 uA).
- The DAC reference resistors (xhigh_po) can give an unphysical operating point far outside the supply
  after a code change (design note "Operating point of the DAC references"). Their drop is now an nfet in
  triode.
- The DAC units were widened in proportion to their new current, so their overdrive and the cascode
  headroom stay as before.

The changes, all in hs_bias, hs_dac_coarse and hs_dac_fine:

.. list-table::
   :header-rows: 1

   * - Device
     - First cut
     - Attempt 2
   * - core pmos pair and slew source
     - W = 4, L = 1 um
     - W = 32, L = 8 um
   * - core nmos pair
     - W = 2 and 8, L = 1 um
     - 4 x 4 segments of W = 2 and 8, L = 1 um
   * - core resistor (res_high_po)
     - W = 0.35, L = 8.6 um
     - W = 1.41, L = 45 um
   * - coarse DAC reference nfet
     - W = 1.06, L = 1 um (5.3 uA)
     - 4 in series of 20 x W = 1.06, L = 1 um (26.5 uA)
   * - coarse tail diode
     - W = 3.2, L = 0.3 um
     - 5 x W = 3.2, L = 0.3 um
   * - fine tail diode
     - W = 2, L = 0.3 um
     - 8 x W = 2, L = 0.3 um
   * - fine DAC reference nfet
     - W = 0.42, L = 0.53 um
     - W = 4.45, L = 1.59 um
   * - coarse DAC units
     - W = 1, L = 2 and 1 um
     - W = 5, L = 2 and 1 um
   * - fine DAC units
     - W = 1, L = 4 and 2 um
     - W = 8, L = 4 and 2 um
   * - DAC cascode drop
     - xhigh_po, W = 0.35, L = 7 and 20 um
     - nfet, gate at vdd, W = 0.84, L = 0.5 and 0.8 um

The bias and DACs draw 563 uA at the top code at tt (no mismatch), against 251 uA for the first cut, which
puts about 0.56 mW on the loop's 8.83 mW. The fine DAC's gate area grows from about 1900 to 15300 um2. Its
units set only its own step matching, so a shorter unit at the same W/L (W = 2, L = 1 um) would serve and is
left for the next revision.

Tail spread testbench, 24 seeds a corner (``make tail_spread CORNER=C``, schematic):

.. list-table::
   :header-rows: 1

   * - Design and corner
     - tail sigma, code 0
     - tail sigma, top code
     - fine share sigma, band 0
     - fine share sigma, band 63
     - mean fine share, band 0
   * - First cut, tt
     - 12.6 %
     - 10.2 %
     - 21.8 %
     - 11.7 %
     - 8.10 %
   * - Attempt 2, tt
     - 3.85 %
     - 2.68 %
     - 5.35 %
     - 4.08 %
     - 7.74 %
   * - Attempt 2, ss
     - 3.1 %
     - 2.12 %
     - 4.38 %
     - 3.46 %
     - 6.99 %
   * - Attempt 2, ff
     - 4.55 %
     - 3.21 %
     - 6.17 %
     - 4.69 %
     - 8.78 %

The first cut's row has 23 seeds, because at seed 20 its core settled switched off at every code and the run
printed no figures. Attempt 2 meets the plan's 3% tail current spread at tt and ss and reaches 3.2% at ff.
The fine share spread meets 5% at band 63 at every corner and reaches 5.4% at tt and 6.2% at ff at band 0,
where the fine diode and the fine reference remain the largest terms. A sigma from 24 seeds is itself
uncertain by about 15%.

Line bench (``signoff sim signoff/hipspan.toml line --corner tt,ss,ff --samples 3``, schematic, commit
c7bb121). Every sample meets range_low, range_high and band_overlap, and the skew per fine code stays within
the plan's 6 ps at 400 MHz and 4 ps at 800 MHz:

.. list-table::
   :header-rows: 1

   * - Corner and sample
     - fmin (MHz)
     - fmax (MHz)
     - overlap (codes)
     - skew at 400 MHz (ps/code)
     - skew at 800 MHz (ps/code)
     - CPU (s)
   * - tt, 1
     - 265.9
     - 898.8
     - 119.4
     - 3.98
     - 3.42
     - 775
   * - tt, 2
     - 253.1
     - 877.9
     - 119.0
     - 4.09
     - 3.74
     - 720
   * - tt, 3
     - 263.4
     - 888.3
     - 123.9
     - 4.18
     - 3.55
     - 705
   * - ss, 1
     - 294.5
     - 969.6
     - 69.8
     - 3.35
     - 3.54
     - 635
   * - ss, 2
     - 288.1
     - 954.0
     - 83.9
     - 3.52
     - 3.69
     - 550
   * - ss, 3
     - 289.3
     - 960.2
     - 75.7
     - 3.41
     - 3.60
     - 545
   * - ff, 1
     - 368.1
     - 989.8
     - 94.6
     - 5.13
     - 2.42
     - 705
   * - ff, 2
     - 346.7
     - 958.9
     - 96.9
     - 4.82
     - 2.52
     - 684
   * - ff, 3
     - 366.1
     - 990.9
     - 99.3
     - 5.39
     - 2.96
     - 688

The plan's range budget (under 330 MHz at ff and over 1.0 GHz at ss in every sample) is not met, as it was
not by the first cut: fmin reaches 368.1 MHz at ff and fmax 954.0 MHz at ss. A first run of the same design
with the fine reference at W = 4.8 um printed a skew per code of 4.09 ps at 800 MHz at tt sample 2 and ss
sample 2 (overlap 130 and 97 codes), so the fine reference was trimmed by 7%.

The converter takes vnb from hs_bias, whose slew source is now the larger core pmos. The stdc bench at tt
sample 1 (``signoff sim signoff/hipspan.toml stdc --corner tt --samples 2``, sample 1 kept, schematic)
printed a gain of 0.65 codes/ps and an offset of 1.67 ps, the same as in the CI run.

With every line sample met, range_high and band_overlap can leave the pending list. The loop and model
rows that failed for want of a band at N = 16 or a band gap were not rerun with this bias.

Attempt 3 (not taken)
---------------------

The netlists of the range budget (design note "Range budget on the loaded schematic", commit d1f595b) give,
with ``make tail_spread CORNER=C JOBS=3`` (24 seeds, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - tail sigma, code 0
     - tail sigma, top code
     - fine share sigma, band 0
     - fine share sigma, band 63
     - bias and DAC supply at the top code
   * - tt
     - 4.29 %
     - 2.54 %
     - 6.07 %
     - 4.10 %
     - 645 uA
   * - ss
     - 3.40 %
     - 1.96 %
     - 5.00 %
     - 3.51 %
     - 686 uA
   * - ff
     - 5.08 %
     - 3.05 %
     - 7.02 %
     - 4.73 %
     - 641 uA

The terms at ff were found by turning mismatch off in every device but one group: each device outside the
group gets ``mult=1e12``, which the kit's models use only in the mismatch term, while ``m`` keeps the
device's size. The draws of every device stay those of the full run at the same seed. Relative sigma over
24 seeds, schematic:

.. list-table::
   :header-rows: 1

   * - Group
     - tail, top code
     - fine share, band 0
     - fine share, band 63
   * - coarse tail diode (5 x W = 3.2, L = 0.3 um)
     - 2.14 %
     - 1.99 %
     - 0.73 %
   * - core nmos pair
     - 1.98 %
     - 0.44 %
     - 0.53 %
   * - core pmos pair
     - 1.30 %
     - 0.29 %
     - 0.34 %
   * - fine tail diode (8 x W = 2, L = 0.3 um)
     - 0.16 %
     - 4.84 %
     - 3.54 %
   * - fine tails of the five cells
     - 0.10 %
     - 2.99 %
     - 2.17 %
   * - fine DAC reference device (W = 4.45, L = 1.59 um)
     - 0.06 %
     - 1.98 %
     - 1.27 %
   * - coarse tails of the five cells
     - 0.45 %
     - 0.96 %
     - 0.49 %
   * - coarse DAC reference in hs_bias, core resistor, replica, each DAC
     - 0.5 % or less each
     - 0.4 % or less each
     - 0.5 % or less each

The fine devices sit in weak inversion at band 0, so the fine diode and the cells' fine tails set the fine
share spread there. The cells' fine tails alone give about 3%, and hs_delay_cell was outside this attempt.

Tail diodes of stacked segments do not keep the corner behaviour. Three series segments of L = 0.3 um at
three times the width (nine times the area) cut the spread to 2.19% at the top code and 3.78% at band 0 at
ff, but without mismatch the tail current at code 0 moved from 117.9 to 104.8 uA at ss and from 90.2 to
98.9 uA at ff, and the fine share at band 0 from 8.53 to 7.40% at ss and from 10.5 to 11.3% at ff with the
fine diode alone stacked. Both diodes therefore stay single L = 0.3 um devices, and their area comes only
with their current.

The design tried (attempt 3):

.. list-table::
   :header-rows: 1

   * - Device
     - Range budget
     - Attempt 3
   * - core nmos pair
     - 4 series x 4 parallel segments, L = 1 um
     - 8 x 8 segments, same W/L
   * - core pmos pair and slew source
     - W = 32, L = 8 um
     - W = 64, L = 16 um
   * - core resistor (res_high_po, W = 1.41 um)
     - L = 45 um
     - L = 47 um, current retrimmed
   * - fine DAC reference device
     - W = 4.45, L = 1.59 um
     - 3 in series of W = 14, L = 1.59 um
   * - coarse tail diode and coarse DAC reference columns
     - 5 units, 26 columns
     - 6 units, 31 columns
   * - coarse DAC units and cascode drop
     - W = 10 um, drop L = 0.5 um
     - W = 12 um, drop L = 0.42 um
   * - fine tail diode and fine DAC reference units
     - 8 and 75 units
     - 12 and 50 units

Without mismatch it kept the tail currents and fine shares of the range budget within 1.7% at tt, ss and ff.
``make tail_spread CORNER=C JOBS=3`` (24 seeds, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - tail sigma, code 0
     - tail sigma, top code
     - fine share sigma, band 0
     - fine share sigma, band 63
     - bias and DAC supply at the top code
   * - tt
     - 4.13 %
     - 2.22 %
     - 3.93 %
     - 2.60 %
     - 754 uA
   * - ss
     - 3.26 %
     - 1.72 %
     - 3.28 %
     - 2.25 %
     - 807 uA
   * - ff
     - 4.91 %
     - 2.67 %
     - 4.52 %
     - 2.97 %
     - 748 uA

The sum of the group terms at ff puts the fine share sigma at band 0 nearer 5.2%, so the 4.52% of these 24
seeds is a favourable draw. The supply rises by 108 uA at the top code at tt (about 0.19 mW), mostly the
larger coarse and fine DAC outputs.

The line bench (``signoff sim signoff/hipspan.toml line --corner C --samples 3 -j 3``, schematic, this
design uncommitted) did not keep the range budget:

.. list-table::
   :header-rows: 1

   * - Corner
     - fmin (MHz)
     - fmax (MHz)
     - overlap (codes)
     - skew at 400 MHz (ps/code)
     - power near 800 MHz (mW)
   * - ff, attempt 3
     - 303.7 to 334.5
     - 1084.5 to 1101.4
     - 49.6 to 79.9
     - 5.28 to 5.91
     - 4.30 to 4.83
   * - ss, attempt 3
     - 239.8 to 252.1
     - 1058.7 to 1089.5
     - 13.1 to 32.9
     - 3.01 (sample 1)
     - 5.29 (sample 1)
   * - ff, core and fine reference only
     - 305.9 to 336.2
     - 1089.7 to 1105.7
     - 48.5 to 78.9
     - 5.21 to 5.86
     - 4.12 to 4.63

range_budget_low missed at ff sample 2 (334.5 MHz against 330) and band_overlap at ss sample 1 (13.1 codes
against 16). With the coarse diode and DACs back at the range budget's sizes and only the core and the fine
reference changed, ff sample 2 again ran at 336.2 MHz. A netlist with other devices draws other mismatch
values for every device of the line bench, so these samples are not the same devices as before. Attempt 4
below shows where the spread of those samples comes from.

CI rows
-------

The tail bench is now a CI bench (``tail`` in signoff/hipspan.toml) with the rows tail_spread_top,
fine_share_spread_bottom and fine_share_spread_top (sigma over mean of 24 seeds, at most 0.03, 0.05 and
0.05, at tt, ss and ff). ``signoff sim signoff/hipspan.toml tail --corner C --samples 24 -j 3`` on the
netlists of d1f595b met tail_spread_top at tt and ss (0.0254, 0.0196) and missed it at ff (0.0305), missed
fine_share_spread_bottom at tt and ff (0.0607, 0.0702) and met it at ss (0.0500), and met
fine_share_spread_top everywhere (0.0410, 0.0351, 0.0473). A run takes 0.6 to 1.4 s of CPU.

Attempt 4
---------

A variant of attempt 3 with the single fine reference and a coarse base of 9 units, which lowers the
current at code 0 by 10%, still ran at 333.8 MHz at code 0 in ff sample 2, and ff sample 1 gave an overlap
of 6.5 codes, so neither the base nor the tail current set these samples. ff sample 2 was rerun (the deck
of ``signoff sim``, same seed) with mismatch on in one group at a time, as above:

.. list-table::
   :header-rows: 1

   * - Mismatch on in
     - fmin (MHz)
     - fmax (MHz)
     - overlap (codes)
   * - every device
     - 333.8
     - 1122.8
     - 53.8
   * - replica half cell and its amplifier in hs_bias
     - 322.8
     - 1107.2
     - 43.4
   * - delay cells, multiplexer and d2s
     - 284.3
     - 1072.0
     - 67.0
   * - the rest of hs_bias and both DACs
     - 273.5
     - 1055.3
     - 55.3

The replica, whose devices are a quarter of a delay cell at L = 0.15 and 0.3 um, moves fmin by 18% in this
sample on its own, more than the tail current spread. It sets vbp, the swing of every cell, and the tail
bench does not see it. This is the same sensitivity as the pending row fine_sensitivity_mismatch.

Attempt 4 therefore keeps the number and order of the device instances of the range budget's netlists, so
that every seed draws the same normalized values for every device and the line bench's samples are the
same devices as before, with the bias and DAC terms scaled by their new areas. With mismatch on in the
cells' coarse tails and the replica alone, the tail bench gives the same tail current per seed as before to
within 3e-5.

The core nmos pair keeps its four by four segments at twice their width and length (L = 2 um), and the
core resistor is shortened to 35 um, which restores the tail current within 0.8% at tt, ss and ff without
mismatch. The fine reference stays a single device, because three segments in series lowered the fine
share at band 8 at ss from 6.74 to 6.49% without mismatch (the line bench without mismatch at ss read an
overlap of 25.3 codes for attempt 3 against 33.8). The coarse and fine diodes and DACs are as in attempt 3,
with the coarse base at 10 units.

.. list-table::
   :header-rows: 1

   * - Device
     - Range budget
     - Attempt 4
   * - core nmos pair
     - 4 x 4 segments of W = 2 and 8, L = 1 um
     - 4 x 4 segments of W = 4 and 16, L = 2 um
   * - core pmos pair and slew source
     - W = 32, L = 8 um
     - W = 64, L = 16 um
   * - core resistor (res_high_po, W = 1.41 um)
     - L = 45 um
     - L = 35 um
   * - coarse tail diode and coarse DAC reference columns
     - 5 units, 26 columns
     - 6 units, 31 columns
   * - coarse DAC units and cascode drop
     - W = 10 um, drop L = 0.5 um
     - W = 12 um, drop L = 0.42 um
   * - fine tail diode and fine DAC reference units
     - 8 and 75 units
     - 12 and 50 units

Tail bench, ``signoff sim signoff/hipspan.toml tail --corner C --samples 24 -j 3`` (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - tail sigma, code 0
     - tail sigma, top code
     - fine share sigma, band 0
     - fine share sigma, band 63
     - bias and DAC supply at the top code
   * - tt
     - 3.81 %
     - 2.03 %
     - 5.47 %
     - 3.69 %
     - 773 uA
   * - ss
     - 3.05 %
     - 1.60 %
     - 4.51 %
     - 3.16 %
     - 808 uA
   * - ff
     - 4.51 %
     - 2.43 %
     - 6.33 %
     - 4.25 %
     - 768 uA

tail_spread_top and fine_share_spread_top are met at every corner. fine_share_spread_bottom is missed at tt
and ff, where the fine diode, the cells' fine tails and the coarse diode remain (about 4.0, 3.0 and 1.8% at
ff from the group terms above). The bias and DACs draw 128 uA more at the top code at tt, about 0.23 mW.

Line bench, ``signoff sim signoff/hipspan.toml line --corner C --samples 3 -j 3`` (schematic):

.. list-table::
   :header-rows: 1

   * - Corner and sample
     - fmin (MHz)
     - fmax (MHz)
     - overlap (codes)
     - skew at 400 MHz (ps/code)
     - skew at 800 MHz (ps/code)
     - power near 800 MHz (mW)
   * - tt, 1
     - 225.1
     - 1009.0
     - 73.5
     - 3.78
     - 3.27
     - 5.640
   * - tt, 2
     - 213.4
     - 991.2
     - 81.8
     - 3.89
     - 3.35
     - 5.615
   * - tt, 3
     - 212.7
     - 1007.7
     - 78.1
     - 3.88
     - 2.86
     - 5.582
   * - ss, 1
     - 240.9
     - 1062.9
     - 25.8
     - 3.14
     - 3.31
     - 5.339
   * - ss, 2
     - 235.1
     - 1053.2
     - 54.8
     - 3.56
     - 3.56
     - 5.306
   * - ss, 3
     - 242.8
     - 1066.9
     - 36.8
     - 3.40
     - 3.35
     - 5.273
   * - ff, 1
     - 314.9
     - 1092.2
     - 50.4
     - 5.15
     - 2.06
     - 4.668
   * - ff, 2
     - 292.7
     - 1060.7
     - 46.1
     - 4.44
     - 2.25
     - 4.775
   * - ff, 3
     - 287.0
     - 1068.8
     - 74.1
     - 5.16
     - 2.59
     - 4.894

Against the range budget's netlists (commit d1f595b, same samples, design note "Range budget on the loaded
schematic"), fmin at ff is 314.9 MHz at most against 313.2 (range_budget_low, at most 330) and fmax at ss
1053.2 MHz at least against 1050.1 (range_budget_high, at least 1000). The least overlap is 25.8 codes at ss
sample 1 against 37.1, still over the row's 16, and the skew per fine code stays within 6 ps at 400 MHz
(5.16 ps) and 4 ps at 800 MHz (3.56 ps). fmax at tt sample 2 is 991.2 MHz against 978.6 before; the
budget's row judges ss only. The line's own supply near 800 MHz rises by 0.24 to 0.28 mW at tt (5.58 to
5.64 mW against 5.34 to 5.36), 0.21 to 0.24 mW at ss and 0.27 to 0.37 mW at ff, which puts the loop near
9.7 mW at tt against 12. A line run took 65 to 79 s of CPU.

Other benches on attempt 4 (``signoff sim signoff/hipspan.toml B --corner C --samples 2``, schematic):

.. list-table::
   :header-rows: 1

   * - Corner and sample
     - injection share at N = 8
     - loop bandwidth (MHz)
     - phase margin (deg)
     - lock time, stochastic (us)
     - lock time, fallback (us)
   * - tt, 1
     - 0.770
     - 2.15
     - 55.05
     - 40
     - 40
   * - tt, 2
     - -0.010
     - 1.43
     - 76.93
     - 17.98
     - 11.40
   * - ss, 1
     - 0.377
     - 1.64
     - 74.27
     - 18.22
     - 40
   * - ss, 2
     - 0.354
     - 1.34
     - 76.20
     - 17.68
     - 19.80
   * - ff, 1
     - -0.333
     - 1.32
     - 79.10
     - 40
     - 14.26
   * - ff, 2
     - -0.059
     - 1.27
     - 79.41
     - 19.40
     - 11.06

The netlists of d1f595b run the same way at tt gave a share of 0.618 and 0.021, 1.86 and 1.63 MHz, 66.8 and
74.5 deg, 18.24 and 18.54 us and 40 and 11.10 us. The model bench's share at N = 8 moves with the lock code
of each sample, as in the pending row fine_sensitivity_mismatch, so the samples that miss the lock times
change: before, ff sample 2 (share -0.933, 25 MHz), tt sample 1 and ss sample 2 (CI rehearsal of 94b2131);
now tt sample 1 (share 0.770) for both lock times, ss sample 1 for fallback and ff sample 1 (share -0.333)
for stochastic. loop_bandwidth is met in every sample. The stdc bench at tt (two samples) gave a gain of
0.535 to 0.726 code/ps, an offset of -13.7 to 8.7 ps and 3 wrong signs in sample 2, within what the pending
rows converter_offset and sign_polarity already hold. The loop, injection, window and mux_path benches were
not rerun.

The rows judge the same three samples as before. Other draws of these netlists can still miss
range_budget_low or band_overlap, as those of attempt 3 did, until the replica's spread is mended.

Open: the fine share spread at band 0 needs the cells' fine tails at a higher overdrive (hs_delay_cell) or
a fine diode several times larger, and the line's own spread at code 0 is set by the replica half cell.
