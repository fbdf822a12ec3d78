Model bench: the lowest band's probe
====================================

Failure
-------

In the CI rehearsal of commit 6461f47 the model bench stopped at tt sample 1 with "the ring ran 2 periods
after 6 ns", so every model row had no value there. The line deck's probe at band 0, fine code 0 ran 24 ns
and reads the frequency from the rising crossings after 6 ns. With the route estimate to the taps the ring
ran at 221 MHz there (4.52 ns a period), and its crossings fell at 5.99, 10.51, 15.01 and 19.53 ns: three after
the read start, where the bench needs four.

Cause and fix
-------------

18 ns of read window hold four crossings at 221 MHz only for some phases. The probe at band 0 now runs 30 ns
(commit 4f752ba), which holds four periods at 200 MHz after the read start whatever the phase. The model
bench at tt (``signoff sim signoff/hipspan.toml model --corner tt``) then gave every figure in both samples,
and the CI run of 9666f5e at every corner. The longer probe also moved the line table at band 0 in the other
samples, and with it the lock points of N = 8 at ff: loop_bandwidth is met in all six samples in that run,
where the rehearsal read 25 MHz at ff sample 1.
