Line first cut
==============

Faults met while the line, its DACs and its bias were built (line bench, tt, ss and ff without mismatch).

``mult`` does not multiply a sky130 device: in the kit's subcircuits it only scales the mismatch. Every
multiplied device is written with both ``mult=N`` and ``m=N``.

The pfet threshold (about 1.0 to 1.1 V) left a stacked-diode cascode no headroom at the DAC outputs. The DACs
use low-voltage cascodes whose gate is set by a drop across a res_xhigh_po.

The fine code first had no effect on the frequency. The replica's fine device at 1/8 scale was 0.5 um wide
and carried 1.8 times its share (narrow-width effect). The replica half cell is now 1/4 of a delay cell.

The tail node sat near 0.3 V at the top bands, so the input pairs of the cell, the multiplexer and the
replica use nfet_01v8_lvt.

The dump switches, biased at the cascode gate to save an inverter a bit, lost about 30% of the switched
current at ss. Each bit has its second inverter again.

MIM decoupling on vcn and vfn made the frequency settle over tens of nanoseconds after a code change. Those
capacitors were removed. vbp keeps its MIM capacitor as the replica amplifier's compensation, and the fine
code still takes about 20 ns to settle after a step from zero to mid scale (seen in the loop bench's pre-run).

In the bench, ``<`` and ``>`` inside an ngspice ``let`` are taken as redirection, which silently broke the
band selection; the bench uses lt, ge and eq. Steps of 70 ps damped the slow bands until one stopped, so the
step is capped at 30 ps. A run that does not oscillate prints no figure, so its rows fail instead of reading
fmin as zero.

Open: the skew per fine code is 4.19 ps at 800 MHz at tt and 4.31 ps at ff, over the 4 ps budget, and
6.90 ps at 400 MHz at ff, over the 6 ps budget. The fine reference mirror (l = 0.53 against the diode's 0.3)
makes the fine share vary from 5.0% (ss) to 9.3% (ff) of the coarse current at band 0. An equal-length mirror
with a constant share would cure that but would break the overlap of the lowest bands, so the fine reference
needs a redesign.
