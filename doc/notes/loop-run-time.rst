Run time of the transistor loop
===============================

The whole core on transistors has about 1,300 MOSFETs. Twenty nanoseconds of it at tt took 85 s of transient
analysis on one thread (1,514 accepted and 559 rejected time points, 7,870 iterations, two thirds of it in
device evaluation). The 80 reference cycles of the loop run would take about two hours, four times the
30 minutes that a loop run may take. Device bypass cut the 20 ns to 52 s and the KLU solver saved nothing.

A settling run with the line and divider as analog behavioural stages (tanh stages with a code-controlled time
constant) was tried next. It was only 1.2 times faster, because every transistor of the converter is still
evaluated at each of the small steps that the 800 MHz edges force, and it would have run for 54 minutes.

Fix: the loop run is split as the specification allows. The settling run keeps the reference path, bias,
DACs and converter on transistors and the filter in co-simulation, and replaces the line and divider with an
event-driven stand-in (``benches/behavioural/hs_osc_b.v``) fitted to the transistor line and divider at the
corner. Its edges reach the circuit through bridges, so the analog steps follow the converter's own edges.
Ten reference cycles on transistors alone, started at the settled code, follow it.

Two co-simulation faults were met on the way. ngspice 45 crashed (signal 11, in ngspice itself) whenever a
Verilator and an Icarus co-simulation were in one run, so the settling run compiles the filter's source and
the stand-in together for Icarus. Icarus cannot step back when ngspice rejects a time step, and its shim
prints a time-reversal message and goes on. The inputs it then applies late are the filter's clock and data,
which are stable by then, so these messages are counted and not treated as failures.

The probe of the line reloaded the kit's models at every ``reset`` (about 25 s each), so it changes the code
sources with ``alter`` instead.

The settling deck's step limit of 100 ps was tried at 200 and 400 ps on a four-cycle copy of the settling
deck of ff sample 1 (105 ns, hand runs of ngspice at the same time, commit 085bc41). It took 105.7, 95.9 and
102.6 s of CPU at 100, 200 and 400 ps. Those runs lacked signoff's start-up file, so the kit's models ran
without its compatibility mode, and their popcounts were not compared. A gain of 9% at most was not worth a
change of the deck, and the limit stays at 100 ps.
