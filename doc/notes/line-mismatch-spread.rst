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

Fix, not yet made: size the reference and DAC mirrors for about 1% current sigma, and give the coarse
full-scale current the margin that the spread needs. Until then range_high and band_overlap stay on the
pending list.
