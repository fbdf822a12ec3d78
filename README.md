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
layout. Figures not met are listed in `signoff/pending` with their reason.

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| range_low | at most 400 MHz | 259.9 (tt), 289.1 (ss), 353.6 (ff) MHz | schematic, line bench, no mismatch |
| range_high | at least 800 MHz | 890.6 (tt), 974.8 (ss), 989.3 (ff) MHz; 750.4 MHz in tt sample 2 | schematic, line bench, no mismatch and three samples |
| band_overlap | at least 16 codes | 139.6 (tt), 68.5 (ss), 132.1 (ff); -2.1 in ss sample 2 | schematic, line bench, no mismatch and three samples |
| converter_gain | at least 0.2 code/ps | 0.6 to 0.75 code/ps | schematic, stdc bench at tt, five samples |
| converter_monotonic | no reversal | 0 | schematic, stdc bench at tt, five samples |
| sign_polarity (own) | no wrong sign at 10 ps | 0, 1, 0, 0, 0 | schematic, stdc bench at tt, five samples |
| window (own, 800 MHz) | 150 to 475 ps | open 273.6 to 421.1, close 224.3 to 363.8 ps | schematic, window bench at tt, ss, ff |
| power | at most 12 mW | 8.35 and 8.49 mW at 800 MHz into 250 fF, analog core only | schematic, loop bench transistor run at tt, commit 287746b |
| deterministic_jitter | at most 20 ps | 29.7 and 59.8 ps | schematic, loop bench transistor run at tt, commit 287746b |

In the loop bench's ten cycles with every block on transistors (tt, both samples) the divider counted 16 in
every window. Sample 1 held its code with the skew at the converter's offset of about +11 ps, and sample 2
was still moving its code the right way after ten cycles. The 48-cycle settling run (commit 287746b) judged sample 2 locked and sample 1 not locked (codes 99 and 100, mean error -1.09 against 0.5), so lock_typical stays on the pending list. The committed bench uses 40 cycles to fit the CI budget and has not completed a run.

The line, converter and window figures come from `signoff sim` runs of their benches; the sample figures
come from a whole `signoff run` that was stopped after the line bench. Every other row is listed in `signoff/pending`.

## Use

The project needs the `signoff` command, which judges every row of the specification over corners and
mismatch. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`.

On a fresh machine, the main job (the transistor loop at the typical corner, both mismatch samples) is

```
make setup loop
```

and the tests are

```
make setup test
```

`make setup` installs the packages that the project imports (numpy and pytest from PyPI, make and g++ from
Debian) and fails if a tool that comes with the machine (ngspice, Verilator, Icarus, Yosys, signoff) is
missing.

`make cosim` builds the filter's co-simulation library (Verilator, through ngspice's d_cosim), `make line`,
`make stdc` and `make window` run one block bench (`CORNER=ss` or `ff` for another corner), and
`make signoff` runs every check. `bash .ci/run` installs what it uses, builds, runs the tests and signs off
every configuration in `signoff/`.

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
