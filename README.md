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

Every figure names its run and says whether it comes from the model, the schematic or an extracted layout.
The ring (hs_ring: the multiplexer and four delay cells with their routes) and the replica delay cell are
simulated from their extracted layouts (capacitance only) in every bench; the other blocks are schematics.
Figures not met are listed in `signoff/pending` with their reason. "CI run" is `bash .ci/run` in a clean
clone of commit 2331115 with an empty HOME (section CI run below), which passed: SIGNOFF OPEN and SIGNOFF
PASS. Its figures of the line, stdc, tail, window, mux_path, injection, model and logic benches equal those of
the CI run of ec1ce1e.

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| range_low | at most 400 MHz | 221.5 to 303.7 MHz over the nine samples (303.7 at ff sample 1) | extracted ring, line bench, CI run |
| range_high | at least 800 MHz | 976.9 to 1,125.4 MHz (976.9 at tt sample 1) | extracted ring, line bench, CI run |
| range_budget_low (own) | at most 330 MHz at ff | 290.6 to 303.7 MHz | extracted ring, line bench, CI run |
| range_budget_high (own) | at least 1,000 MHz at ss | 1,073.2 to 1,125.4 MHz | extracted ring, line bench, CI run |
| band_overlap | at least 16 codes | 85.1 to 133.7 codes (85.1 at ss sample 3) | extracted ring, line bench, CI run |
| line power near 800 MHz (printed) | | 4.11 to 4.31 mW at tt, line with bias and DACs | extracted ring, line bench, CI run |
| tail_spread_top (own) | sigma/mean at most 0.03 | 0.0221, 0.0180 and 0.0257 at tt, ss and ff | schematic, tail bench, 24 seeds, CI run |
| fine_share_spread_top (own) | sigma/mean at most 0.05 | 0.0333 to 0.0453 | as tail_spread_top |
| fine_share_spread_bottom (own) | sigma/mean at most 0.05 | 0.0547, 0.0453 and 0.0632 at tt, ss and ff, missed at tt and ff (pending) | as tail_spread_top |
| converter_gain | at least 0.2 code/ps | 0.251 to 0.775 code/ps | stdc bench on the core's edges, extracted delay cells, CI run, five samples a corner |
| converter_monotonic | no reversal | none in the fifteen samples | as converter_gain |
| converter_offset (own) | within 6 ps | -21.8 to 12.2 ps, 14 of 29 figures outside, none at ff sample 2 and 400 MHz | as converter_gain |
| sign_polarity (own) | no wrong sign at 10 ps | 1 to 4 wrong signs in tt samples 2 and 5, ss samples 2, 4 and 5 and ff sample 2 | as converter_gain |
| injection_share_800, _400 (own) | within 0.5 | 0.025 to 0.388 at 800 MHz, 0.083 to 0.207 at 400 MHz; see the table below | extracted ring, injection testbench, CI run |
| window rows (own) | 150 to 475 ps (open at 400 MHz to 1100 ps) | tt: open 316.7, close 313.2 ps at 800 MHz, open 941.8, close 311.0 ps at 400 MHz; ss: 215.3, 405.5, 842.2, 402.2 ps; ff: 389.3, 252.4, 1014.3, 251.1 ps | schematic, window bench, CI run |
| count_capture, divider_count (own) | no wrong capture, every ratio N | 0 and 0 at tt, ss and ff | schematic, window bench, CI run |
| mux_path_800, mux_path_400 (own) | at most 4 ps | 4.40 and 114.39 ps at tt, 24.20 and 23.06 ps at ss, 4.90 and 100.44 ps at ff | extracted ring, mux_path bench, CI run |
| lock_typical | locked | both tt samples locked (codes 150 and 68) | extracted ring, loop bench settling run at calibration's gains, CI run |
| lock_corners | locked | all six samples locked: at ss codes 127 and 57, at ff 108 and 199 | as lock_typical |
| deterministic_jitter | at most 20 ps | 8.07 and 18.00 ps at tt, 11.31 and 33.35 ps at ss, 28.06 and 32.66 ps at ff (pending) | extracted ring, loop bench transistor run, CI run |
| deterministic_jitter_slow_extracted (stretch) | at most 8 ps at ss | 11.31 and 33.35 ps | as deterministic_jitter |
| start_in_lock (own) | at most 2 codes | 1 code in five samples, 0 at ss sample 2 | as deterministic_jitter |
| period_deviation (own) | at most 4 ps | 1.80 and 1.57 ps at tt, 0.85 and 1.02 ps at ss, 7.27 and 7.32 ps at ff (pending) | as deterministic_jitter |
| bias_disturbance (own) | at most 0.5 mV | 0.364 and 0.476 mV at tt, 0.350 and 0.792 mV at ss, 0.512 and 0.494 mV at ff (pending) | as deterministic_jitter |
| loop_count, loop_sign (own) | no error | none in the six runs | as deterministic_jitter |
| core_offset (own) | within 6 ps | 9.89 and 18.71 ps at tt, 2.39 and 17.05 ps at ss, 14.76 and 18.78 ps at ff (pending) | extracted ring, loop bench held pre-runs, CI run |
| power | at most 12 mW | 8.149 and 8.079 mW at tt, analog core only | as deterministic_jitter |
| model_vs_transistors | at most 20% | 4.40 and 9.38% at tt, 2.78 and 4.55% at ss, 118.52 and 18.10% at ff (pending) | model against the settling run, loop bench, CI run |
| loop_bandwidth | 0.5 to 2.5 MHz | 1.38 to 1.99 MHz in all six samples | model, model bench, CI run |
| phase_margin | at least 55 deg | 71.38 to 77.91 deg | model, model bench, CI run |
| model_vs_linear_bandwidth, _margin | at most 10%, 5 deg | 0.21 to 0.53%, 0.01 to 0.02 deg | model, model bench, CI run |
| lock_time_stochastic | at most 25 us | 17.28 to 19.08 us in all six samples | model with the logic in Icarus, model bench, CI run |
| lock_time_fallback | at most 25 us | 10.70 to 11.62 us in all six samples | as lock_time_stochastic |
| logic_bench, logic_cases | no failure, at least 6 cases | 0 of 15 cases fail | RTL around the model's plant, logic bench, CI run |
| logic_reset | no unknown bit | 0 of 281 bits | RTL in Icarus, reset bench, CI run |
| faults | each caught | divider_wrap_early (count_capture), fine_reference_narrow (lock_time_fallback) and logic_sticky_read_clear (registers case) caught | signoff's fault check on patched copies, CI run |

