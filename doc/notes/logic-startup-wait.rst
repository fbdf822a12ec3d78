Band search on a line that has not started
==========================================

The sequencer started the band search a fixed 50 cycles (1 us) after reset. A line that starts later, as the
start-up row allows, gives no capture, so the search's first bit read too slow and kept the upper half of
the bands. In the logic bench with the line still for 100 cycles the search had already begun, and in the
review's runs N = 8 sat in band 24 and never locked within 100 us, while N = 12 with the line starting at
cycle 75 ended in fallback (RTL with the model).

Fix: the search starts after eight cycles in a row that each count at least four line cycles from the
divider's capture (the line runs above 200 MHz in any band). After 200 cycles without them the logic raises
``bias_restart`` for one cycle and waits again. A write with the resume bit still skips the wait.

Run: ``python3 -m hipspan.logic_bench startup_still`` (RTL with the model), line still from power-up. The
band first moved at cycle 147 at N = 8 and 12 and at cycle 146 at N = 16, 41 phases of the first bit after
eight running cycles, and the lock output rose at 18.96, 19.04 and 19.48 us in the bands of the model's lock
point. With the line still for 250 cycles at N = 16 the bias was restarted once and the lock output rose at
22.56 us. On a running line the search now starts about 1 us sooner, and the start-up case locked at 16.98 us.

``bias_restart`` is a new output of ``hs_logic``. hs_bias has no restart input yet, so the port is left open
until the start-up bench defines what the constant-gm reference needs.
