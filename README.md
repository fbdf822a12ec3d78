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
yet. Figures not met are listed in `signoff/pending` with their reason. "CI run" is `bash .ci/run` in a clean
clone of commit e6ecabe with an empty HOME (section CI run below). "sim" is `signoff sim signoff/hipspan.toml
BENCH --corner C` on the same netlists, with the bench's own samples.

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| range_low | at most 400 MHz | 253.1 to 368.1 MHz over the nine samples (368.1 at ff sample 1) | schematic, line bench, CI run |
| range_high | at least 800 MHz | 877.9 to 990.9 MHz (877.9 at tt sample 2) | schematic, line bench, CI run |
| band_overlap | at least 16 codes | 69.8 to 123.9 codes (69.8 at ss sample 1) | schematic, line bench, CI run |
| converter_gain | at least 0.2 code/ps | 0.60 to 0.75 code/ps | schematic, stdc bench at the 20 ns reference, CI run, five samples a corner |
| converter_monotonic | no reversal | one reversal in ss samples 1 and 2 and ff sample 5, none elsewhere | schematic, stdc bench at trtol 1, CI run |
| converter_offset (own) | within 6 ps | -7.5 to 3.0 ps; over 6 ps in tt sample 3, ss samples 3 and 4 and ff sample 2 | schematic, stdc bench, CI run |
| sign_polarity (own) | no wrong sign at 10 ps | none in the fifteen samples | schematic, stdc bench, CI run |
| window rows (own) | 150 to 475 ps (open at 400 MHz to 1100 ps) | tt: open 310.4, close 327.0 ps at 800 MHz, open 934.9, close 326.7 ps at 400 MHz; ss: 206.5, 425.7, 833.3, 424.9 ps; ff: 385.5, 263.1, 1010.5, 261.9 ps | schematic, window bench, CI run |
| count_capture, divider_count (own) | no wrong capture, every ratio N | 0 and 0 at tt, ss and ff | schematic, window bench, CI run |
| mux_path_800, mux_path_400 (own) | at most 4 ps | 8.66 and 23.97 ps at tt, 17.98 and 16.86 ps at ss, 14.01 and 21.51 ps at ff | schematic, mux_path bench, CI run |
| lock_typical, lock_corners | locked | locked in all six samples (codes 107 and 74 at tt, 69 and 85 at ss, 133 and 116 at ff) | schematic with the stand-in line, loop bench settling run, CI run |
| deterministic_jitter | at most 20 ps | 29.44 ps at tt sample 1 and 37.17 ps at ss sample 1; none at tt sample 2 and ss sample 2 (left the start code by 3), ff sample 1 (swings between the converter's rails) and ff sample 2 (one cycle at a rail) | schematic, loop bench transistor run, CI run |
| start_in_lock (own) | at most 2 codes | 1 and 3 codes at tt, 0 and 3 at ss, 1 and 1 at ff | as deterministic_jitter |
| period_deviation (own) | at most 4 ps | 1.98 and 2.63 ps at tt, 5.23 and 5.54 ps at ss, 26.11 and 5.72 ps at ff | as deterministic_jitter |
| bias_disturbance (own) | at most 0.5 mV | 0.364 and 0.388 mV at tt, 0.265 and 0.281 mV at ss, 0.117 and 0.120 mV at ff | as deterministic_jitter |
| loop_count, loop_sign (own) | no error | none in the six runs | as deterministic_jitter |
| power | at most 12 mW | 9.360 and 9.362 mW at tt, analog core only | as deterministic_jitter |
| model_vs_transistors | at most 20% | 93.75 and 17.65% at tt, 33.33 and 17.65% at ss, 18.75 and 18.75% at ff | model against the settling run, loop bench, CI run |
| loop_bandwidth | 0.5 to 2.5 MHz | 1.230 to 1.780 MHz | model, model bench, CI run |
| phase_margin | at least 55 deg | 82.71 to 84.94 deg | model, model bench, CI run |
| model_vs_linear_bandwidth, _margin | at most 10%, 5 deg | 0.13 to 0.31%, 0.01 to 0.03 deg | model, model bench, CI run |
| lock_time_stochastic | at most 25 us | 19.04 to 22.26 us, the most at ff sample 2 (N = 16) | model with the logic in Icarus, model bench, CI run |
| lock_time_fallback | at most 25 us | 10.56 to 12.14 us | as lock_time_stochastic |
| logic_bench, logic_cases | no failure, at least 6 cases | no failure in 12 cases | RTL around the model's plant, logic bench, CI run |
| logic_reset | no unknown bit | 0 of 280 bits | RTL in Icarus, reset bench, CI run |
| faults | each caught | divider_wrap_early (count_capture), fine_reference_narrow (lock_time_fallback, 40 us in all six samples) and logic_sticky_read_clear (registers case) caught | signoff's fault check on patched copies, CI run |

### Deterministic jitter

The first loop's dj_ps of 31 to 63 ps at tt and ss came from the period that ends about 1.75 ns after the
falling reference edge. The multiplexer's reference pair had no tail current while the window was closed, so
its tail node followed one output and each reference edge moved that load to the other output (design note
"Falling reference edge"). Drain switches on both input pairs of the multiplexer removed it. The transistor
runs then left their start code, because the lock code was predicted from the free-running core, which does
not see the multiplexer path difference. Two held-code transistor pre-runs with injection now give the
injected lock code. Started there, the transistor run at tt sample 1 stays within one code, and dj_ps is set
by the replaced cycle alone, which is 23 to 28 ps short (31 to 32 ps at ss sample 1): the loop settles where
the converter reads mid scale, 6 to 29 ps of skew in the core in the CI run, and the path difference adds to
it. The attempts are in the design note "Deterministic jitter attempts". At ff and at N = 8 in one tt sample
the injection overshoots, so the skew alternates in sign from cycle to cycle (design notes "Alternating
injection at ff sample 1" and "Loop at N = 8").

### Model and logic

The model (hipspan/model.py) updates once a reference cycle from the blocks that the model bench measures
at the corner and sample: the line over bands, the fine DAC's current at every code, the converter's code
against skew at the 20 ns reference, and the window edges. The logic bench (hipspan/logic_bench.py) runs
hs_logic in Icarus under cocotb around that plant with synthetic blocks, and the model bench uses the same
harness for cold-start lock times at N = 8, 12 and 16. The filter's gains are in steps of 1/256, so that
calibration finds a fitting ki for every accepted G. The loop bench compares the model, started from the
settling run's first state, with that run after both phase steps (hipspan/step_compare.py, figure
step_error_pct).

### CI run

`bash .ci/run` in a clean clone of commit e6ecabe, with an empty HOME, took 70.5 minutes on eight cores
(504 CPU-minutes) and ended in SIGNOFF OPEN: every row that failed is on the pending list, and the three
faults were caught. The tests passed (282). The stdc bench ran first, the six loop runs started 11 to 18
minutes in and each took 43 to 48 minutes, and the line, window, multiplexer path, model, logic and reset
benches filled the cores beside them. The fault step took 283 s. At ff sample 2 four of the transistor decks
found no operating point at the 10 Gohm shunt and converged after the restart at 1e8 (design note
"Operating point of the core at ff sample 2").

The same command in a clean clone of commit 795c85f, which differs from e6ecabe in documents, pending
reasons and a comment of the configuration, took 40.2 minutes (264 CPU-minutes) and ended in SIGNOFF OPEN
with every figure the same (spec/values.csv of both runs compared line by line). Every bench took about half
the CPU time of the first run on the same decks. CPU time on this machine varies with its load, and nothing
else ran beside the second run.

The last CI run is that of commit 16416b1, in which the loop bench also prints ``cpu_s``, the CPU of all its
ngspice runs: 43.0 minutes (287 CPU-minutes), SIGNOFF OPEN, every figure the same again. Commits after it
change only documents.

### CPU time

| Bench | Runs | CPU a run, CI run of e6ecabe | CI run of 16416b1 | Plan |
|---|---|---|---|---|
| loop | 6 | held pre-runs 872 to 1,472 s, settling run with its calibration run 712 to 1,110 s, transistor run 725 to 972 s; each run's chain 43 to 48 min | 1,726 to 2,305 s in all (cpu_s), of which 491 to 793 s, 520 to 615 s and 442 to 583 s; chains 24 to 30 min | 50 min, chain 45 min |
| stdc | 15 | 372 to 533 s | 143 to 239 s | 6 min |
| line | 9 | 77 to 117 s | 47 to 66 s | 5 min |
| window | 3 | 94 to 136 s | 49 to 58 s | 4 min |
| mux_path | 3 | 80 to 95 s | 33 to 41 s | |
| model | 6 | 165 to 247 s | 105 to 139 s | 5 min |
| logic | 1 | 170 s | 101 s | 5 min with reset and flow |
| reset | 1 | 0.7 s | 0.4 s | |
| faults | 3 | 283 s of wall time for the step | 311 s | 40 min for four |

In the run of e6ecabe the loop bench did not yet print its whole CPU, so its line probes and free-running
core pre-runs are missing from that column. The same stdc deck also took 508 s in a loaded sim run and 311 s in a hand run an hour later (design
note "Simulator settings for the stdc bench").

### Loop at N = 8

`make loop_n8` (tt, both samples, schematic, commit 4f5a181, outside CI) locked in both samples in the
settling run (codes 105 and 124) and counted eight line edges in every window of the transistor run with
the right first correction. Sample 2 gave dj_ps 123.14 and period_dev_ps 70.73, because the period before
the replaced one is 69 to 71 ps long. Sample 1 swung between the converter's rails, as ff sample 1 does at
N = 16, and gave no dj_ps. step_error_pct was 142.11 and 22.22, and power 5.41 and 5.50 mW. The whole table
is in the design note "Loop at N = 8". At N = 16 the same rows read as in the table above.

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
| `make line`, `stdc`, `window`, `mux_path`, `model` | one bench at `CORNER=tt` (or `ss`, `ff`) with its samples |
| `make logic`, `make reset` | the logic bench around the model and the reset test, in Icarus |
| `make lint`, `make synth` | Verilator -Wall on every module, and Yosys synthesis of hs_logic with no latch |
| `make loop_n8` | the loop bench at N = 8 (400 MHz) at `CORNER=tt`, both samples (not in CI; figures in section Loop at N = 8) |
| `make tail_spread` | the tail current spread of the bias, both DACs and the cells' tails over 24 fixed seeds, at `CORNER=tt` (not in CI) |
| `make signoff` | every check of signoff/hipspan.toml |
| `make plots` | the PNG plots in `doc/` from run folders; needs matplotlib, which the project does not install |

`bash .ci/run` installs what it uses, builds, runs the tests and signs off every configuration in `signoff/`.
The drawn configuration's limits (signoff/hipspan_drawn.limits.toml) are copied from the lock and have no
configuration of their own until a block is drawn.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a leaf block |
| netlists/ | the parents (line, converter, core), netlists of leaf blocks |
| benches/ | the block benches as plain ngspice decks, the behavioural stand-ins, the reset testbench and the logic bench's Verilog top |
| rtl/ | the logic in SystemVerilog (filter, sequencer, band search, calibration, lock detect, registers) and the filter's co-simulation wrapper |
| hipspan/ | the loop bench driver, the model and its bench, the cocotb harness and logic bench, and the measurement code |
| tests/ | pytest tests, test inputs in tests/cases, deliberate faults in tests/faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design notes, the design review and plots |
