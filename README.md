# hipspan

hipspan is a clock generator for a system on chip, built in SKY130 at 1.8 V (±5%, −40 to 125 °C). It is a
multiplying delay-locked loop that multiplies a 50 MHz reference by N = 8 to 16 and drives 400 to 800 MHz into
250 fF. A ring of an injection multiplexer and four differential delay cells runs at N times the reference, and
once every N cycles the multiplexer passes the clean reference edge in place of the ring's own edge. In that
window it steers 53% of its tail to the reference pair and keeps 47% on the ring's own edge, because the line's
stages carry a displaced edge further than it was injected. The loop tunes the line so that the ring's own edge
arrives together with the reference edge.

The skew between the two edges is measured by a stochastic time-to-digital converter: 31 small arbiters whose
random offsets spread their thresholds over about ±20 ps, so their sum resolves the skew more finely than one gate
delay. A proportional-integral filter drives an 8-bit fine DAC, and a 6-bit coarse DAC sets the band. When the
converter cannot be calibrated, a single large sign arbiter acts as a bang-bang detector.

```
 ref_in -> [refbuf] -> [replica cell] --ref_p/n--> [mux] -> [cell] x4 --fb_p/n--+--> [d2s] -> [outbuf] -> clk_out
              | refclk                                ^ sel                       +--> [d2s] -> [divider] -> sel
              |                                       +---------------------------+--> converter line tap
              +--> converter reference tap, edge gates, shapers, 31 arbiters + sign arbiter, retime flops
                   -> q[31:0] -> [logic: filter, sequencer, band search, calibration, lock detect, registers]
                                 -> fine[7:0] -> [fine DAC]      [coarse DAC] <- coarse[5:0]
```

The logic (rtl/hs_logic.sv) starts the bias, finds the band by counting line cycles against the reference,
pulls in, calibrates the converter's gain and scales the filter, or selects the sign arbiter, and watches
lock. Its ports, sequence and registers are in doc/design.rst.

## Results

