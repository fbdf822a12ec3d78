Range budget on the loaded schematic
====================================

The line must run under 330 MHz at ff with both codes at zero and over 1.0 GHz at ss with both codes at full
scale, in every mismatch sample, on the schematic with its estimated wire loads. The margin stands for the
drawn ring, which may run at 0.45 to 0.8 of its bare schematic. The rows range_budget_low (ff) and
range_budget_high (ss) hold the line bench's fmin_mhz and fmax_mhz to it, three samples each. The previous
netlists (design note "Line frequency spread under mismatch", attempt 2) reached 877.9 MHz at tt sample 2 and
954.0 MHz at ss, and started at 368.1 MHz at ff sample 1.

The coarse DAC's base current sets the bottom band and the base plus 63 units the top band. The line's
frequency goes about as the 0.6 to 0.75 power of its tail current, so the budget needs a current ratio of
about 7 from band 0 to band 63 at fine code 255, where the previous netlists had 79 to 16 units. The base is
now 10 units and the unit carries 1.3 times its former current, which puts band 0 at 0.81 of its former
current and band 63 at 1.20 times. A larger unit widens the bands in fine codes, so the fine reference gets
a fixed floor that raises the fine share at the low bands, where the band overlap is least, and the fine DAC
takes a smaller share of the tracking part, which lowers the skew per fine code at 800 MHz.

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - Now
   * - coarse DAC reference in hs_bias (4 segments in series, W = 1.06, L = 1 um)
     - 20 in parallel, 26.5 uA
     - 26 in parallel, 34.5 uA
   * - coarse DAC base current
     - 16 units
     - 10 units
   * - coarse DAC units and reference (source, cascode)
     - W = 5, L = 2 and 1 um
     - W = 10, L = 4 and 2 um
   * - fine reference floor in hs_bias (gate on the constant-gm core)
     - none
     - 4 segments in series, 2 in parallel, W = 1.06, L = 1 um, about 2.7 uA at tt
   * - fine DAC reference units (W = 8, L = 4 and 2 um)
     - 64
     - 75

The coarse units have five times the first cut's W/L for 6.5 times its current. Their area was raised
fourfold at the same W/L because the step error at the carries of bits 3 to 5 set the least overlap (see
attempt 2). The fine reference device itself is unchanged.

Results
-------

``signoff sim signoff/hipspan.toml line --corner C -j 2`` at tt, ss and ff, three samples each, schematic,
commit 003a5b5:

.. list-table::
   :header-rows: 1

   * - Corner and sample
     - fmin (MHz)
     - fmax (MHz)
     - overlap (codes)
     - skew at 400 MHz (ps/code)
     - skew at 800 MHz (ps/code)
     - line power near 800 MHz (mW)
     - CPU (s)
   * - tt, 1
     - 224.7
     - 1014.9
     - 85.3
     - 4.08
     - 3.37
     - 5.364
     - 66
   * - tt, 2
     - 210.2
     - 978.6
     - 79.4
     - 3.83
     - 3.30
     - 5.353
     - 67
   * - tt, 3
     - 215.9
     - 1008.6
     - 80.2
     - 4.01
     - 3.01
     - 5.341
     - 76
   * - ss, 1
     - 245.6
     - 1075.3
     - 37.1
     - 3.43
     - 3.39
     - 5.102
     - 61
   * - ss, 2
     - 234.4
     - 1050.5
     - 54.8
     - 3.57
     - 3.53
     - 5.083
     - 62
   * - ss, 3
     - 245.7
     - 1074.4
     - 39.0
     - 3.43
     - 3.38
     - 5.064
     - 53
   * - ff, 1
     - 313.2
     - 1100.3
     - 70.4
     - 5.69
     - 2.48
     - 4.396
     - 63
   * - ff, 2
     - 287.2
     - 1050.1
     - 35.1
     - 4.32
     - 1.77
     - 4.478
     - 76
   * - ff, 3
     - 294.3
     - 1079.9
     - 59.4
     - 5.12
     - 2.34
     - 4.528
     - 66

range_budget_low (313.2 MHz at ff against 330) and range_budget_high (1050.1 MHz at ss against 1000) are
met in every sample, and so are range_low, range_high and band_overlap at every corner. The skew per fine
code stays within 6 ps at 400 MHz (5.69 ps at ff sample 1 at most) and 4 ps at 800 MHz (3.53 ps at ss
sample 2). The bare ring runs at 312 to 449 MHz at code 0 and 1544 to 1693 MHz at full scale, so the loaded
line runs at 0.65 to 0.70 of its bare form at the bottom and 0.63 to 0.66 at the top.

