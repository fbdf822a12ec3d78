Range on the drawn ring
=======================

Once the ring was drawn (hs_ring, with the multiplexer, four cells, their routes and the crossing) the line
bench runs the extracted ring and, on the same bias, the ring's schematic bare and with its estimated wire
loads (netlists/hs_ring_estimate.spice). The extracted ring carries 10.5 to 20.4 fF of wiring on each ring
node against the 32 fF of the estimate, and its devices' junctions are those that Magic extracts. It runs at
0.66 to 0.80 of the bare schematic at the lowest code and 0.74 to 0.85 at the highest, close to the 0.6 that
the estimate was sized for at the bottom and faster at the top.

First run on the extracted ring
-------------------------------

With the coarse DAC of the range budget (unit 1/8 of the reference, base 10 units), ``signoff sim
signoff/hipspan.toml line --corner C --samples 3`` on commit 7393a3b with the layout keys (extracted ring):

.. list-table::
   :header-rows: 1

   * - Corner
     - fmin (MHz)
     - fmax (MHz)
     - overlap (codes)
     - skew at 800 MHz (ps/code)
     - extracted to bare, bottom and top
   * - tt
     - 218.8 to 246.0
     - 1,239.5 to 1,302.3
     - 66.2 to 88.4
     - 6.63 to 7.15
     - 0.67 to 0.73, 0.81 to 0.82
   * - ss
     - 271.5 to 307.0
     - 1,344.9 to 1,403.1
     - 6.6 to 40.3
     - 5.75 to 6.39
     - 0.76 to 0.80, 0.84 to 0.85
   * - ff
     - 283.5 to 298.4
     - 1,294.0 to 1,336.4
     - 60.3 to 81.1
     - 7.12 to 7.55
     - 0.66, 0.77 to 0.79

band_overlap missed at ss sample 3 (6.6 codes against 16). The ring reached 1.3 to 1.4 GHz at the top code,
so the coarse step was wider than the drawn ring needs, and at the carries of the upper bits it came near
the fine range.

Attempt 1: a smaller coarse unit
--------------------------------

The coarse DAC's reference became 11 units instead of 8, so each code unit carries 1/11 of the reference
current (0.73 of the former step), and the base became 14 units so that code 0 keeps its current within 2%.
Same runs on commit 02fef82:

.. list-table::
   :header-rows: 1

   * - Corner
     - fmin (MHz)
     - fmax (MHz)
     - overlap (codes)
     - skew at 800 MHz (ps/code)
     - bare fmin and fmax (MHz)
     - loaded fmin and fmax (MHz)
   * - tt
     - 222.6 to 250.2
     - 1,007.0 to 1,070.3
     - 117.0 to 133.0
     - 6.87 to 7.29
     - 329.6 to 340.2, 1,284.3 to 1,329.9
     - 221.0 to 229.4, 819.4 to 845.4
   * - ss
     - 276.6 to 312.4
     - 1,121.6 to 1,179.3
     - 75.9 to 99.9
     - 5.84 to 6.42
     - 364.5 to 392.0, 1,369.9 to 1,411.4
     - 238.5 to 254.3, 892.0 to 917.9
   * - ff
     - 287.8 to 302.6
     - 1,065.1 to 1,096.1
     - 114.9 to 129.2
     - 7.05 to 7.56
     - 436.3 to 456.6, 1,423.2 to 1,443.0
     - 299.3 to 321.7, 909.8 to 941.6

range_low, range_high and band_overlap are met in all nine samples on the extracted line, and so are the
range budget rows (at most 330 MHz at ff, at least 1,000 MHz at ss), which are judged on the extracted line
since the ring is drawn. The loaded schematic now stops at 892 to 918 MHz at ss, which no longer matters,
because it was the stand-in for the drawn ring.

Open: skew per fine code
------------------------

The skew per fine code at 800 MHz, read between fine codes 120 and 136, is 5.8 to 7.6 ps against the
plan's 4 ps at N = 16 (3.4 to 3.9 ps on the loaded schematic). The drawn ring needs less current for
800 MHz than the loaded schematic did, so the fine DAC's floor makes up a larger share of the tail there. It
is not a row of the specification, but it adds to the deterministic jitter through the fine code's dither,
and it is listed in signoff/pending as skew_per_code_800 until the loop bench on the drawn ring has been read.

With the route to the taps
--------------------------

The ring's outputs carry a 15 fF route estimate to the output and divider taps and the converter since the
loop on the drawn ring was read (design note "Loop on the drawn ring: one load on both converter inputs").
Same rows in the CI rehearsal of commit 6461f47 (``bash .ci/run`` in a clean clone with an empty HOME):

.. list-table::
   :header-rows: 1

   * - Corner
     - fmin (MHz)
     - fmax (MHz)
     - overlap (codes)
     - skew at 800 MHz (ps/code)
     - extracted to bare, bottom and top
     - line power near 800 MHz (mW)
   * - tt
     - 221.6 to 245.4
     - 979.0 to 1,034.2
     - 125.3 to 133.6
     - 6.53 to 6.81
     - 0.67 to 0.72, 0.76 to 0.78
     - 4.10 to 4.30
   * - ss
     - 266.1 to 298.8
     - 1,075.6 to 1,128.2
     - 85.2 to 104.9
     - 5.79 to 6.15
     - 0.73 to 0.77, 0.79 to 0.81
     - 3.72 to 3.92
   * - ff
     - 290.7 to 303.8
     - 1,044.3 to 1,070.1
     - 115.2 to 128.2
     - 6.84 to 7.24
     - 0.66, 0.72 to 0.74
     - 3.96 to 4.04

The range rows and both budget rows stay met in all nine samples.

Schematic ring out of CI
------------------------

The bare and loaded schematic ring took four of the line bench's transients, and its devices and three
taps stayed in the matrix of every other run, powered off. The CI budget of the third milestone's repairs
took it out of the bench: the rows judge the extracted ring alone, and the figures above stay those of the
runs named. Without it the line bench took 310 to 334 s of CPU a run (``signoff sim signoff/hipspan.toml
line --corner tt``, three samples, beside four other simulations), against 445 to 530 s a run at tt, ss and
ff in a CI run on the same day with eight simulations at once, which is not a like-for-like load. tt sample
1's highest frequency moved from 979.0 to 976.9 MHz.