Every figure names its run and says whether it comes from the schematic or the model; nothing is extracted
yet. Figures not met are listed in `signoff/pending` with their reason. "Rehearsal" is `bash .ci/run` in a
clean clone of commit 94b2131 with an empty HOME (section CI run below). "sim" is `signoff sim
signoff/hipspan.toml BENCH --corner C` with the bench's own samples, on commit a3b0dac for the loop bench and
5c9bcca for the injection testbench. The CI run of a195a55 (section CI run) gave the same loop figures.

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| range_low | at most 400 MHz | 210.5 to 315.2 MHz over the nine samples (315.2 at ff sample 1) | schematic, line bench, rehearsal |
| range_high | at least 800 MHz | 979.9 to 1,092.4 MHz (979.9 at tt sample 2) | schematic, line bench, rehearsal |
| range_budget_low (own) | at most 330 MHz at ff | 286.6 to 315.2 MHz | schematic, line bench, rehearsal |
| range_budget_high (own) | at least 1,000 MHz at ss | 1,054.5 to 1,074.7 MHz | schematic, line bench, rehearsal |
| band_overlap | at least 16 codes | 24.9 to 82.0 codes (24.9 at ss sample 1) | schematic, line bench, rehearsal |
| line power near 800 MHz (printed) | | 5.39 to 5.43 mW at tt, line with bias and DACs | schematic, line bench, rehearsal |
| tail_spread_top (own) | sigma/mean at most 0.03 | 0.0203, 0.0160 and 0.0243 at tt, ss and ff | schematic, tail bench, 24 seeds, sim |
| fine_share_spread_top (own) | sigma/mean at most 0.05 | 0.0369, 0.0316 and 0.0425 | as tail_spread_top |
| fine_share_spread_bottom (own) | sigma/mean at most 0.05 | 0.0547, 0.0451 and 0.0633, missed at tt and ff (pending) | as tail_spread_top |
| converter_gain | at least 0.2 code/ps | 0.376 to 0.725 code/ps | schematic, stdc bench on the core's edges, rehearsal, five samples a corner |
| converter_monotonic | no reversal | none in the fifteen samples | as converter_gain |
| converter_offset (own) | within 6 ps | -20.4 to 14.2 ps, 13 of 30 figures outside | as converter_gain |
| sign_polarity (own) | no wrong sign at 10 ps | 1 to 6 wrong signs in tt samples 2 and 5, ss samples 1 and 5 and ff sample 2 | as converter_gain |
| injection_share_800, _400 (own) | within 0.5 | see the table below | schematic, injection testbench, sim |
| window rows (own) | 150 to 475 ps (open at 400 MHz to 1100 ps) | tt: open 333.1, close 299.1 ps at 800 MHz, open 958.0, close 297.0 ps at 400 MHz; ss: 235.9, 387.8, 862.4, 384.4 ps; ff: 402.1, 240.2, 1027.2, 238.7 ps | schematic, window bench, rehearsal |
| count_capture, divider_count (own) | no wrong capture, every ratio N | 0 and 0 at tt, ss and ff | schematic, window bench, rehearsal |
| mux_path_800, mux_path_400 (own) | at most 4 ps | 4.85 and 32.32 ps at tt, 11.35 and 16.80 ps at ss, 6.78 and 32.46 ps at ff | schematic, mux_path bench, rehearsal |
| lock_typical | locked | locked in both samples (codes 87 to 88 and 117 to 118) | schematic with the stand-in line, loop bench settling run at calibration's gains, sim |
| lock_corners | locked | locked in all six samples, on two adjacent codes each (107 to 108 and 99 to 100 at ss, 126 to 127 and 70 to 71 at ff) | as lock_typical |
| deterministic_jitter | at most 20 ps | 12.13 ps at tt sample 1, 12.39 and 10.35 ps at ss, 13.56 and 16.91 ps at ff; none at tt sample 2, where the run left its start code by 3 codes | schematic, loop bench transistor run, sim |
| start_in_lock (own) | at most 2 codes | 2 and 3 codes at tt, 1 and 1 at ss, 2 and 1 at ff | as deterministic_jitter |
| period_deviation (own) | at most 4 ps | 1.00 and 1.38 ps at tt, 1.97 and 1.41 ps at ss, 4.01 and 6.62 ps at ff | as deterministic_jitter |
| bias_disturbance (own) | at most 0.5 mV | 0.226 and 0.239 mV at tt, 0.145 and 0.144 mV at ss, 0.329 and 0.271 mV at ff | as deterministic_jitter |
| loop_count, loop_sign (own) | no error | none in the six runs | as deterministic_jitter |
| core_offset (own) | within 6 ps | -1.14 and -9.50 ps at tt, -10.24 and -14.35 ps at ss, -1.52 and -7.10 ps at ff | schematic, loop bench held pre-runs, sim |
| power | at most 12 mW | 9.433 and 9.570 mW at tt, analog core only | as deterministic_jitter |
| model_vs_transistors | at most 20% | none at tt (the co-simulated filter skips one update, cycle 13 in sample 1 and 39 in sample 2), 4.00 and 0.37% at ss, 33.33 and 8.70% at ff | model against the settling run, loop bench, sim |
| loop_bandwidth | 0.5 to 2.5 MHz | 1.40 to 1.95 MHz in five samples, 25 MHz at ff sample 2 (share -0.933 at N = 8) | model, model bench, rehearsal |
| phase_margin | at least 55 deg | 66.83 to 80.96 deg | model, model bench, rehearsal |
| model_vs_linear_bandwidth, _margin | at most 10%, 5 deg | 0.14 to 0.49%, 0.01 to 0.02 deg | model, model bench, rehearsal |
| lock_time_stochastic | at most 25 us | 18.24 to 20.18 us in five samples, 40 us at ff sample 2 | model with the logic in Icarus, model bench, rehearsal |
| lock_time_fallback | at most 25 us | 11.10 to 22.14 us at tt sample 2, ss sample 1 and ff sample 1, 40 us in the other three | as lock_time_stochastic |
| logic_bench, logic_cases | no failure, at least 6 cases | 2 of 15 cases fail (injection_stochastic, drift_n8_fallback) | RTL around the model's plant, logic bench, rehearsal |
| logic_reset | no unknown bit | 0 of 281 bits | RTL in Icarus, reset bench, rehearsal |
| faults | each caught | divider_wrap_early (count_capture) and logic_sticky_read_clear (registers case) caught; fine_reference_narrow not judged, because lock_time_fallback fails without it | signoff's fault check on patched copies, rehearsal |

