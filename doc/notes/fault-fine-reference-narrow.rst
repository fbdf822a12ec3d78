Fault: fine reference ten times too narrow
==========================================

The fault ``fine_reference_narrow`` (``tests/faults/fine_reference_narrow.patch``) types the width of
``xfine_ref`` in hs_bias as 0.445 um in place of 4.45 um, a decimal slip that leaves the device legal for the
kit. ``xfine_ref`` mirrors vcn into the fine DAC's reference, so the whole fine range shrinks with it. It is
the model row fault of the project, and it is judged on the row lock_time_fallback (at most 25 us).

Effect
------

The fine DAC's full-scale current at band 32 falls to about a tenth, and the fine range of a band falls
below the step between two bands. At tt sample 1, for example, band 42 spans 690.7 to 718.9 MHz over the
fine codes without the slip and 690.7 to 693.3 MHz with it, while neighbouring bands there lie about 9 MHz
apart. A ratio whose frequency falls between two bands is reached by no code, and a cold start in fallback
does not assert lock at it within the bench's 40 us, which the bench prints as the whole run.

The line, window and converter decks run through as before, so the bench does not fail. Its loop figures
are left unprinted under the slip, because each sample has a ratio that no band reaches or whose
calibration selects fallback. The rows loop_bandwidth, phase_margin and both linearisation rows then read
"not measured", which is not a catch, so none of them is the fault's row. lock_time_stochastic reads 40 us
as well, but it already misses at ff sample 2 without the slip.

Runs
----

Every figure below is from the model bench on the schematic (``signoff sim signoff/hipspan.toml model
--corner C -j 2``), run at commit 085bc41 without the slip and in a copy of it with the patch applied by
``patch -p1``.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 20 24

   * - Corner, sample
     - Fine DAC full scale without / with the slip (uA)
     - lock_bangbang_us without the slip
     - lock_bangbang_us with the slip
     - Ratios with no band under the slip
   * - tt 1
     - 70.48 / 6.19
     - 12.50
     - 40.00
     - 8, 12, 16
   * - tt 2
     - 68.25 / 6.24
     - 11.60
     - 40.00
     - 8, 16
   * - ss 1
     - 72.21 / 5.69
     - 11.28
     - 40.00
     - 8, 12
   * - ss 2
     - 70.28 / 5.73
     - 13.82
     - 40.00
     - 12, 16
   * - ff 1
     - 72.36 / 7.22
     - 10.60
     - 40.00
     - 8, 12
   * - ff 2
     - 69.81 / 7.30
     - 12.06
     - 40.00
     - 8, 12

Under the slip, the fallback cold start asserted lock at 1 of the 18 ratio runs (N = 8 at ss sample 2, at
35.76 us). Of the five ratio runs that a band still reached, the other four did not assert lock within the
run either.

The fault check itself was run once, at commit d550cf9 (``signoff run signoff/hipspan.toml --only faults
-j 2 -v``). It planted the patch in a copy and reran lock_time_fallback alone at the six corner samples, which
read 40 us in every sample, so the row fails under the slip. The same command then started a clean run of
every row of the specification, the loop bench among them, and it was stopped there, so that run printed no
verdict for the check as a whole.

Cost
----

The fault reruns the model bench at the six corner samples. The reruns took 140 to 186 s of CPU each in the
fault check (15.9 CPU-minutes together) and 176 to 227 s in the runs of the table (20.6 CPU-minutes). The
fault check ran them on one core, one after another, in about 16 minutes.
In the CI runs of e6ecabe and 795c85f the whole fault step, with this fault, took 283 and 305 s.

With the injection share in the model
-------------------------------------

In the CI rehearsal of commit 94b2131 signoff's fault check did not judge this slip: lock_time_fallback
already reads 40 us without it at tt sample 1, ss sample 2 and ff sample 2, where the model's plant keeps
the measured injection share, so the row cannot go from pass to fail. The slip is listed as pending
(hipspan:faults:fine_reference_narrow) until lock_time_fallback is met. With the slip applied to the
netlists of the range budget the line bench read an overlap of -438 to -426 codes at tt and the model bench
40 us for both lock times at ff (design note "Range budget on the loaded schematic"), so the slip still
moves the line and the model.

With the fallback pull-in that waits for a second reversal
----------------------------------------------------------

Since commit 93d3745 lock_time_fallback is met without the slip in all six samples, 10.70 to 11.62 us
(``signoff sim signoff/hipspan.toml model --corner tt,ss,ff -j 2``, extracted ring, model with the logic in
Icarus). The model bench was then run on a copy of that commit's tree with the patch applied by ``patch
-p1``, at ff and at tt (``--corner ff -j 2`` and ``--corner tt -j 1``). The drawn ring's fine DAC reaches
20.1 to 21.3 uA under the slip at band 32.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - lock_bangbang_us with the slip
     - lock_stochastic_us with the slip
     - Note
     - CPU (s)
   * - ff 1
     - 17.84
     - 40.00
     - every ratio reached, calibration selects fallback at N = 12
     - 295.0
   * - ff 2
     - 13.40
     - 24.80
     - every ratio reached
     - 311.2
   * - tt 1
     - 40.00
     - 40.00
     - no band reaches 600 MHz (N = 12), which loses lock in both modes
     - 223.0
   * - tt 2
     - none
     - none
     - the bench stops with "no band reaches 400.0 MHz" before its share decks, so both rows read not measured
     - not printed

The slip does not bite at ff, where the bands still overlap under it, and it bites at tt: lock_time_fallback
reads 40 us at tt sample 1 and is not measured at tt sample 2. signoff's fault check reruns the row at all six
samples, so it would now see the row go from met to missed and catch the slip. The fault check itself was not
run. The four model-bench runs above took about 14 CPU-minutes with the stop at tt sample 2.
