Fault: fine reference ten times too wide
========================================

``tests/faults/fine_reference_ratio.patch`` types the width of ``xfine_ref`` in hs_bias ten times too wide.
It was the first fault aimed at a model row. Written against the first cut of hs_bias (w = 0.42 um,
l = 0.53 um), it saturated the fine DAC and moved no row at tt sample 2 with the model bench of that time,
so it stayed out of the configuration as a listed miss.

The fine reference has since been resized (w = 4.45 um, l = 1.59 um), and the patch no longer applied. It
now sets w = 44.5 um, the same decimal slip on the present device, and was rerun on the model bench at tt
(``signoff sim signoff/hipspan.toml model --corner tt -j 2`` in a copy with the patch applied, schematic).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt 1 without
     - tt 1 with
     - tt 2 without
     - tt 2 with
   * - fine DAC full scale at band 32 (uA)
     - 70.48
     - 360.95
     - 68.25
     - 357.78
   * - skew per fine code at N = 8, 12, 16 (ps)
     - 4.00, 3.34, 2.92
     - 27.12, 16.93, 11.65
     - 4.04, 3.54, 2.93
     - 30.75, 17.04, 11.96
   * - bandwidth_mhz (row loop_bandwidth, 0.5 to 2.5)
     - 1.3844
     - 12.4370
     - 1.4842
     - 2.8537
   * - phase_margin_deg (at least 55)
     - 84.49
     - 71.10
     - 83.79
     - 77.43
   * - lock_bangbang_us (at most 25)
     - 12.50
     - 12.62
     - 11.60
     - 11.42

With a fine step of 12 to 31 ps, calibration's secant over one code either side reads G at 0.47 to 0.70 of
the small-signal slope that the loop sees at the converter's centre, so the calibrated loop runs fast. N = 8
sets the figure in both samples (12.44 and 2.85 MHz). The slip therefore moves loop_bandwidth at tt in both
samples. ss and ff were not run under it.

It is not in the configuration, because as a fault it would rerun the model bench at six more corner
samples. At the 136 and 146 s of CPU of the tt runs under this slip, that is about 15 CPU-minutes beside the
16 to 21 of fine_reference_narrow.
