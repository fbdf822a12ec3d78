Line bench run time
===================

The line bench took 667 to 916 s of CPU a run in the CI run of f61a5a3 (nine runs, tt, ss and ff with three
mismatch samples each), against the plan's 5 CPU-minutes. It ran 134 transients of 18 or 24 ns each, one for
every band edge (coarse 0 to 63 at fine 0 and 255), four for the fine slope and two for the bare ring.

The bench now finds the band edges that can set a figure from operating points, and runs transients only at
those. A run goes as follows:

1. An operating point at each of the 128 band edges gives the supply current of the line and its taps.
2. Transients at band 0 fine 0, band 63 fine 0 and band 63 fine 255 fix the ends of the range.
3. Each band edge gets a frequency estimate from its supply current. It is scaled from the nearest band edge
   already run as a transient (at the same fine code where there is one) by the power law between band 0
   at fine 0 and band 63 at fine 255.
4. The band edges estimated nearest 400 MHz at fine 255 and 800 MHz at fine 0 are run, and the estimates
   are renewed. Before that, the power law alone reads up to 10% low in mid range (7% near 400 and 800 MHz
   at ff sample 3).
5. Every pair of adjacent bands that may reach 400 to 800 MHz (estimates with 5% margins) is run as
   transients when its overlap in supply current lies within 10 codes and 8% of the least among the pairs
   that surely reach. A pair needs fine 0 and 255 of its lower band and fine 0 of its upper band, and fine 255
   of the upper band as well when that band's reach is uncertain.
6. The bands whose estimated midpoints lie within 0.5% of the nearest to 400 and 800 MHz are run, and the
   estimates are renewed, until no band is added.
7. The slope and bare runs follow as before.

Every transient keeps the step, length and read window that the same band edge had in the full sweep. Its
step follows the frequency of the band edge before it in the sweep, taken from a transient where there is one
and from the estimate otherwise. The overlap figure is the least among the pairs run as transients.

The supply current is a close proxy for the tail current, so it ranks the pairs the way their frequencies do.
Against the transients of the CI run, over every pair that reaches 400 to 800 MHz, the overlaps from supply
current differed by -4.9 to +1.9 codes at tt sample 1, -2.6 to +10.9 at ss sample 2 and +0.2 to +31.7 at ff
sample 3. In all three the least pair was also least in supply current, and the four least pairs came in the
same order apart from one swap of neighbours.

Why the transients keep their settings
--------------------------------------

The figures depend on the read window, because the ring's bias settles slowly after the kick. At ss
sample 2, band 0 at fine 0 reads 256.05 MHz over 6 to 24 ns but settles at 257.51 MHz after about 30 ns, and
the overlap of bands 11 and 12 reads -1.82 codes over 6 to 24 ns, -2.41 over 6 to 18 ns and -0.41 after
30 ns (schematic, a copy of the CI run's deck at ss sample 2 run by hand). A shorter read would move fmin by
more than 0.3% and the least overlap by more than a code, so every transient that sets a figure is run
exactly as in the full sweep, and the saving comes from running fewer of them.

Results
-------

The old figures and CPU times are those of the CI run of f61a5a3, which ran eight simulations at a time. The
new ones come from the bench of commit 1363095 on a machine that was running six to eight other simulations.
tt samples 1 and 2 were run with ``signoff sim signoff/hipspan.toml line --corner tt --samples 2 -j 1``. ss
sample 2 and ff sample 3 were run by hand (``ngspice -b run.sp``, with ``SPICE_USERINIT_DIR`` at a copy of the
CI run's spice folder) on the CI run's deck for that corner and sample with the control section replaced,
because ``signoff sim`` takes no single sample above 1. All figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Corner and sample
     - Bench
     - fmin (MHz)
     - fmax (MHz)
     - Overlap (codes)
     - Skew at 400 and 800 MHz (ps)
     - Bare fmin and fmax (MHz)
     - Transients
     - CPU (s)
   * - tt, 1
     - old
     - 280.572
     - 903.277
     - 113.37
     - 4.24596, 4.09624
     - 410.408, 1410.11
     - 134
     - 767.9
   * - tt, 1
     - new
     - 280.572
     - 903.277
     - 113.369
     - 4.24596, 4.09624
     - 410.408, 1410.11
     - 27
     - 165.4
   * - tt, 2
     - old
     - 206.79
     - 745.246
     - 96.3013
     - 3.11351, 3.01617
     - 323.431, 1177.62
     - 134
     - 708.8
   * - tt, 2
     - new
     - 206.79
     - 745.246
     - 96.2998
     - 3.11351, 3.01617
     - 323.431, 1177.62
     - 28
     - 221.9
   * - ss, 2
     - old
     - 256.052
     - 852.877
     - -1.81601
     - 2.03282, 3.0257
     - 398.489, 1313.65
     - 134
     - 666.5
   * - ss, 2
     - new
     - 256.052
     - 852.877
     - -1.81599
     - 2.03283, 3.0257
     - 398.489, 1313.65
     - 26
     - 158.5
   * - ff, 3
     - old
     - 353.837
     - 993.422
     - 53.6979
     - 4.51863, 2.62902
     - 511.772, 1539.02
     - 134
     - 915.5
   * - ff, 3
     - new
     - 353.837
     - 993.422
     - 53.6973
     - 4.51863, 2.62902
     - 511.772, 1539.02
     - 29
     - 223.3

Every figure agrees within 0.002 codes, and within 1e-5 of its value otherwise, because the transients that set them are the same as
in the full sweep.

Attempts
--------

1. A kick on every ring node, copied from a settled cycle at band 30 (tt), in place of the kick on one stage.
   At tt sample 1 the ring settled about 3 ns sooner at bands 30 and 63, but at ss sample 2 and ff sample 3
   the frequency started up to 7% off and settled over 15 to 20 ns, so it would have moved the figures. Not
   taken.
2. Two passes of transients, a quick one at every band edge (20 steps a cycle, 3.5 cycles read after 1 ns)
   and full runs for the pairs near the least quick overlap. The quick frequencies read 2 to 8% low and their
   overlaps were off by up to 50 codes, so too many pairs had to be run in full. 437 s of CPU at tt sample 1
   with the same figures. Not taken.
3. Operating points and the supply current as proxy, with the pairs chosen from the power-law estimates of
   band 0 and band 63 alone (commit 0ab8681). It gave the same figures as the CI run at tt sample 1, ss sample
   2 and ff sample 3 in 232.9, 166.8 and 264.1 s (by hand, as above), but a later check of its estimates
   against the CI run showed them up to 7% low near 400 and 800 MHz, more than the 5% reach margins. The
   bench now runs the band edges nearest 400 and 800 MHz before it chooses the pairs.

Two faults were met on the way. The count of rising crossings was taken as mean times length, which can fall
just short of a whole number, so a run with exactly three crossings read as stopped. The count is now rounded.
Every operating point of the ring first tried plain Newton (100 iterations by default) before gmin stepping, so the
bench sets ``noopiter``, which saves about 30% of each operating point.

Limits of the method
--------------------

The band edges that are not run as transients are not checked for oscillation, where the full sweep voided the
run if any band edge stopped. A figure whose transient stops still voids the run. The margins of the selection
rest on the agreement measured above and not on a proof, so a sample whose supply current ranks two pairs more
than 10 codes and 8% apart in the wrong order would print the overlap of the wrong pair.