The injection share is the part of an injected skew that the ring keeps into the next cycle, with the code
held at the loop's lock band and code, which the injection testbench finds by its own probe as the band search
would (extracted ring, injection testbench, CI run). The offset is the skew that the ring keeps when the
reference is injected on its own edge, which the replaced cycle carries.

| Corner, sample | 800 MHz: band, code | share | offset (ps) | 400 MHz: band, code | share | offset (ps) |
|---|---|---|---|---|---|---|
| tt 1 | 45, 163 | 0.358 | -0.46 | 11, 156 | 0.089 | 98.67 |
| tt 2 | 43, 159 | 0.388 | -2.50 | 10, 176 | 0.162 | 99.59 |
| ss 1 | 37, 135 | 0.095 | -9.12 | 7, 82 | 0.207 | 68.54 |
| ss 2 | 35, 161 | 0.129 | -12.95 | 6, 113 | 0.200 | 63.97 |
| ff 1 | 40, 121 | 0.025 | -20.08 | 6, 95 | 0.083 | 136.09 |
| ff 2 | 39, 140 | 0.096 | -22.05 | 6, 98 | 0.158 | 131.22 |

The loop bench's held pre-runs, fitted together, keep 0.48 and 0.36 at tt, 0.22 and 0.30 at ss and 0.07 and
0.10 at ff (loop bench, extracted ring, CI run; tt sample 2 over four held runs in band 44). The two benches
hold the code at different points and read the share from different edges.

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
extracted line ran at 0.66 to 0.80 of its bare schematic at the lowest code and 0.74 to 0.85 at the highest
(line bench of the milestone 3 rehearsal; the bench no longer runs the schematic ring, to save CI time).
Every bench of signoff/hipspan.toml simulates the extracted ring, multiplexer and delay cell (capacitance
only), with the other blocks as schematics. The routes outside the ring are estimates until the core is
drawn: 32 fF from the replica to the ring's reference inputs, and 15 fF from the ring's outputs to the taps,
so that both converter inputs carry one load.

