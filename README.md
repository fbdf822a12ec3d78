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
clone of commit f61a5a3 (see below). "sim" is `signoff sim signoff/hipspan.toml BENCH --corner C` on the same
netlists, with the bench's own samples unless `--samples 0` is named.

CI_RESULTS_TABLE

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

### CPU time

CPU_TABLE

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