The injection share is the part of an injected skew that the ring keeps into the next cycle, at a held
code in the band nearest each frequency (schematic, injection testbench, sim). The offset is the skew that
the ring keeps when the reference is injected on its own edge, which the replaced cycle carries. The last
column is the same testbench with the first loop's multiplexer and the bias before the range budget (design
note "Injection share").

| Corner, sample | share at 800 MHz | share at 400 MHz | offset at 800 MHz (ps) | offset at 400 MHz (ps) | first loop's multiplexer, 800 / 400 MHz |
|---|---|---|---|---|---|
| tt 1 | 0.360 | 0.072 | 5.83 | 62.80 | -0.294 / -1.093 |
| tt 2 | 0.273 | -0.200 | -1.11 | 39.23 | -0.247 / -0.679 |
| ss 1 | 0.141 | 0.318 | -7.35 | 44.43 | -0.373 / -0.497 |
| ss 2 | 0.197 | 0.240 | -6.04 | 41.61 | -0.440 / -0.282 |
| ff 1 | 0.015 | 0.213 | -1.95 | 195.39 | -1.050 / -1.571 |
| ff 2 | -0.137 | -0.013 | -13.24 | 178.77 | -0.881 / -1.136 |

The share depends on the band. The loop bench's held pre-runs keep 0.30 to 0.44 at tt and ss and -0.003
and 0.043 at ff, where sample 2 needs band 30 for 800 MHz against 36 in sample 1 (sim). A first fit to the
last three held skews read -0.82 to -1.15 at ff sample 2, which was the wobble of settled skews read to a
ps or two (design note "Settling run at the calibrated gains").

### Drawn blocks

hs_delay_cell, hs_mux and hs_ring are drawn in Magic by the scripts in layout/ (`make layout`) from the kit's
devices, with hand-drawn wires, in one row frame of 20 um: rails on met1, the bias straps vcn, vfn and vbp on
met3 across every cell, and the differential signal on two adjacent met2 tracks that meet by abutment. The
ring places the multiplexer and four delay cells in a row and returns the fourth cell's outputs to the
multiplexer's feedback inputs on a met4 pair, crossed at its end (design notes "Delay cell layout" and "Ring
layout"). Pairs are interdigitated (ABBA) and loads common centroid, with dummies. signoff/hipspan_drawn.toml
judges them (signoff run of the drawn configuration on commit 515701e):

| Cell | Size (um) | Area (um2) | Wiring (fF, extracted) | DRC (KLayout and Magic) | LVS |
|---|---|---|---|---|---|
| hs_delay_cell | 8.8 x 20.0 | 181 | 44.2 | 0 | match |
| hs_mux | 25.2 x 20.0 | 504 | 135.9 | 0 | match |
| hs_ring | 62.4 x 20.0 | 1,248 | 317.5 | 0 | match |

The ring's nodes carry 10.5 to 20.4 fF of wiring against the 32 fF that the schematic estimated, and the
extracted line runs at 0.66 to 0.80 of its bare schematic at the lowest code and 0.74 to 0.85 at the highest.
Every bench of signoff/hipspan.toml simulates the extracted ring, multiplexer and delay cell (capacitance
only), with the other blocks as schematics. The drawn configuration's rows (the delay cell's delay into its
next stage at the lowest and highest code, and the ring's free-running frequency at both ends) are met on the
schematics of the bias, the DACs and the taps in their benches, and stay open until those are drawn. The
layout fault delay_cell_open_drain leaves one output strip of the delay cell open and is caught by LVS.

![ring layout](doc/ring_layout.png)

### Deterministic jitter

The first loop's dj_ps of 31 to 63 ps came first from the period after the falling reference edge, which the
multiplexer's drain switches removed (design note "Falling reference edge"), and then from the replaced
cycle, 23 to 32 ps short with the converter's mid scale 6 to 29 ps late in the core. With the kept feedback
share the replaced cycle is 6 to 16 ps long, the converter's mid scale in the core lies at -1.1 to -14.4 ps,
and dj_ps reads 10.35 to 16.91 ps in five samples, within the limit (sim). It has no figure at tt sample 2,
because that transistor run left its start code by three codes, so the row stays listed. The attempts are in the
design note "Deterministic jitter attempts".

