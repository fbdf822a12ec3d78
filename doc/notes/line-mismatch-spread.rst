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
