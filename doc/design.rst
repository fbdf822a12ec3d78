hipspan design
==============

hipspan multiplies a 50 MHz reference by N = 8 to 16 in a multiplying delay-locked loop. The ring is the
injection multiplexer and four differential delay cells, so its period is ten stage delays (125 ps a stage at
800 MHz). Once every N line cycles the divider opens the select window and the multiplexer passes the
reference edge in place of the ring's own edge, so phase error never accumulates beyond one reference period.
The stochastic converter compares the replaced ring edge with the reference edge, and the filter tunes the
fine DAC until both arrive together.

The reference reaches the multiplexer through a replica delay cell, so the two multiplexer inputs have the
same swing and slope. Both converter taps see the same load as the line side, which carries three
differential-to-CMOS converters (output, divider, converter tap): the reference side carries the converter tap
and two dummy converters.

Blocks
------

Every analog block is one SPICE subcircuit in ``cells/`` on sky130_fd_pr devices, with junction areas and
estimated wire loads. The blocks with a ``wire`` parameter scale their estimated wire loads by it, so the line
bench can print the bare frequency beside the loaded one. The parents in ``netlists/`` are netlists of leaf
blocks only.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Block
     - Ports
     - Function
   * - hs_refbuf
     - in refclk ref_cp ref_cn vdd vss
     - CMOS input buffer. refclk clocks the logic, the edge-gate resets and the retime flops. ref_cp and
       ref_cn drive the replica delay cell.
   * - hs_delay_cell
     - in_p in_n vcn vfn vbp out_p out_n vdd vss
     - symmetric-load cell with a coarse tail (vcn) and a fine tail (vfn), tails at twice minimum length
   * - hs_mux
     - ref_p ref_n fb_p fb_n sel sel_b vcn vfn vbp out_p out_n vdd vss
     - two input pairs on one symmetric load, tail steered by sel (high selects the reference). Each pair
       reaches the outputs through drain switches on the same select, so the unselected pair is cut from
       the outputs
   * - hs_bias
     - vcn vfn vbp vnb ibias_coarse ibias_fine vdd vss
     - constant-gm reference with start-up, DAC diode loads, replica amplifier for vbp, and vnb (an
       nfet W=2 L=1 diode at 10 uA) for the shapers
   * - hs_dac_coarse
     - c0..c5 iout ibias vdd vss
     - 6-bit binary-weighted cascoded current steering, own input inverters
   * - hs_dac_fine
     - f0..f7 iout ibias vdd vss
     - 8-bit binary-weighted cascoded current steering, reference taken from the coarse current
   * - hs_d2s
     - in_p in_n out vdd vss
     - differential-to-CMOS converter
   * - hs_outbuf
     - in out vdd vss
     - tapered inverters into 250 fF
   * - hs_divider
     - clk n0..n3 inj_en ref sel sel_b valid early late cnt0..cnt3 div vdd vss
     - TSPC divide-by-N counter (N = n + 1) with the select window and the valid, early and late flags.
       cnt0 to cnt3 are held low until the count capture is built.
   * - hs_edge_gate
     - in en rst out vdd vss
     - passes the first rising edge of in while en is high and holds it until the falling edge of rst
   * - hs_shaper
     - in slew out vdd vss
     - current-limited ramp, slew set by vnb
   * - hs_arbiter
     - a b q q_b vdd vss
     - small cross-coupled arbiter; its random offset is its threshold
   * - hs_sign_arbiter
     - a b q q_b vdd vss
     - large arbiter for the bang-bang decision
   * - hs_retime
     - d0..d31 clk q0..q31 vdd vss
     - TSPC flops that sample on the falling edge of clk

.. list-table:: Parents
   :header-rows: 1
   :widths: 18 82

   * - Parent
     - Contents
   * - hs_line
     - hs_bias, both DACs, hs_mux and four hs_delay_cell. fb_p and fb_n are the multiplexer's feedback inputs.
   * - hs_stdc
     - two hs_d2s taps, two hs_edge_gate, two hs_shaper, 31 hs_arbiter, hs_sign_arbiter and hs_retime.
       q0 to q30 are the arbiters and q31 the sign arbiter, high when the reference edge came first.
   * - hs_core
     - hs_refbuf, the replica hs_delay_cell on its own bias filter, hs_line, four hs_d2s with two dummies,
       hs_outbuf, hs_divider and hs_stdc

Filter
------

``rtl/hs_filter.sv`` updates on the rising reference edge with the arbiter outputs that the retime flops
sampled on the falling edge. The error is twice the popcount of the 31 arbiters minus 31 in stochastic mode,
and plus or minus 31 from the sign arbiter in fallback. Outside a valid window the error is +31 when early
is asserted, -31 when late is asserted and zero otherwise. A positive error means that the line edge was
late and raises the fine code.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - integrator
     - 16 bits, ``integ + ki * error``, saturating at 0 and 65535
   * - fine code
     - upper 8 bits of ``integ + kp * error``, saturating
   * - reset
     - synchronous, active low, loads ``preset * 256 + 128``
   * - gains in the loop bench
     - ki = 6, kp = 5, so G Ki = 0.14 and G Kp = 0.12 at G = 3 converter codes a fine code; four times
       higher for the first eight cycles of the settling run

In ngspice the filter is co-simulated through d_cosim. The co-simulation top ``hs_filter_cosim`` has one
59-bit input vector (q, clock, reset, fallback, valid, early, late, hold, preset, ki, kp) and one 29-bit
output vector (fine, integrator, popcount), both given most significant bit first on the instance line.

Timing and control
------------------

