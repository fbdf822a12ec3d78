Converter reversals at ss and ff
================================

Failure: at the 20 ns reference the stdc bench read one reversal in ss samples 1 and 2 at both line
frequencies, and in ss sample 4 and ff sample 5 at 400 MHz. Every one of them lies in the same step of the
sweep, from 8 to 10 ps (21 to 20, 29 to 27, 29 to 28 and 24 to 23 codes at 400 MHz). tt had none in five
samples (CI run, ``signoff sim signoff/hipspan.toml stdc``, trtol 1, schematic).

Cause: the integration error of the transient. A reversal in the same step of four samples with different
mismatch draws and at two corners follows the stimulus, which sets the time steps, and not the devices.
signoff's own decks were rerun by hand with the same draws (``SPICE_USERINIT_DIR`` at signoff's start-up
file), either up to the 400 MHz point at 12 ps with the bench's full history or as a probe of four settling
cycles at -20 ps followed by 6, 8, 10 and 12 ps at 400 MHz.

.. list-table::
   :header-rows: 1

   * - Deck
     - Tolerance
     - Codes at 2, 4, 6, 8, 10, 12 ps
     - Iterations
   * - ss sample 1, full history
     - trtol 1 (CI run)
     - 14, 19, 19, 21, 20, 24
     -
   * - ss sample 1, full history
     - trtol 0.5
     - 13, 17, 19, 21, 23, 24
     - 33,141
   * - ss sample 1, full history, step limit 200 ps
     - trtol 1
     - 14, 19, 19, 21, 20, 24
     -
   * - ss sample 1, full history
     - trtol 0.3
     - 13, 18, 19, 21, 23, 24
     -
   * - ss sample 2, full history
     - trtol 1 (CI run)
     - 20, 23, 26, 29, 27, 29
     -
   * - ss sample 2, full history
     - trtol 0.3
     - 20, 21, 24, 28, 29, 29
     -
   * - ss sample 2, full history
     - trtol 0.5
     - 20, 21, 24, 26, 29, 30
     - 33,156
   * - ss sample 2, full history
     - trtol 0.1
     - 20, 21, 25, 28, 29, 29
     - 55,272
   * - ss sample 4, full history
     - trtol 1 (CI run)
     - 24, 25, 28, 29, 28, 30
     -
   * - ss sample 4, full history
     - trtol 0.5
     - 23, 25, 28, 29, 29, 30
     - 33,325
   * - ff sample 5, full history
     - trtol 1 (CI run)
     - 18, 21, 22, 24, 23, 26
     -
   * - ff sample 5, full history
     - trtol 0.5
     - 18, 22, 23, 23, 24, 26
     - 41,627
   * - ff sample 5, probe
     - trtol 1
     - at 6 to 12 ps only: 23, 24, 23, 26
     - 14,281
   * - ff sample 5, probe
     - trtol 0.5
     - at 6 to 12 ps only: 22, 23, 24, 26
     - 17,614
   * - ff sample 5, probe
     - trtol 0.3
     - at 6 to 12 ps only: 22, 23, 24, 26
     - 20,034

The step limit outside the edges does not matter, but a tighter truncation tolerance removes every reversal.
Every full-history deck is monotonic up to 12 ps at 400 MHz at trtol 0.5. The ff sample 5 probe keeps its
reversal at trtol 1 with a short history and loses it at 0.5 and 0.3 on the same deck. Against trtol 0.1 in
ss sample 2, trtol 0.5 is still up to two codes off (26 against 28 at 8 ps, and 13 against 11 at -10 ps),
which is as large as the error of trtol 1, while trtol 0.3 is within one code at the six points where it was
run. At trtol 1 the error also reached the offset figures at ss (ss sample 1 read 3 and 8 at -8 and -6 ps,
against 6 and 7 at trtol 0.5).

The codes at one skew also depend on the cycles before it. The ss sample 4 probe read 26 at 6 ps at both
trtol 1 and 0.3, against 28 in the full sweep. Its first points follow only four settling cycles, and vnb
keeps about 0.62 of its remaining step after each cycle (design note "Converter common-path offset"), so the
probe reads the converter at a vnb that the sweep has already left. A probe can therefore show whether a
tolerance moves a code, but only the full sweep gives the bench's codes.

Fix, not yet taken: trtol 0.3, which costs about 1.40 times the iterations of trtol 1 (ff sample 5 probe,
20,034 against 14,281, design note "Run time of the stdc bench"). trtol 0.5 was tried first at 1.23 times. A
full run of tt sample 1 at trtol 0.5 kept its figures and read no reversal at either frequency, but the ss
sample 2 run above showed that its error is not smaller than that of trtol 1. A full run of tt sample 1 at
trtol 0.3 kept every figure of the CI run (gain 0.65, no reversal, sign threshold -1 ps and offset 1.7 ps at
both frequencies) and read 753.5 s of CPU on a loaded machine. The bench stays at trtol 1, because fifteen
runs at 1.4 times the CPU would push the whole CI run past its time limit while the loop bench still takes
about 85 CPU-minutes a run. converter_monotonic therefore stays pending with the reversals of trtol 1.