The drawn configuration's benches hold only drawn cells: the ring and the delay cell make their bias in the
bench from kit devices at the sizes of hs_bias and both DACs, with the same constant-gm reference, and the
ring drives the input stages of its three taps (design note "Bias in the drawn blocks' benches"). Its rows
are judged on the extracted blocks (no mismatch, CI run):

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| ring_range_low | at most 400 MHz | 242.35 | 299.50 | 293.02 |
| ring_range_high | at least 800 MHz | 1,052.48 | 1,150.63 | 1,084.22 |
| ring_budget_low, _high (own) | at most 330 MHz at ff, at least 1,000 MHz at ss | | 1,150.63 | 293.02 |
| cell_delay_high (own) | at most 100 ps | 85.65 | 78.43 | 85.87 |
| cell_delay_low (own) | at least 250 ps | 344.08 | 266.05 | 375.35 |
| cell_delay_budget_low (own) | at least 303 ps at ff | | | 375.35 |

The layout fault delay_cell_open_drain leaves one output strip of the delay cell open and is caught by LVS.

![ring layout](doc/ring_layout.png)

### Deterministic jitter

The first loop's dj_ps of 31 to 63 ps came first from the period after the falling reference edge, which the
multiplexer's drain switches removed (design note "Falling reference edge"), and then from the replaced
cycle, 23 to 32 ps short with the converter's mid scale 6 to 29 ps late in the core. On the extracted ring it
read 8.07 to 33.35 ps in the CI run of 2331115, with the converter's middle in the core 2.4 to 18.8 ps late
and a reference edge moving vcn or vfn by up to 0.792 mV. With 0.4 pF on vcn and vfn in hs_bias (design note
"Bias disturbance on the drawn ring") dj_ps reads 8.66 and 9.52 ps at tt, 3.96 and 3.65 ps at ss and 17.35 and
13.16 ps at ff, the converter's middle in the core lies at -3.6 to 7.9 ps and the bias moves by at most
0.407 mV (loop bench, CI run). The capacitors also changed the mismatch draws of every device after them, so
the fall is not shown to be theirs alone. At ff the replaced cycle still sets dj_ps and the period deviation
(7.71 and 5.58 ps against 4, pending). The earlier attempts are in the design note "Deterministic jitter
attempts".

At N = 8 the injected edge lands 64.0 to 136.1 ps late at 400 MHz (the injection testbench's offset at the
lock point above). The design note "Multiplexer path difference" traces it to both pairs loading the outputs
in the window while the window closes on the output crossing. `make loop_n8` finds no converter middle at
N = 8 (section Loop at N = 8).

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

The loop bench fits one injection share and the settled skew of each held pre-run together, by least squares
over every held cycle after the phase step, and holds every code for eight more cycles where the share comes
out above 0.6. Calibration's emulation reads the popcount where the skew lies in the cycles 5 to 8 of each
dither hold that hs_gain_cal correlates (design note "Held pre-runs: one share and both settled skews fitted
together"). In the logic, fallback pull-in ends at the second sign reversal in one run of valid cycles,
because with a positive share a slipped edge crosses zero on its own far from lock; the stochastic pull-in
limit is 384 cycles; and a band move in lock scales the measured coarse step by the bands between (design
notes "Fallback pull-in with a positive injection share", "Stochastic pull-in limit with three cycles of
delay" and "Coarse step at N = 8 where the trim cannot move").

One synthesis of hs_logic with the kit's ss library (`make -C rtl timing`, 20 ns, 5% late derate, no
placement) gives +3.64 ns of setup slack, where the first logic had -7.14 ns on the path from the retimed bits.
The stock OpenROAD flow, which judges the logic's rows, is not built yet.

### CI run

`bash .ci/run` in a clean clone of commit 2331115 with an empty HOME, on eight cores with nothing else
running, passed in 5,826 s (97 minutes): the tests (439 passed), signoff/hipspan.toml in SIGNOFF OPEN after
5,804 s of CI (specification step 5,146 s, every failing item on the pending list; fault step 608 s, all
three faults caught) and signoff/hipspan_drawn.toml in SIGNOFF PASS in 22 s. All six loop chains locked
(settling-run lock codes 150 and 68 at tt, 127 and 57 at ss, 108 and 199 at ff) with no count or sign error
and took 2,531 to 3,330 s (chain_wall_s), within the 60-minute time-out; ff sample 2, which started last,
waited for slots for its probes, third pre-run and third held pre-run and took the longest. tt sample 2
ran a fourth held pre-run (code 65), because its held cycles reached no lower than 13.95 ps, less than a
code below the converter's middle at 18.57 ps (design note "Held pre-runs on one side of the converter's
range"); it locked, and its transistor run read dj_ps 18.00 ps. The run misses the 70 minutes that the
repairs of the third milestone aim at (pending row ci_time).

In earlier runs on the same loop bench, `bash .ci/run` of commit 0e39178 lost both tt chains to the
kernel's out-of-memory killer, with about twenty ngspice runs of 0.9 to 1.6 GB each (1.35 GB for a core
deck) on the machine's 23 GB, and was stopped in its fault step; that of commit a7ce8b4, whose gate waited
for free memory, ended after 7,116 s in SIGNOFF FAIL: the model bench passed its 15-minute time-out in four
of six runs beside about twenty simulations, and tt sample 2's chain stopped without a converter gain. The
ss and ff loop figures of the first and tt sample 1's of the second equal those of the run of 2331115. Commit 2331115 counts the loop bench's runs instead: one
a chain as its own job and six slots on the machine for the runs beside them, and the model bench runs its
decks side by side (design note "CI run time").