Power is the line's own supply (bias, both DACs, multiplexer and four cells, without the taps and the
bench's replica of the reference buffer), averaged over whole periods in the band used at 800 MHz, at the
fine code interpolated to 800 MHz from that band's edges (line.power_800_mw, with its frequency as
line.power_800_at_mhz). The same bench on the netlists of commit ff5e589 gave 5.252 to 5.301 mW at tt,
4.974 to 5.030 mW at ss and 4.235 to 4.408 mW at ff, so the line draws about 0.07 mW more at tt. The whole
loop drew 9.36 mW at tt in the CI run of e6ecabe, which would put it near 9.43 mW against 12.

Band table
----------

The bands at 400 and 800 MHz (the band whose midpoint is nearest, with its step to the next band and its
fine range), from the same runs and from the previous netlists run with the same bench:

.. list-table::
   :header-rows: 1

   * - Corner
     - Netlist
     - band at 400 MHz
     - step at 400 MHz (MHz)
     - codes a band at 400 MHz
     - band at 800 MHz
     - step at 800 MHz (MHz)
     - codes a band at 800 MHz
   * - tt
     - previous
     - 11 to 12
     - 10.3 to 10.6
     - 126 to 130
     - 53 to 55
     - 8.1
     - 67 to 69
   * - tt
     - now
     - 11 to 13
     - 13.0 to 14.3
     - 161 to 173
     - 44 to 47
     - 10.6 to 10.8
     - 95 to 98
   * - ss
     - previous
     - 7 to 8
     - 12.3 to 13.7
     - 160 to 185
     - 44 to 46
     - 8.4 to 9.1
     - 78 to 88
   * - ss
     - now
     - 8 to 9
     - 15.6 to 16.4
     - 194 to 214
     - 37 to 39
     - 11.4 to 11.5
     - 111 to 118
   * - ff
     - previous
     - 1 to 3
     - 14.4 to 15.7
     - 147 to 158
     - 39 to 43
     - 6.7 to 8.3
     - 53 to 69
   * - ff
     - now
     - 3 to 5
     - 17.6 to 20.5
     - 176 to 211
     - 33 to 37
     - 9.3 to 10.1
     - 84 to 102

A coarse code is now 25 to 35% more Hz and a band 20 to 46% more fine codes wide. At N = 8 a band spans up
to 214 of the 255 fine codes, where the plants of the logic bench span 125 to 165.

Benches that hold fixed codes move with the table. At tt without mismatch and fine code 100 (the line bench's
deck, schematic), coarse 12 runs at 405.0 MHz and coarse 44 and 45 at 794.2 and 805.0 MHz, while coarse 8,
10, 54 and 58 now run at 348.2, 376.9, 898.5 and 938.4 MHz.

Tail current spread
-------------------

``make tail_spread CORNER=C`` (24 seeds, schematic) on the same netlists:

.. list-table::
   :header-rows: 1

   * - Corner
     - tail sigma, code 0
     - tail sigma, top code
     - fine share, band 0 (mean, sigma)
     - fine share, band 63 (mean, sigma)
     - bias and DAC supply at the top code
   * - tt
     - 4.29 %
     - 2.54 %
     - 9.43 %, 6.07 %
     - 4.48 %, 4.10 %
     - 645 uA
   * - ss
     - 3.40 %
     - 1.96 %
     - 8.63 %, 5.00 %
     - 4.06 %, 3.51 %
     - 686 uA
   * - ff
     - 5.08 %
     - 3.05 %
     - 10.67 %, 7.02 %
     - 4.88 %, 4.73 %
     - 641 uA

The tail current spread at the top code meets the plan's 3% at tt and ss and is 3.05% at ff, where a sigma
from 24 seeds is itself uncertain by about 15%. The fine share spread is 5.0 to 7.0% at band 0, over the
plan's 5% at tt and ff, because the floor adds its own error where it is the larger part of the fine
reference. At band 63 it is 3.5 to 4.7%.

Other benches
-------------