The select window opens from the falling line edge before the N-th rising edge and closes from the N-th
rising edge. At 800 MHz both edges are 150 to 475 ps from the replaced edge at the multiplexer inputs. At
400 MHz the open edge cannot meet 475 ps with a fixed delay, so it is held to the multiplexer's own need
instead: at least 150 ps after the previous falling edge and 150 ps before the replaced edge.

Outside the window the reference pair of hs_mux has no tail current and its tail floats. Without the drain
switches, the reference input that is high would hang that tail on one output of the multiplexer, and each
reference edge would move the load to the other output and shift the ring edge under way (design note
"Falling reference edge"). The replica cell switches only at reference edges, so it takes vcn and vbp through
its own filter (20 kohm and about 0.8 pF each) to keep its kicks off the ring's bias. vfn is not filtered,
because its weak diode and the filter together would make the fine DAC settle over about 35 ns.

The arbiters decide within 2 ns of the reference edge, the retime flops sample on the falling reference edge
and the filter updates on the next rising edge, so the code acts two reference cycles after the skew that
caused it.

The logic of the second milestone (sequencer, band search, gain calibration, lock detection and registers)
must also keep these rules, which came from the design review:

- The coarse step is measured in fine codes at start-up. When the fine code reaches a rail in lock, the band
  moves one step and the fine code is shifted by the measured step, not recentred.
- The pull-in step has a cycle limit in stochastic mode. When it expires, fallback is selected and pull-in is
  repeated in fallback.
- The filter is frozen during gain calibration, each dither polarity is held for at least eight cycles, and
  only settled cycles are correlated.
- The divider captures its wrap count on the same line edge as its count, and both are read on the falling
  reference edge. early and late change near the rising reference edge and are read on the falling one too.

Multiplexer path testbench
--------------------------

``benches/mux_path.sp`` measures how much earlier or later the injected edge leaves the multiplexer than the
ring's own edge would, at N = 16 in a band near 800 MHz and at N = 8 in a band near 400 MHz. It runs hs_line
with hs_refbuf and the replica, the core's taps and hs_divider, so the select comes from the divider at its
real timing. A first run holds the reference low after an early pulse, which gives the reference path delay
and the first window, and injection is enabled only after the pulse so that no window holds the ring on a
static reference. A second run places the reference edge on the replaced edge at the multiplexer inputs.
``mux_path_ps`` is the delay from the reference crossing at the multiplexer inputs to the output crossing,
minus the same delay for the ring's own rising edge one period earlier. The input skew that was reached is
printed beside it.

Loop bench
----------

The whole core on transistors runs about two hours for 80 reference cycles, so the loop bench
(``python3 -m hipspan.loop``) uses the split run of the specification. At each corner and mismatch sample it:

1. measures the line alone over the bands at mid fine code and its fine-code slope, with short free-running
   runs;
2. runs the whole transistor core for about 46 ns with the reference held low, which gives the core's own
   frequency, the window edges, the line's levels and edge rate, and the reference path delay. The line
   alone draws other mismatch than the same devices in the core, so the band is moved and the pre-run
   repeated (at most three times) until the predicted lock code lies between 32 and 224;
3. runs the settling run: 60 reference cycles with the reference path, bias, DACs and converter on
   transistors, the line and divider as the event-driven stand-in ``benches/behavioural/hs_osc_b.v`` fitted
   in step 2, and the filter's source co-simulated in Icarus. It starts one fine code below the predicted
   lock code with a phase error of 80 ps. The gains are four times higher for the first eight cycles, as in
   the sequencer's pull-in step, and at cycle 10 the reference steps 80 ps the other way. The lock window
   (the last 32 cycles) starts after the step has been absorbed. The stand-in sends the circuit only the
   last three line periods before each replaced edge, because nothing else in the run reads the line. Two
   short cycles first place the stand-in's events so that its line crossings land where the fit says;
4. runs, side by side with step 3, ten reference cycles with every block on transistors and the filter
   co-simulated through Verilator, started at the predicted lock code with the same phase error, and checks
   the divider's count and the sign of the first correction. A reference pulse that falls 10 ns before the
   first edge clears the converter's gates, so both ramps start from the same precharge as in every later
   cycle.

``locked`` comes from the settling run (schematic with the stand-in). It is 1 when, over the last 32 cycles, the mean converter error
(popcount minus 15.5) is within half a code, the fine code takes at most two adjacent values, and the
integrator has moved at least 64 LSB from its preset. ``dj_ps`` (the peak-to-peak period of the output clock)
and ``power_mw`` come from the transistor run (schematic), after its first four cycles.

The transistor run also writes ``transistor_periods.csv`` in its run folder, one row for every output period
from cycle 4 on:

.. list-table::
   :header-rows: 1

   * - Column
     - Content
   * - end_ns
     - the output rising edge that ends the period
   * - period_ps, deviation_ps
     - the period, and its difference from the median period of the run
   * - after_rise_ns, after_fall_ns
     - time from the last rising and the last falling edge of refclk to the end of the period
   * - replaced
     - 1 for the replaced cycle. The injected edge reaches the line taps half a period after it passes the
       multiplexer, so the replaced cycle ends on the first line rising edge more than half a line period
       after each reference edge at the multiplexer inputs, plus the output path delay.

``period_dev_ps`` is the largest deviation from the median of any period outside the replaced cycles.
``bias_move_mv`` is the largest movement of vcn, vfn or vbp at a reference edge, taken as the change of the
net's one-period mean in the 3 ns after the edge against the period that ends 0.1 ns before it. The
one-period mean cancels the ring's own ripple, and its change is what moves the ring's phase. Falling edges
count, and rising edges count in the cycles where the fine code did not change, because a code step moves
vfn on purpose. The logic's own
power is not in ``power_mw``, because the filter runs in co-simulation.
