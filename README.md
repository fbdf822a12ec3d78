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
                   -> q[31:0] -> [filter] -> fine[7:0] -> [fine DAC]      [coarse DAC] <- coarse[5:0]
```

## Results

Each figure names the run that made it and whether it comes from the schematic, the model or an extracted
layout. Figures not met are listed in `signoff/pending` with their reason. "CI run" is `bash .ci/run` in a
clean clone of commit 7d2d159, whose benches and cells are those of this commit (the settling run's stand-in
was mended after it, see below). "No mismatch" figures come from `signoff sim signoff/hipspan.toml line
--corner C --samples 0` on this commit's bench.

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| range_low | at most 400 MHz | 259.4 (tt), 288.4 (ss), 352.0 (ff) MHz; 208.7 to 407.5 MHz over the nine samples, 407.5 at ff sample 1 | schematic, line bench, no mismatch, and CI run with three samples a corner |
| range_high | at least 800 MHz | 890.4 (tt), 974.6 (ss), 990.1 (ff) MHz; 750.2 to 1056 MHz over the nine samples, 750.2 at tt sample 2 | schematic, line bench, no mismatch and CI run |
| band_overlap | at least 16 codes | 139.2 (tt), 68.0 (ss), 132.5 (ff); -2.4 to 132.7 over the nine samples, -2.4 at ss sample 2 | schematic, line bench, no mismatch and CI run |
| converter_gain | at least 0.2 code/ps | 0.575 to 0.75 code/ps | schematic, stdc bench, CI run, five samples a corner |
| converter_monotonic | no reversal | one reversal at 400 MHz in ss sample 2 and ff samples 2 and 4, none elsewhere | schematic, stdc bench, CI run |
| sign_polarity (own) | no wrong sign at 10 ps | one wrong sign in sample 2 at every corner, none elsewhere | schematic, stdc bench, CI run |
| window (own) | 150 to 475 ps (open at 400 MHz to 1100 ps) | open 273.6 to 421.1, close 224.3 to 363.8 ps at 800 MHz; open 899 to 1046, close 224.3 to 364.1 ps at 400 MHz | schematic, window bench, CI run at tt, ss, ff |
| lock_typical | locked | locked in both samples: mean error 0.00 and 0.06 codes, fine codes 99/100 and 89/90 (CI run before the stand-in was mended: 0.00 and 0.25) | schematic with the stand-in line, loop bench settling run, `signoff sim ... loop --corner tt` |
| lock_corners | locked at every corner | locked in both samples at tt (0.00, 0.06), ss (0.12, 0.00) and ff (-0.12, 0.06 mean error) | schematic with the stand-in line, loop bench settling run, `signoff sim ... loop --corner C` with the mended stand-in |
| power | at most 12 mW | 8.35 and 8.49 mW at 800 MHz into 250 fF, analog core only | schematic, loop bench transistor run at tt, CI run |
| deterministic_jitter | at most 20 ps | 31.4 and 61.7 (tt), 34.2 and 63.1 (ss), 73.4 and 268.6 ps (ff) | schematic, loop bench transistor run, CI run |
| loop_count (own) | 16 in every window | 16 in all ten windows, every corner and sample | schematic, loop bench transistor run, CI run |
| loop_sign (own) | first correction with the skew | right sign at every corner and sample | schematic, loop bench transistor run, CI run |

The settling run starts one fine code below the predicted lock code with the line 80 ps late, pulls in with the
gains four times higher for eight cycles, takes an 80 ps reference step the other way at cycle 10, and is
judged over its last 32 of 60 cycles. At tt both samples settle with the skew at the converter's own offset
in the core (about +14 ps in sample 1 and +10 ps in sample 2), which is the main part of the deterministic
jitter. At ff sample 2 the transistor run starts about seven codes from lock, so its ten cycles are still
pulling in and its jitter (268.6 ps) is that of the pull-in.

In the CI run the settling run's stand-in stopped after its first select window at ss, because the window
there closes after the next line edge is due (design note "Stand-in stopped at ss"), so both ss samples read
not locked. With the stand-in mended, `signoff sim signoff/hipspan.toml loop --corner ss` locked both samples
(mean error 0.12 and 0.00, codes 84/85 and 76/77), and at tt it kept both locked with the same codes.

At tt the transistor run (ten cycles with every block on transistors, filter in Verilator) took 1,069 and
1,050 s of CPU and the settling run 1,523 and 1,496 s in the CI run, each on one thread. The whole CI run took
4,907 s on eight cores, while other runs shared the machine for its last 20 minutes.
The fine skew per code is 4.06 to 4.31 ps at 800 MHz (ss to ff) and up to 6.90 ps at 400 MHz (ff) without
mismatch, against the plan's budgets of 4 and 6 ps.
The tuning curves are in `doc/line_tuning.png` (no mismatch) and the lock transient in `doc/loop_lock.png`
(settling run at tt, sample 2, from `signoff sim signoff/hipspan.toml loop --corner tt`), both written by
`doc/plots/make_plots.py`.

## Use

The project needs the `signoff` command, which judges every row of the specification over corners and
mismatch. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`.

On a fresh machine, the main job (the transistor loop at the typical corner, both mismatch samples) is

```
make setup loop
```

It runs the two samples side by side, each with two single-threaded ngspice runs, and takes about
40 minutes on eight cores. The tests are

```
make setup test
```

`make setup` installs the packages that the project imports (numpy and pytest from PyPI, make and g++ from
Debian) and fails if a tool that comes with the machine (ngspice, Verilator, Icarus, Yosys, signoff) is
missing.

`make cosim` builds the filter's co-simulation library (Verilator, through ngspice's d_cosim), `make line`,
`make stdc` and `make window` run one block bench (`CORNER=ss` or `ff` for another corner), and
`make signoff` runs every check. `bash .ci/run` installs what it uses, builds, runs the tests and signs off
every configuration in `signoff/`. A whole CI run takes about 80 minutes on eight cores, most of it in the
six split loop runs. `make plots` rewrites the PNG plots in `doc/` from run folders and needs matplotlib,
which the project does not install.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a leaf block |
| netlists/ | the parents (line, converter, core), netlists of leaf blocks |
| benches/ | the block benches as plain ngspice decks, and the behavioural stand-ins |
| rtl/ | the loop filter in SystemVerilog and its co-simulation wrapper |
| hipspan/ | the loop bench driver and the measurement code |
| tests/ | pytest tests, test inputs in tests/cases |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design notes, the design review and plots |
