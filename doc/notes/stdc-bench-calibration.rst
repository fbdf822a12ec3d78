Calibration of the stdc bench's line path
=========================================

Three failures were met while the stdc bench was moved onto the core's driving stages (design note
"Converter on the core's edges"). Each was found on tt without mismatch (``signoff sim signoff/hipspan.toml
stdc --corner tt --samples 0``) or on a hand copy of that deck cut to a few skew points, schematic.

Second transient did not stop
-----------------------------

Failure: the 400 MHz run stopped at its calibration cycle, but the 800 MHz run did not. ngspice printed
"command 'stop' would set breakpoint in the past, ignored" and ran to the end with the first guess of the line
delay, so the sweep was not where the deck placed it.

Cause: ``stop when time = T`` sets a breakpoint, and ngspice checks it against the time of the transient
that has just finished (510 ns), not against the new one.

Fix: ``stop when time > T``, which is a condition checked at every accepted time point and holds in a second
transient as well, followed by ``delete all`` before the run resumes. The stop now falls on the first time
point after T, in the quiet part of the cycle.

Tap waveforms not written
-------------------------

Failure: ``wrdata stdc_taps_$&frequency.txt`` wrote a file called ``stdc_taps_`` and reported that the
variable ``frequency.txt`` does not exist. The control language takes the dot into the name. The deck now names
the two files in an ``if`` on the frequency index.

One calibration left the sweep off
----------------------------------

Failure: with one calibration at cycle -2, where the line edge still lay 117 ps ahead of the reference edge,
the skews measured at the taps were 1.8 to 1.9 ps later than their points (5.77, 7.84, 9.91 and 11.80 ps
against 4, 6, 8 and 10 ps, 400 MHz).

Cause: the line cells and the multiplexer share vcn, vfn and vbp, and the multiplexer's reference pair
switches at the reference edge. Its kick on the bias slows the line cells by about 2 ps when the line edge
comes close to the reference edge, so the line path measured 117 ps away is not the line path at the sweep.

Fix: a second stop at cycle 0, where the first correction has already placed the line edge near zero skew,
measures and corrects again. In a hand run of three points at -10, 0 and 10 ps the measured skews were then
-10.22, -0.07 and 10.31 ps at 400 MHz and -10.08, -0.44 and 10.58 ps at 800 MHz. The remaining stretch (about
3% of the skew) and the spread with the cycle before (up to 0.5 ps) are too large for the skew points to serve
as the axis, so the figures are taken against the skews measured at the taps, and the sweep's end points were
moved out to -21 and +21 ps.
