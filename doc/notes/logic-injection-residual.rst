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

Attempt 10 was the design until the following ones. Its bench run (18:16 UTC) left N = 8 at +0.2 band phase
8 slow and six lanes in fallback (N = 8 at -0.2 and +0.2, N = 16 at +0.2, +0.6 twice and -0.6) in automatic
mode, and three slow lanes (N = 8 at +0.2, -0.8 and -1.0) in forced fallback. Traces of every one of them gave
two causes.

- The anchor was off toward the side that the flags stepped to. At N = 16, +0.2 band, phase 8 the counted
  code was 166 and the lock code about 181, so the flags stopped at 190, 9 codes fast. Their slips were
  explained by the offset and dropped, and at 36 ps a cycle the phase did not reach the window within the 256
  cycles. At N = 8, -0.2 band, phase 3 the code stopped 5 codes slow, with slips 80 cycles apart.
- In forced fallback, the trim's band move (code 197 of band 4 to code 122 of band 5 at N = 8, +0.2 band,
  phase 8) left the code 17 codes fast. The first pull-in cycle still read the old band's sign, the second the
  new one, so a false reversal ended pull-in after two cycles. The filter then needed more than 64 cycles of
  equal signs to walk 17 codes, and the loss of lock restarted the sequence. The design note "False reversal
  after a jump of the codes" gives the fix.

Further attempts. The bench runs are ``python3 -m hipspan.logic_bench injection_stochastic
injection_fallback`` (RTL with the model). The pull-in lengths come from a debug job of the harness (not in
the repository) that read the sequencer's state in the 200 lanes of ``injection_stochastic``, and a length
over 256 cycles is a lane in fallback.

11. The stale first reading not used for a reversal, and each 16 cycles held at the flag range move the anchor
    8 codes toward the code, twice at most (18:19 UTC): forced fallback passes, and automatic mode has none
    slow and two in fallback (N = 16 at +0.6 band phase 14 and -0.6 band phase 19). Fourteen lanes took over
    220 cycles of pull-in, the longest within the limit 255. In the failing lanes the window caught the
    reference with the code 34 and 32 codes off the lock code, and stepping back one code a cycle ran past
    the limit.
12. As 11, widening after 8 cycles at the limit (18:22 UTC): four lanes over 256 cycles. Not kept.
13. As 11, four slip steps raised to eight (18:21 UTC): six in fallback in automatic mode, two slow in forced
    fallback. Not kept.
14. As 11, with the code set back to the anchor before widening once the window holds the reference for two
    cycles (18:23 UTC): three lanes over 256 cycles. At N = 16, +0.4 band, phase 10 the counted code was 28
    codes below the lock code, so going back to it put the code further off than the catch had.
15. As 11, with only the widening dropped at the catch (18:24 UTC): one lane over 256 cycles, N = 16 at -0.6
    band phase 19. There the widened offset of 36 codes slipped the line 8 cycles apart, such slips always
    count, and the slip search that followed reset the anchor.
16. As 15, with the widening counter cleared by every slip (18:24 UTC): two lanes over 256 cycles. Not kept.
17. As 15, with a flag range of 32 codes and one widening (18:25 UTC): five lanes over 256 cycles. Not kept.
18. As 15, with one widening (18:26 UTC): eight lanes over 256 cycles. Not kept.
19. As 15, with 16 or 8 slip steps for slips closer than 8 or 15 cycles to one of the same sign (18:26 UTC):
    seven lanes over 256 cycles, five of them at N = 8 with 1.0 band. Not kept.
20. As 15, with the 8-cycle gap for a counted slip shortened by one cycle a widening (18:27 UTC): no lane over
    256 cycles, the longest 250, twelve over 220. The bench (18:28 UTC) passes both cases, and the whole bench
    at 18:29 UTC gave lock at 16.26 to 22.34 us in automatic and 9.82 to 22.24 us in forced fallback mode,
    none slow and none in the wrong mode.

Attempt 20 is the design. The whole bench at commit 04f00ae (``python3 -m hipspan.logic_bench``, 18:40
UTC), with the sign after the drop at the catch also withheld in fallback, gave the same lock times in both
cases, and the pull-in probe gave the same longest pull-in of 250 cycles. The margin is small: the longest
pull-in of the case is 6 cycles inside the limit of 256, at N = 16 with 0.4 to 0.8 band, where the slip
steps take about 100 to 150 cycles to bring the code within 10 codes of the lock code.