`bash .ci/run` in a clean clone of commit ec1ce1e with an empty HOME, on eight cores with nothing else
running, ran the tests (438 passed) and the specification step of signoff/hipspan.toml in 5,343 s, which
ended in SIGNOFF FAIL: both loop chains at ff passed the loop bench's 60-minute time-out in their settling
and transistor runs, so lock_corners, loop_count, loop_sign, start_in_lock, deterministic_jitter and
model_vs_transistors had no value at ff. Every other failing item was on the pending list. The fault step
took 1,098 s: divider_wrap_early and logic_sticky_read_clear were caught, and fine_reference_narrow was not
judged, because its slip stopped the model bench at tt sample 2 and ss sample 2 (no band reached 400 and
800 MHz) while tt sample 1 and ss sample 1 read 40 us, so the row had no value. The model bench now keeps
the share of the ratios that it reaches and judges the cold start at the others (`signoff sim signoff/hipspan.toml model` at tt, ss and ff on a copy with the slip applied, after the
run: lock_time_fallback reads 40 us in all four samples at tt and ss and 17.84 and 13.40 us at ff, each a
figure, so the slip now fails the row in four of six samples; the fault step itself was not rerun, and the
sims ran on the form of the change before its catch was narrowed to the lock point search).
signoff/hipspan_drawn.toml then ended in SIGNOFF PASS in 21 s (DRC, LVS, extraction, its eight rows and its
fault). The whole run took 6,535 s (109 minutes), against the 70 minutes that the repairs of the third milestone aim
at (pending row ci_time). The loop chains started 19 to 30 minutes into CI, because signoff runs the line
and stdc benches first, and took 45 to 54 minutes at tt and ss; at ff each ran a third held pre-run and ff
sample 1 a second free-running pre-run (design note "CI run time", section Repairs after the third
milestone, with what would spare both). A run of e443cf5 on the same day, before the line probes ran side
by side and the schematic ring left the line bench, was stopped after 52 minutes with its stdc runs at
960 to 1,083 s of CPU, where the same deck took 325 to 351 s in the previous round.

Earlier runs on the drawn ring:

The rehearsal, `bash .ci/run` in a clean clone of commit 6461f47 with an empty HOME, ran the tests (372
passed) and both configurations. signoff/hipspan.toml ended after 4,350 s of CI in SIGNOFF FAIL (spec 3,673
s, faults 630 s), and signoff/hipspan_drawn.toml after 4,371 s in SIGNOFF OPEN (DRC, LVS, extraction and its
fault passed, its rows open on the undrawn bias, DACs and taps). The models configuration failed for three
reasons, each mended after it: the model bench's lowest band at tt sample 1 ran two periods in its read
window and stopped the model rows there (its probe now runs 30 ns); the loop bench's held pre-runs took the
converter's middle and gain from the phase step at tt sample 2, ss sample 2 and ff, so calibration's gains
came out three to five times too high and four of six settling runs did not lock (the phase step is now
left out, design note "Loop on the drawn ring: one load on both converter inputs"); and the pending list did
not yet match. The loop and model benches were rerun after it (sim, section Results), and their figures set
the pending list.

