# hipspan

hipspan is a clock generator for a system on chip, built in SKY130 at 1.8 V (±5%, −40 to 125 °C). It is a
multiplying delay-locked loop that multiplies a 50 MHz reference by N = 8 to 16 and drives 400 to 800 MHz into
250 fF. A ring of an injection multiplexer and four differential delay cells runs at N times the reference, and
once every N cycles the multiplexer passes the clean reference edge in place of the ring's own edge. The loop
tunes the line so that the ring's own edge arrives together with the reference edge.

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
clone of commit f61a5a3 with an empty HOME (section CI run below). "sim" is `signoff sim signoff/hipspan.toml BENCH --corner C` on the same
netlists, with the bench's own samples unless `--samples 0` is named.

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| range_low | at most 400 MHz | 206.8 to 392.4 MHz over the nine samples (392.4 at ff sample 1) | schematic, line bench, CI run |
| range_high | at least 800 MHz | 745.2 to 1017.1 MHz; 745.2 at tt sample 2 and 790.7 at ff sample 2 miss | schematic, line bench, CI run |
| band_overlap | at least 16 codes | -1.8 to 131.1 codes; -1.8 at ss sample 2 and 12.9 at ss sample 3 miss | schematic, line bench, CI run |
| converter_gain | at least 0.2 code/ps | 0.50 to 0.725 code/ps | schematic, stdc bench at the 20 ns reference, CI run, five samples a corner |
| converter_monotonic | no reversal | one reversal in ss samples 1, 2 and 4 and ff sample 5, none elsewhere | schematic, stdc bench, CI run |
| converter_offset (own) | within 6 ps | -7.5 to 3.0 ps; over 6 ps in tt sample 3, ss sample 3 and ff sample 2 | schematic, stdc bench, CI run |
| sign_polarity (own) | no wrong sign at 10 ps | one wrong sign in ff sample 2, none elsewhere | schematic, stdc bench, CI run |
| window rows (own) | 150 to 475 ps (open at 400 MHz to 1100 ps) | tt: open 310.4, close 327.0 ps at 800 MHz, open 934.9, close 326.7 ps at 400 MHz; ss: 206.5, 425.7, 833.3, 424.9 ps; ff: 385.5, 263.1, 1010.5, 261.9 ps | schematic, window bench, CI run |
| count_capture (own) | no wrong capture | 0 at tt, ss and ff | schematic, window bench, CI run |
| mux_path_800, mux_path_400 (own) | at most 4 ps | 9.3 and 24.8 ps at tt, 17.3 and 16.6 ps at ss, 14.2 and 25.3 ps at ff | schematic, mux_path bench, CI run |
| lock_typical, lock_corners | locked | locked in tt samples 1 and 2, ss samples 1 and 2 and ff sample 1 (codes 97, 79, 104, 132, 110); ff sample 2 did not run (see below) | schematic with the stand-in line, loop bench settling run, CI run |
| deterministic_jitter | at most 20 ps | no figure at tt and ss, whose transistor runs left their start code by 4 to 6 codes; 612.19 ps at ff sample 1; 16.65 and 17.53 ps at tt in transistor runs started nearer lock | schematic, loop bench transistor run, CI run; the tt figures from sim loop with HIPSPAN_LOOP_STAGE=transistor on the multiplexer fix before the divider capture and the two-pre-run prediction were merged |
| start_in_lock (own) | at most 2 codes | 4 to 6 codes at tt and ss, 1 code at ff sample 1 | schematic, loop bench transistor run, CI run |
| period_deviation (own) | at most 4 ps | 3.76 and 4.93 ps at tt, 6.02 and 6.71 ps at ss, 31.43 ps at ff sample 1 | as start_in_lock |
| bias_disturbance (own) | at most 0.5 mV | 0.546 to 0.616 mV at tt and ss, 0.157 mV at ff sample 1 | as start_in_lock |
| loop_count, loop_sign (own) | no error | none in the five runs | as start_in_lock |
| power | at most 12 mW | 8.831 and 8.839 mW at tt, analog core only | as start_in_lock |
| loop_bandwidth | 0.5 to 2.5 MHz | 1.069 to 1.583 MHz; no figure at tt sample 2 and ff sample 2 (no band at N = 16) | model, model bench, CI run |
| phase_margin | at least 55 deg | 84.61 to 85.02 deg; none at tt sample 2 and ff sample 2 | model, model bench, CI run |
| model_vs_linear_bandwidth, _margin | at most 10%, 5 deg | 0.11 to 0.23%, 0.01 to 0.02 deg; none at tt sample 2 and ff sample 2 | model, model bench, CI run |
| lock_time_stochastic | at most 25 us | 18.56 to 19.36 us; 40 us (not locked) at tt sample 2, ss sample 2 and ff sample 2 | model with the logic in Icarus, model bench, CI run |
| lock_time_fallback | at most 25 us | 11.56 to 11.82 us; 40 us at the same three samples | model with the logic in Icarus, model bench, CI run |
| logic_bench, logic_cases | no failure, at least 6 cases | 3 failures in 12 cases | RTL around the model's plant, logic bench, CI run |
| logic_reset | no unknown bit | 0 of 280 bits | RTL in Icarus, reset bench, CI run |