At N = 8 the injected edge lands 39 to 195 ps late at 400 MHz (the injection testbench's offset). The design
note "Multiplexer path difference" traces it to both pairs loading the outputs in the window while the window
closes on the output crossing. From the held pre-runs at N = 8, the loop would lock with the replaced cycle
about 60 ps long (design note "Loop at N = 8").

### Model and logic

The model (hipspan/model.py) updates once a reference cycle from the blocks that the model bench measures
at the corner and sample: the line over bands, the fine DAC's current at every code, the converter's code
against skew at the 20 ns reference, the window edges, and the injection share at the lock points of N = 8
and N = 16 from two short decks of its own. The plant keeps the share of each cycle's skew, so the open loop
carries 1 / (1 - s z^-1). The filter acts three reference cycles after the skew that caused it, because the
converter's reading is registered on the rising edge before it is used (design note "Filter path from the
falling reference edge"), and calibration sets G Ki to 0.12 within 0.09 to 0.16 and G Kp to 0.125. The logic
bench (hipspan/logic_bench.py) runs hs_logic in Icarus under cocotb around that plant with synthetic blocks,
and the model bench uses the same harness for cold-start lock times at N = 8, 12 and 16. The loop bench fits
the settling run's stand-in, share included, to the core's held pre-runs and compares the model, started from
the settling run's first state, with that run after both phase steps (hipspan/step_compare.py, figure
step_error_pct).

One synthesis of hs_logic with the kit's ss library (`make -C rtl timing`, 20 ns, 5% late derate, no
placement) gives +3.65 ns of setup slack, where the first logic had -7.14 ns on the path from the retimed bits.
The stock OpenROAD flow, which judges the logic's rows, is not built yet.

### CI run

The rehearsal, `bash .ci/run` in a clean clone of commit 94b2131 with an empty HOME, ran the tests (360
passed) and every bench, and ended in SIGNOFF FAIL after 4,007 s of signoff, because its loop bench found no
converter mid scale at tt sample 1 and was then stopped, its injection testbench found no window in three
runs, and the pending list did not yet match. Those were mended in the commits after it and rerun bench by
bench (sim): the loop bench places its held pre-runs either side of the prediction with a third where both
fall on one side, its transistor decks carry the 10 Gohm shunt again, and the injection testbench runs a
48 ns free run with the shunt and a differential kick.

`bash .ci/run` in a clean clone of commit b044d8f with an empty HOME then passed (exit 0): the tests passed
(360), and signoff ended in SIGNOFF OPEN after 3,471 s, with every failing row and the fault
fine_reference_narrow on the pending list and the other two faults caught (fault step 378 s). Its
injection and other figures are those in the tables above, except the loop bench's.

The loop bench then took calibration's gains for the converter gain that its held pre-runs read, and the
stand-in's share without the phase step (design note "Settling run at the calibrated gains"). `bash .ci/run`
in a clean clone of commit a195a55 with an empty HOME passed (exit 0): 369 tests passed, and signoff ended in
SIGNOFF OPEN after 4,571 s of CI (spec 3,950 s, faults 550 s), with lock_corners met in all six samples,
every failing row and the fault fine_reference_narrow on the pending list, and the other two faults caught.
Its loop figures equal the sim runs of a3b0dac in the table above. No other simulation ran beside it. The
later commit changes the README and the pending list's wording, and adds the pending rows injection_time and
model_time, which name no check of signoff.

### CPU time

CPU a run in the CI run of a195a55, against the plan's share:

| Bench | Runs | CPU a run | Plan |
|---|---|---|---|
| loop | 6 | 2,511 to 3,456 s in all (cpu_s), of which held pre-runs 717 to 1,001 s, settling run 753 to 1,019 s, transistor run 586 to 958 s | 50 min, chain 45 min |
| stdc | 15 | 410 to 572 s | 6 min |
| line | 9 | 68 to 92 s | 5 min |
| window | 3 | 63 to 76 s | 4 min |
| mux_path | 3 | 50 to 68 s | |
| injection | 6 | 171 to 300 s | 3 min |
| model | 6 | 220 to 364 s | 5 min |
| logic | 1 | 177 s | 5 min with reset and flow |
| reset | 1 | 0.5 s | |
| faults | 3 | 550 s of wall time for the step | 40 min for four |

