Operating point of the DAC references
=====================================

Failure: with the fine DAC scaled to four times its current and its reference resistor (res_xhigh_po, W =
1.41 um) shortened to match, the tail spread testbench (``benches/tail_spread.sp``, ``op`` after each code
change) settled at tt with the fine DAC's ``ibias`` at 93 V and its source gate at -1716 V at coarse code 63
and fine code 255. The supply current of the bias and DACs read 4.9 mA, and vfn fell from 0.78 to 0.62 V.
Other seeds gave the same kind of solution at one code or another (1 to 3 of 24 seeds at tt), and at ss
without mismatch. ngspice reported no convergence failure.

Cause: the kit's xhigh_po model scales the body resistance by a factor that falls with the voltage across it
and turns negative beyond about 130 V for this geometry. The reference branch therefore has a second,
unphysical solution far outside the supply, and a new operating point after a code change can land on it.
The line bench computes a fresh operating point at every code, so it can read a band edge from this
solution. This is the likely cause of the band that ran at its fine-code-0 frequency at fine code 255 in
attempt 1 of the design note "Line frequency spread under mismatch".

Fix: the drop between the source gate and the cascode gate of both DACs is now an nfet_01v8 with its gate at
vdd, working as a triode resistor (W = 0.84 um, L = 0.5 um in the coarse DAC, L = 0.8 um in the fine DAC).
Transistor models have no such branch. The testbench now voids every figure of a run in which a DAC
reference node leaves the supply range. With the nfet drop, every seed of the testbench settled inside the
supply at tt (24 seeds, ``make tail_spread``, schematic). The cascode gate sits at 0.47, 0.39 and 0.53 V in
the coarse DAC and at 0.48, 0.37 and 0.55 V in the fine DAC at tt, ss and ff at the top code (schematic, no
mismatch), against 0.43, 0.39, 0.49 V and 0.24, 0.28, 0.22 V before.
