Co-simulation drops filter inputs above bit 31
==============================================

The filter's co-simulation top has one 59-bit input vector. With the shim that ngspice ships for Verilator,
the clock (bit 32) never reached the model and every output stayed at zero. The shim builds its bit masks as
``1 << n`` on an int, so every bit above 31 lands on the wrong bit. It also frees the Verilator context when
set-up returns.

Fix: ``rtl/Makefile`` builds the library itself from a copy of the shim in which the masks are 64-bit and the
context lives for the whole run. The build fails if any of the old patterns is left in the copy. The test
``tests/test_filter.py`` drives popcounts through the co-simulated filter and checks the integrator exactly.
