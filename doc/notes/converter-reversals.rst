Converter reversals at ss
=========================

Failure: at the 20 ns reference the stdc bench reads one reversal in ss samples 1 and 2, at both line
frequencies and at the same step of the sweep, from 8 to 10 ps (21 to 20 and 29 to 27 codes at 400 MHz).
tt has none in five samples, and ff none in its first two (``signoff sim signoff/hipspan.toml stdc``,
schematic).

Cause: the integration error of the transient. A reversal in the same step of two samples with different
mismatch draws follows the stimulus, which sets the time steps, and not the devices. signoff's own decks of
ss samples 1 and 2 were rerun by hand up to the 400 MHz point at 12 ps (the same draws,
``SPICE_USERINIT_DIR`` at signoff's start-up file):

.. list-table::
   :header-rows: 1

   * - Run
     - Codes at 2, 4, 6, 8, 10, 12 ps
     - CPU (s), 18 cycles unless marked
   * - sample 1 as in the bench (trtol 1, step limit 1 ns)
     - 14, 19, 19, 21, 20, 24
     - full run 548
   * - sample 1, step limit 200 ps
     - 14, 19, 19, 21, 20, 24
     - 288
   * - sample 1, trtol 0.3
     - 13, 18, 19, 21, 23, 24
     - 419
   * - sample 2 as in the bench
     - 20, 23, 26, 29, 27, 29
     - full run 525
   * - sample 2, trtol 0.3
     - 20, 21, 24, 28, 29, 29
     - 358

The step limit outside the edges does not matter, but a tighter truncation tolerance removes the reversal.
The codes move by up to two elsewhere in the sweep as well, so the bench's own error at ss with trtol 1 is
up to two codes, about 3 ps, which also reaches the offset figures at ss.

Fix, not yet taken: trtol 0.3 in the bench costs 1.25 to 1.46 times the CPU time, up to about 800 s a run at ss.
The full sweep has not been run with it at any corner, so the bench keeps trtol 1 and the figures of this
note's first paragraph stand.