`bash .ci/run` in a clean clone of commit 9666f5e with an empty HOME then ran the tests (372 passed) and ended
after 5,158 s: signoff/hipspan_drawn.toml in SIGNOFF OPEN, and signoff/hipspan.toml in SIGNOFF FAIL for one
reason only, the pending row loop_bandwidth, under which nothing failed any more (the longer probe moved the
lock points of N = 8 at ff, and the row is met in all six samples). Every failing item was on the pending
list and both other faults were caught. The row was removed after the run, with the figures of the model
rows; .ci/run was not repeated on that commit. Its loop figures equal the sim of f23d3be.

Earlier runs on the schematic ring: `bash .ci/run` in clean clones of b044d8f and a195a55 passed (SIGNOFF
OPEN after 3,471 s and 4,571 s of CI).

### CPU time

CPU a run in the CI run of 2331115, against the plan's share:

| Bench | Runs | CPU a run | Plan |
|---|---|---|---|
| loop | 6 | 3,020 to 4,054 s in all (cpu_s), of which settling run 599 to 859 s and transistor run 574 to 773 s; chain wall time (chain_wall_s) 2,531 to 3,330 s | 50 min, chain 45 min |
| stdc | 15 | 530 to 794 s | 6 min |
| line | 9 | 149 to 208 s | 5 min |
| window | 3 | 85 to 97 s | 4 min |
| mux_path | 3 | 52 to 76 s | |
| injection | 6 | 286 to 449 s | 3 min |
| model | 6 | 363 to 459 s | 5 min |
| tail | 72 | 0.9 to 1.7 s | |
| logic | 1 | 174 s | 5 min with reset and flow |
| reset | 1 | 0.5 s | |
| faults | 3 | 608 s of wall time for the step | 40 min for four |

The stdc bench runs over its share in all fifteen runs (pending row stdc_time), the injection testbench in all
six (injection_time), the model bench in all six (model_time), and the loop bench in every run, its chains over
45 minutes in all six (loop_time). The line bench stays within its share. CPU time on this machine varies two-
to threefold with its load and from day to day: the same stdc deck took 883 to 915 s a run beside four other
simulations on the day of the run of ec1ce1e. More runs than cores cost CPU too: the model bench's line deck
took 131 s of CPU alone, 145 to 157 s a run with eight copies side by side and 206 to 218 s with sixteen
(design note "CI run time").

### Loop at N = 8

`make loop_n8` (tt, both samples, extracted ring, commit 6a3afdd, outside CI) does not swing: the held
pre-runs at N = 8 fit a share of 0.22 and 0.24 and settle at every code, about 6 ps a code. They settle at
63.8 to 131.2 ps of skew in sample 1 and 35.3 to 101.9 ps in sample 2, and the converter reads 31 in every
held cycle but one (25 at 39.2 ps), so the bench finds no converter middle and stops without a lock code. The
injected edge lands 64.0 to 136.1 ps late at 400 MHz, because the select window's hand-overs fall on the
multiplexer's output crossings there (design note "Loop at N = 8", pending rows mux_path_400 and loop_n8).

## Use

The project needs the `signoff` command, which judges every row of the specification over corners and
mismatch. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`.

On a fresh machine, the main job (the transistor loop at the typical corner, both mismatch samples) is

```
make setup loop
```

It runs the two samples side by side. Each runs two line probes, free-running core pre-runs at three bands
two apart side by side (one more where none puts the lock code well inside the fine range), then three
held-code core pre-runs side by side, 2 codes above to 14 below the free-running lock code (held again for
twelve cycles where the fitted share is above 0.6, and a fourth where the held cycles lie on one side of the
converter's middle or reach less than a code beyond it on one side), then the settling run and the ten
transistor cycles side by side, every ngspice run on one thread. Each sample runs one ngspice as its own job.
A run beside it takes one of six slots shared by every loop chain on the machine, the waiting run of the
chain that holds the fewest runs first, and starts only while fewer ngspice runs than the cores and two run
on the machine (hipspan/machine.py), because runs beyond the cores cost CPU (design note "CI run time"). The
model bench's decks beyond its first wait for the same room. `make loop CORNER=ss` with nothing else running,
on the netlists and loop bench of commit 5ea3dd2 before it was committed, took 1,012 and 1,126 s of wall time
and 2,403 and 2,695 s of CPU (chain_wall_s and cpu_s); the chains' times in CI are in section CPU time. A
ratio outside 8 to 16 in HIPSPAN_N is refused before any run. The tests are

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