### Deterministic jitter

The first loop's dj_ps of 31 to 63 ps at tt and ss came from one period, the one that ends about 1.75 ns
after the falling reference edge, which was 23 to 35 ps short in every reference cycle. The multiplexer's
reference pair had no tail current while the window was closed, so its tail node followed one output and
each reference edge moved that load to the other output (design note "Falling reference edge"). Drain
switches on both input pairs of the multiplexer remove it, and the coarse reference is 3% larger for the
4.1% that they cost. In the sim transistor runs at tt no period after the falling edge moves by more than
2 ps, and dj_ps reads 16.65 and 17.53 ps. What remains is the replaced cycle (8 to 13 ps short, which holds
the multiplexer path difference of about 9 ps and the converter's offset) and the period in which the
window opens (4.4 to 4.9 ps). The attempts are in the design note "Deterministic jitter attempts".

### Model and logic

The model (hipspan/model.py) updates once a reference cycle from the blocks that the model bench measures
at the corner and sample: the line over bands, the fine DAC's current at every code, the converter's code
against skew at the 20 ns reference, and the window edges. The logic bench (hipspan/logic_bench.py) runs
hs_logic in Icarus under cocotb around that plant with synthetic blocks, and the model bench uses the same
harness for cold-start lock times at N = 8, 12 and 16. At tt sample 2 the line tops near 750 MHz, so N = 16
has no band and the model rows of that sample are missed with the line's range rows.

### CI run

`bash .ci/run` in a clean clone of commit f61a5a3, with an empty HOME, took 106 minutes on eight cores
(730 CPU-minutes), against the plan's 90 minutes and 650 CPU-minutes. The tests passed (229). The line and
stdc benches took the first 35 minutes, the six loop runs the next 60, and the fault step the last 12. The
loop run at ff sample 2 found no operating point in its first core pre-run and stalled in ngspice's
transient operating point, so it was ended by hand after 40 minutes. The run ended in SIGNOFF FAIL for two
reasons: the rows that this run alone had to give (lock_corners, loop_count and loop_sign at ff sample 2),
and the fault fine_tail_width, whose row (lock_time_stochastic) fails without it too. Every other failing
row was on the pending list.

After that run the loop bench's transistor decks got a 100 Gohm shunt at every node, which made the ff
sample 2 deck's operating point converge (design note "Operating point of the core at ff sample 2"),
sign_polarity is judged at every corner, the pending list follows the run's figures (range_low is met), and
fine_tail_width is out of the configuration until its row is met. The whole CI run was not repeated after
these changes, so the loop at ff sample 2 has not run with the shunt beyond its first pre-run.

### CPU time

| Bench | Runs | CPU a run in the CI run | Plan |
|---|---|---|---|
| loop | 6 | settling run 1,387 to 1,645 s and transistor run 1,025 to 1,418 s side by side, after two to four core pre-runs and two line probes of a few minutes each | 50 min |
| stdc | 15 | 562 to 758 s | 6 min |
| line | 9 | 667 to 916 s | 5 min |
| window | 3 | 128 to 176 s | 4 min |
| mux_path | 3 | 126 to 171 s | |
| model | 6 | 276 to 464 s | 5 min |
| logic | 1 | 549 s | 5 min with reset and flow |
| reset | 1 | 1.2 s | |


## Use

The project needs the `signoff` command, which judges every row of the specification over corners and
mismatch. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`.

On a fresh machine, the main job (the transistor loop at the typical corner, both mismatch samples) is

```
make setup loop
```

It runs the two samples side by side, each with two single-threaded ngspice runs after four short core
pre-runs, and takes about 45 minutes on eight cores. The tests are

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