The model bench fits its line from the same cells, so it was run on the design above (``signoff sim
signoff/hipspan.toml model --corner C -j 2``, two samples a corner, schematic and model, commit 195bac7):
loop bandwidth 1.26 to 1.45 MHz, phase margin 83.9 to 84.7 deg, lock_time_stochastic 18.6 to 20.7 us and
lock_time_fallback 10.8 to 12.3 us at tt, ss and ff, every row met. With the fault fine_reference_narrow
applied, the line bench gave an overlap of -438 to -426 codes at tt and the model bench 40 us for both lock
times at ff, so the fault is still caught. The loop, stdc, window and mux_path benches were not rerun.

Attempts
--------

Every attempt was judged with the line bench (``signoff sim signoff/hipspan.toml line --corner C -j 2``,
schematic) and, for fmin and fmax alone, with a copy of the bench that runs only band 0 at fine code 0 and
band 63 at fine code 255 (4 s of CPU a sample, the same figures as the bench). A change of the netlist draws
other mismatch values, so the samples of two attempts are not the same devices.

1. Coarse DAC reference 24 columns (unit 1.2 times), base 11 units (commit 0b5e828). fmin 300.6 to 321.3 MHz
   at ff, fmax 1024.2 to 1040.5 MHz at ss, but the least overlap fell to 23.8 codes at ss sample 1 (pair 7
   and 8, the carry into bit 3) from 69.8, with 59.8 at ff and 89.5 at tt. Skew at 800 MHz 3.57 to 3.84 ps
   at ss.
2. The coarse units at four times the area (commit a644a2e). Overlap 29.6 to 53.8 codes at ss, 51.9 at ff
   and 90.3 at tt, but the skew at 800 MHz reached 3.93 ps at ss sample 2, because the overlap at 400 MHz
   and the skew at 800 MHz both follow the fine share. fmin 320.5 MHz at ff and fmax 1025.9 MHz at ss.
3. The floor in the fine reference and 75 fine reference units (attempt 2 with these changes, not
   committed). At ss the overlap rose to 50.8 to 67.1 codes and the skew at 800 MHz fell to 3.40 to 3.55 ps,
   but fmax fell to 1009.1 MHz at ss.
4. Reference 25 columns and base 10 units (not committed). fmin 303.5 MHz at ff, fmax 1025.5 MHz at ss,
   overlap 43.7 codes at ss and 47.6 at ff, skew at 400 MHz 5.57 ps at ff.
5. Reference 26 columns (commit 686e5e0), the design above. Its fmin and fmax have about 5% margin each.
6. The floor as 8 segments in series and 4 in parallel, the same current at four times the area (attempt 5
   with this change, not committed). The fine share sigma at band 0 fell to 5.31, 4.34 and 6.14% at tt, ss
   and ff, within the uncertainty of the sigma, while the line bench's samples came out at 21.8 codes of
   overlap at ss and 5.98 ps a code at 400 MHz at ff. Not taken.
7. The replica half cell in hs_bias at 1/2 of a delay cell instead of 1/4 (attempt 5 with this change, not
   committed), after the run with six samples below. At ff the overlap was 50.5 to 61.9 codes in samples 1
   to 3 and -12.6 codes in sample 4, fmin 315.2 MHz at most. At ss the overlap fell to 30.3 codes and the
   skew at 800 MHz rose to 3.72 ps. Not taken, because it did not cure sample 4 and it changes the replica
   loop that every bench shares.

Open: the fine sensitivity of the ring in rare samples
------------------------------------------------------

The rows judge three samples. Run with six (``--samples 6``, schematic, the design above), ff sample 4 gave
fmin 353.6 MHz, 1124.7 MHz at the top and an overlap of -178 codes, with a fine range of 13 MHz a band
against 27 MHz in sample 1, and ss sample 4 gave 4.14 ps a code at 800 MHz. The previous netlists run with
six samples at ff gave no such sample (overlap 58.8 to 118.7 codes, fmin 336.5 to 368.1 MHz).

An operating point of ff sample 4 (the bench's deck with its own start-up file, band 0) has the same DAC and
bias currents as sample 1 within 1%, but the replica's fine device carries 3.74 uA at fine code 255 against
1.80 uA in sample 1, where its share of a cell's fine tail is about 2.1 uA. The fine tails sit in weak
inversion (vfn is 0.33 V at fine code 0 at ff), so a threshold error of a few mV moves their current by
tens of percent, and the replica's fine device (W = 1, L = 0.3 um) is the smallest of them. The swing that
the replica sets then follows the fine code differently from the ring. The cure is to run the fine tails
and the replica's fine device at a higher overdrive, which changes hs_delay_cell and the fine share, and is
left open.
