Pull-in from a band off
=======================

The logic bench's injection cases set the line 0.2 to 1.0 band off its target in the first cycle with
injection on, as if the search had ended that far off, at N = 8 (6 ps a code) and N = 16 (4 ps a code), 20
start phases each way, and expect lock within 25 us and no fallback in automatic mode. A band is 69 codes at
N = 16 and about 93 at N = 8, so the skew of one cycle is 280 to 560 ps, more than the window's 300 ps. The
edge then stays outside the window, nothing is injected, and the flags give only the side of the reference
period on which the window lies.

Attempts, each run as ``python3 -m hipspan.logic_bench injection_stochastic injection_fallback`` (RTL with
the model, 200 lanes a case):

1. Flag steps held within 24 codes of the counted code: 59 slow and 71 in fallback in automatic mode, 62
   slow in forced fallback. The 24 codes cannot reach a lock code a band away.
2. A slip (a reference cycle with more or fewer than N line cycles) sets the step direction for the next 32
   cycles: 40 slow and 97 in fallback, 46 slow and 5 in the wrong mode in forced fallback. The code settles
   into a limit cycle of about 20 codes around the frequency, whose slips never stop, so the flags never get
   to walk the phase in.
3. Each slip steps the code for four cycles, the flags take over after 32 cycles without a slip, and slips
   that the flags' own offset explains are not counted: 1 slow and 10 in fallback, 4 slow and 1 in the wrong
   mode in forced fallback.
4. As 3, with a slip counted only after two more of one sign than of the other (against capture jitter near
   the reference edge): 6 slow and 18 in fallback, 18 slow in forced fallback. Not kept.
5. As 3, with the 256-cycle pull-in limit counting valid cycles only: 6 slow and 1 in fallback, but the
   converter stuck at 31 then locked in fallback at 27.6 us (N = 16) and 29.8 us (N = 12), beyond 25 us.
   Not kept, and the limit stays at 256 cycles of any kind.

6. As 3, with a slip dropped when the opposite one follows in the next cycle: 3 slow and 13 in fallback in
   automatic mode, but ``band_search_n8``, which passed without slips, then had 4 lanes in fallback.
7. As 6, with slips counted only after 32 cycles without a valid cycle, so that a pull-in that starts near
   the lock code never uses them: ``band_search_n8`` passes again, and ``injection_stochastic`` has 20 slow
   and 24 in fallback, nearly all at N = 8 with 0.6 to 1.0 band.

Attempt 7 was the design until the following ones, because the band search cases cover the normal start. The lanes left slow or in
fallback are large residuals at N = 8, where catching the frequency and then the phase takes more than the
256 cycles of the pull-in limit. Attempt 3 had left at most 16 of the 400 injection lanes missing, but also
14 of the 400 lanes of ``band_search_n8``.

A traced lane of attempt 7 (forced fallback, N = 8, line 1.0 band fast, phase 3) showed the cause. Pull-in
started at code 178 of band 4, while the line needed about code 35 of it. The flags walked the code up to its
limit of 24 codes above the anchor, so every fast slip counted as explained by that offset and was dropped. An
edge that drifted through the window gave one valid cycle about every 30 cycles, and each of them restarted
the 32 cycles without a valid one that a slip needs. The code circled between 177 and 203 until the 25 us limit.

Further attempts, run as before (``python3 -m hipspan.logic_bench injection_stochastic injection_fallback``,
RTL with the model, 200 lanes a case, on the gains of 1/256):

8. A valid cycle resets the slip counters only when the cycle before it was valid too: 5 slow and 16 in
   fallback in automatic mode, 16 slow in forced fallback.
9. As 8, with every slip counted: 4 slow and 15 in fallback in automatic mode, 4 slow and 1 in the wrong mode
   in forced fallback, ``band_search_n8`` still passing. Thirteen of the lanes in fallback were at N = 16. A
   traced one (0.4 band fast, phase 1) had the frequency right and its edge late outside the window, and the
   slips of its own phase walk kept the flags from stepping until the pull-in limit expired.
10. As 8, with the rule for explained slips kept, but slips closer than 8 cycles always counted. The 24 codes
    of the flags' offset slip the line once in 13 cycles or more, so closer slips come from the line's own
    frequency: 1 slow and 6 in fallback in automatic mode, 3 slow in forced fallback.

Attempt 10 is the design. The lanes left are listed in the bench's output. The six in fallback in automatic
mode are at 0.2 to 0.6 band, where they were before attempt 8 too.