The stdc bench runs over its share in twelve of fifteen runs (pending row stdc_time), the injection testbench in
four of six (injection_time), the model bench in two of six (model_time), and the loop bench in both ff
runs (loop_time). CPU time on this
machine varies two- to threefold with its load. The tail bench, added after that run, took 0.5 to 1.4 s of CPU a run in
``signoff sim`` at tt, ss and ff (72 runs).

### Loop at N = 8

`make loop_n8` (tt sample 1, schematic, commit 62ed21d, outside CI) no longer swings: its held pre-runs settle
at every code (ratios 0.15 to 0.40 a cycle). They settle at 87, 134 and 17 ps of skew at codes 210, 202 and
225 with the converter at 31 throughout, because the injected edge lands about 66 to 75 ps late at 400 MHz,
so the bench found no converter mid scale and gave no lock code. The held pre-runs' placement changed after
that run, and the N = 8 run was not repeated (design note "Loop at N = 8").

## Use

The project needs the `signoff` command, which judges every row of the specification over corners and
mismatch. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`.

On a fresh machine, the main job (the transistor loop at the typical corner, both mismatch samples) is

```
make setup loop
```

It runs the two samples side by side. Each runs two line probes and a free-running core pre-run, then two
held-code core pre-runs side by side, then the settling run and the ten transistor cycles side by side, every
ngspice run on one thread. One sample took 52 minutes on a loaded eight-core machine (tt sample 1, a hand run
of the loop bench with signoff's seed and start-up file). The tests are

```
make setup test
```

`make setup` installs the packages that the project imports (numpy, pytest and cocotb from PyPI, make and g++
from Debian) and fails if a tool that comes with the machine (ngspice, Verilator, Icarus, Yosys, signoff) is
missing.

| Target | What it runs |
|---|---|
| `make cosim` | the filter's co-simulation library (Verilator, through ngspice's d_cosim) |
| `make layout` | the drawn blocks (hs_delay_cell, hs_mux, hs_ring) from the Magic scripts in layout/, written to build/layout as .mag and .gds |
| `make line`, `stdc`, `window`, `mux_path`, `injection`, `model` | one bench at `CORNER=tt` (or `ss`, `ff`) with its samples |
| `make logic`, `make reset` | the logic bench around the model and the reset test, in Icarus |
| `make lint`, `make synth` | Verilator -Wall on every module, and Yosys synthesis of hs_logic with no latch |
| `make loop_n8` | the loop bench at N = 8 (400 MHz) at `CORNER=tt`, both samples (not in CI; figures in section Loop at N = 8) |
| `make tail_spread` | the tail current spread of the bias, both DACs and the cells' tails over 24 fixed seeds, at `CORNER=tt`, with the mean and sigma of each figure; CI judges the same bench in rows tail_spread_top and fine_share_spread_bottom and _top |
| `make signoff` | every check of signoff/hipspan.toml |
| `make plots` | the PNG plots in `doc/` from run folders; needs matplotlib, which the project does not install |

`bash .ci/run` installs what it uses, builds, draws the layouts, runs the tests and signs off every
configuration in `signoff/`: signoff/hipspan.toml (every row of the specification, with the drawn blocks
extracted) and signoff/hipspan_drawn.toml (DRC, LVS and one row on each drawn block, with the layout fault).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a leaf block, and hs_ring, the drawn ring |
| layout/ | the Magic Tcl scripts that draw hs_delay_cell, hs_mux and hs_ring, and the row frame they share |
| netlists/ | the parents (line, converter, core), netlists of leaf blocks, and the ring's schematic with its estimated wire loads |
| benches/ | the block benches as plain ngspice decks, the behavioural stand-ins, the reset testbench and the logic bench's Verilog top |
| rtl/ | the logic in SystemVerilog (filter, sequencer, band search, calibration, lock detect, registers) and the filter's co-simulation wrapper |
| hipspan/ | the loop bench driver, the model and its bench, the cocotb harness and logic bench, and the measurement code |
| tests/ | pytest tests, test inputs in tests/cases, deliberate faults in tests/faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design notes, the design review and plots |
