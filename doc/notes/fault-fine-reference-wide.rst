Fault: fine reference ten times too wide
========================================

``tests/faults/fine_reference_ratio.patch`` types the width of ``xfine_ref`` in hs_bias ten times too wide.
It was the first fault aimed at a model row. Written against the first cut of hs_bias (w = 0.42 um,
l = 0.53 um), it saturated the fine DAC and moved no row at tt sample 2 with the model bench of that time,
so it stayed out of the configuration as a listed miss.

The fine reference has since been resized (w = 4.45 um, l = 1.59 um), and the patch no longer applied. It
now sets w = 44.5 um, the same decimal slip on the present device, and was rerun on the model bench at tt, ss
and ff (``signoff sim signoff/hipspan.toml model --corner C -j 2`` in a copy of commit 085bc41 with the
patch applied, schematic). The figures without the slip are from the runs in the design note "Fault: fine reference ten
times too narrow".

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner, sample
     - bandwidth_mhz without / with (0.5 to 2.5)
     - lock_bangbang_us without / with (at most 25)
     - Fine DAC full scale with the slip (uA)
     - Skew per fine code at N = 8, 12, 16 with the slip (ps)
   * - tt 1
     - 1.3844 / 12.4370
     - 12.50 / 12.62
     - 360.95
     - 27.12, 16.93, 11.65
   * - tt 2
     - 1.4842 / 2.8537
     - 11.60 / 11.42
     - 357.78
     - 30.75, 17.04, 11.96
   * - ss 1
     - 1.3029 / none
     - 11.28 / 10.54
     - 242.80
     - none, 11.08, 7.34
   * - ss 2
     - 1.4129 / 2.3900
     - 13.82 / 10.72
     - 240.94
     - 21.47, 11.24, 8.54
   * - ff 1
     - 1.7799 / none
     - 10.60 / 40.00
     - 524.52
     - none, 26.62, 19.20
   * - ff 2
     - 1.2296 / 0.9004
     - 12.06 / 40.00
     - 518.39
     - 43.75, 26.24, 18.01

Without the slip the fine DAC's full scale is 68 to 72 uA and a fine code moves the skew by 2.9 to 4.0 ps at
tt. With it, calibration's secant over one code either side reads G at 0.47 to 0.70 of the small-signal
slope at tt, so the calibrated loop runs fast, and N = 8 sets the bandwidth in both tt samples. At ss sample
1 and ff sample 1, more than a quarter of the dither cycles saturate at N = 8 (28 and 100%), so the bench
prints no loop figures there ("none" above). At ff the fallback cold start does not assert lock at one ratio
in each sample (N = 16 and N = 12).

The slip therefore moves loop_bandwidth at tt and lock_time_fallback at ff, both samples each, and neither
row at ss. It is not in the configuration, because as a fault it would rerun the model bench at six more
corner samples. These runs took 134 to 200 s of CPU each, 15.6 CPU-minutes together, beside the 16 to 21 of
fine_reference_narrow.
