Converter reversals at ss
=========================

Failure: at the 20 ns reference the stdc bench reads one reversal in ss samples 1 and 2, at both line
frequencies and at the same step of the sweep, from 8 to 10 ps (21 to 20 and 29 to 27 codes at 400 MHz).
tt has none in five samples, and ff none in its first two (``signoff sim signoff/hipspan.toml stdc``,
schematic).

Cause: the integration error of the transient. A reversal in the same step of two samples with different
mismatch draws follows the stimulus, which sets the time steps, and not the devices. signoff's own deck of
ss sample 1 was rerun by hand up to the 400 MHz point at 12 ps (the same draw, ``SPICE_USERINIT_DIR`` at
signoff's start-up file):

.. list-table::
   :header-rows: 1

   * - Run
     - Codes at 2, 4, 6, 8, 10, 12 ps
     - CPU (s)
   * - as in the bench (trtol 1, step limit 1 ns)
     - 14, 19, 19, 21, 20, 24
     - not timed
   * - step limit 200 ps
     - 14, 19, 19, 21, 20, 24
     - 288
   * - trtol 0.3
     - 13, 18, 19, 21, 23, 24
     - 419

The step limit outside the edges does not matter, but a tighter truncation tolerance removes the reversal.
The codes move by one or two near the decision as well, so the bench's own error is about one code (1.5 ps)
at ss with trtol 1.

Fix, not yet taken: trtol 0.3 in the bench costs about 1.46 times the CPU time, about 800 s a run at ss.
The full sweep has not been run with it at any corner, so the bench keeps trtol 1 and the figures of this
note's first paragraph stand.
