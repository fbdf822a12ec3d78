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
