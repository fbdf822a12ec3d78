"""The transistor loop at one corner and mismatch sample, run by signoff as the command bench loop.

The line is measured first near 800 MHz at the corner, the fine code is preset one code below the predicted
lock code, and the whole core runs with the filter co-simulated through d_cosim and Verilator. The reference
starts with a phase error that saturates the converter and steps the other way halfway through the run.
"""
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from hipspan import measure, wave

T_REF = 20e-9
N = 16
F_TARGET = N / T_REF
CYCLES = 80
WINDOW = 32
PHASE_STEP_PS = 80.0
STEPS_PER_CYCLE = 50
KI = 4
KP = 3
SETTLE = 150e-9
RUN_LIMIT_S = 1800

FILTER_SO = Path("build/cosim/hs_filter_cosim.so")
# d_cosim takes its vectors most significant bit first
FILTER_IN = (["kp%d" % bit for bit in reversed(range(6))] + ["ki%d" % bit for bit in reversed(range(6))]
             + ["preset%d" % bit for bit in reversed(range(8))]
             + ["hold", "late", "early", "valid", "fallback", "rst_n", "refclk"]
             + ["q%d" % bit for bit in reversed(range(32))])
FILTER_OUT = (["pop%d" % bit for bit in reversed(range(5))] + ["integ%d" % bit for bit in reversed(range(16))]
              + ["f%d" % bit for bit in reversed(range(8))])


class Setup:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                     "SIGNOFF_VDD") if not os.environ.get(name)]
        if missing:
            raise SystemExit("loop: %s not set; run it through signoff sim" % ", ".join(missing))
        self.root = Path.cwd().resolve()
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.seed = os.environ.get("SIGNOFF_SEED", "0")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.so = self.root / FILTER_SO
        if not self.so.is_file():
            raise SystemExit("loop: %s is missing; run make cosim first" % self.so)

    def includes(self, parents):
        lines = [".include %s" % self.header, ".include %s" % self.netlist]
        lines += [".include %s" % (self.root / "netlists" / name) for name in parents]
        return "\n".join(lines)


def run_ngspice(setup, name, text):
    deck = setup.folder / (name + ".sp")
    log = setup.folder / (name + ".log")
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=setup.folder,
                            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE,
                            text=True, timeout=RUN_LIMIT_S)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0 or "error" in text.lower().replace("reltol", ""):
        errors = [line for line in text.splitlines() if "error" in line.lower()][:5]
        raise SystemExit("loop: ngspice failed on %s (exit %d): %s %s" % (deck.name, result.returncode,
                                                                      " | ".join(errors), result.stderr[-400:]))
    return text, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def code_sources(prefix, name, code, bits, vdd):
    return "\n".join("v%s%d %s%d 0 %g" % (prefix, bit, name, bit, vdd if (code >> bit) & 1 else 0.0)
                     for bit in range(bits))


# line near the target frequency

def probe_deck(setup, points):
    codes = "\n".join(".param c%d=0" % bit for bit in range(6)) + "\n" + \
        "\n".join(".param f%d=0" % bit for bit in range(8))
    drive = "\n".join("vc%d c%d 0 {c%d*%g}" % (bit, bit, bit, setup.vdd) for bit in range(6)) + "\n" + \
        "\n".join("vf%d f%d 0 {f%d*%g}" % (bit, bit, bit, setup.vdd) for bit in range(8))
    runs = []
    for coarse, fine in points:
        settings = ["c%d=%d" % (bit, (coarse >> bit) & 1) for bit in range(6)]
        settings += ["f%d=%d" % (bit, (fine >> bit) & 1) for bit in range(8)]
        runs.append("alterparam " + " ".join(settings[:7]) + "\nalterparam " + " ".join(settings[7:])
                    + "\nreset\nrun\n"
                    + "meas tran tcycles trig v(fb_p,fb_n) val=0 rise=30 targ v(fb_p,fb_n) val=0 rise=50\n"
                    + "echo probe %d %d $&tcycles\n" % (coarse, fine))
    return """hipspan line probe
%s
%s
%s
vdd vdd 0 %g
vsel sel 0 0
vselb sel_b 0 %g
vrefp ref_p 0 %g
vrefn ref_n 0 %g
xline ref_p ref_n sel sel_b c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 fb_p fb_n vcn vfn vbp vnb vdd 0 hs_line
xtap1 fb_p fb_n tap1 vdd 0 hs_d2s
xtap2 fb_p fb_n tap2 vdd 0 hs_d2s
xtap3 fb_p fb_n tap3 vdd 0 hs_d2s
xdummy ref_p ref_n dummy vdd 0 hs_d2s
.tran 5p 80n
.control
set num_threads=1
%s
quit
.endc
.end
""" % (setup.includes(["hs_line.spice"]), codes, drive, setup.vdd, setup.vdd, setup.vdd, setup.vdd - 0.4,
       "".join(runs))


def probe(setup, points, name):
    text, _ = run_ngspice(setup, name, probe_deck(setup, points))
    frequencies = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "probe":
            frequencies[(int(fields[1]), int(fields[2]))] = 20.0 / float(fields[3])
    if len(frequencies) != len(points):
        raise SystemExit("loop: line probe %s gave %d of %d frequencies" % (name, len(frequencies), len(points)))
    return frequencies


def find_lock_code(setup):
    grid = probe(setup, [(coarse, 128) for coarse in range(0, 64, 4)] + [(63, 128)], "probe_coarse")
    above = [coarse for (coarse, _), frequency in sorted(grid.items()) if frequency >= F_TARGET]
    if not above:
        raise SystemExit("loop: the line does not reach %.0f MHz at fine code 128" % (F_TARGET / 1e6))
    top = above[0]
    near = probe(setup, [(coarse, 128) for coarse in range(max(0, top - 4), top + 1)], "probe_band")
    coarse = min(coarse for (coarse, _), frequency in near.items() if frequency >= F_TARGET)
    ends = probe(setup, [(coarse, 0), (coarse, 255)], "probe_fine")
    low, high = ends[(coarse, 0)], ends[(coarse, 255)]
    if not low <= F_TARGET <= high:
        raise SystemExit("loop: band %d spans %.1f to %.1f MHz, not %.0f MHz" % (coarse, low / 1e6, high / 1e6,
                                                                                F_TARGET / 1e6))
    predicted = 255.0 * (F_TARGET - low) / (high - low)
    return coarse, predicted, (high - low) / 255.0


# the loop deck

def reference_source(first_edge, vdd):
    # an early pulse loads the filter preset, since its reset is synchronous
    points = ["0 0", "0.4n 0", "0.6n %g" % vdd, "3n %g" % vdd, "3.2n 0"]
    for cycle in range(CYCLES + 2):
        edge = first_edge + cycle * T_REF
        if cycle >= CYCLES // 2:
            edge += PHASE_STEP_PS * 1e-12
        points += ["%.6gn 0" % (edge * 1e9 - 0.1), "%.6gn %g" % (edge * 1e9 + 0.1, vdd),
                   "%.6gn %g" % ((edge + T_REF / 2) * 1e9 - 0.1, vdd), "%.6gn 0" % ((edge + T_REF / 2) * 1e9 + 0.1)]
    return "vref ref_source 0 pwl(%s)" % " ".join(points)


def loop_deck(setup, coarse, preset, first_edge, stop, probe_only=False):
    bits = []
    bits.append("vrst rst_n 0 pwl(0 0 %.6gn 0 %.6gn %g)" % ((first_edge + 2e-9) * 1e9, (first_edge + 2.1e-9) * 1e9,
                                                          setup.vdd))
    constant = {"fallback": 0, "valid": 1, "early": 0, "late": 0, "hold": 0}
    for name, level in constant.items():
        bits.append("v%s %s 0 %g" % (name, name, setup.vdd * level))
    bits.append(code_sources("preset", "preset", preset, 8, setup.vdd))
    bits.append(code_sources("ki", "ki", KI, 6, setup.vdd))
    bits.append(code_sources("kp", "kp", KP, 6, setup.vdd))
    digital_in = " ".join("d_" + name for name in FILTER_IN)
    digital_out = " ".join("d_" + name for name in FILTER_OUT)
    reference = reference_source(first_edge, setup.vdd) if not probe_only else \
        "vref ref_source 0 pwl(0 0 0.4n 0 0.6n %g 3n %g 3.2n 0)" % (setup.vdd, setup.vdd)
    vectors = ["v(xcore.ref_p)", "v(xcore.ref_n)", "v(xcore.fb_p)", "v(xcore.fb_n)", "v(clk_out)", "v(refclk)",
               "v(sel)", "i(vdd)"] + ["v(%s)" % name for name in FILTER_OUT]
    return """hipspan loop
%s
vdd vdd 0 %g
%s
rref ref_source ref_in 100
xcore ref_in clk_out refclk sel c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 n0 n1 n2 n3 inj_en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28
+ q29 q30 q31 valid_flag early_flag late_flag vdd 0 hs_core
cload clk_out 0 250f
%s
%s
vinj inj_en 0 %g

%s
abridge_in [%s] [%s] filter_in
.model filter_in adc_bridge(in_low=%g in_high=%g rise_delay=10p fall_delay=10p)
afilter [%s] [%s] filter
.model filter d_cosim simulation="%s" delay=100p
abridge_out [%s] [%s] filter_out
.model filter_out dac_bridge(out_low=0 out_high=%g t_rise=30p t_fall=30p)

.options method=trap
.tran %.4gp %.6gn
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata loop_waves.txt %s
quit
.endc
.end
""" % (setup.includes(["hs_line.spice", "hs_stdc.spice", "hs_core.spice"]), setup.vdd, reference,
       code_sources("c", "c", coarse, 6, setup.vdd), code_sources("n", "n", N - 1, 4, setup.vdd), setup.vdd,
       "\n".join(bits), " ".join(FILTER_IN), digital_in, 0.5 * setup.vdd, 0.5 * setup.vdd, digital_in,
       digital_out, setup.so, digital_out, " ".join(FILTER_OUT), setup.vdd,
       1e12 / F_TARGET / STEPS_PER_CYCLE, stop * 1e9, " ".join(vectors))


def window_edge(setup, coarse, preset):
    """Times of the replaced line edges with no reference edge, so the first edge can land in a window."""
    stop = SETTLE + 3 * T_REF
    run_ngspice(setup, "loop_start", loop_deck(setup, coarse, preset, stop * 2, stop, probe_only=True))
    time, data = wave.read_wrdata(setup.folder / "loop_waves.txt", ["v(sel)", "v(xcore.fb_p)", "v(xcore.fb_n)"])
    opens = measure.edge_times(time, data["v(sel)"], setup.vdd / 2, rising=True)
    line = measure.edge_times(time, data["v(xcore.fb_p)"] - data["v(xcore.fb_n)"], 0.0, rising=True)
    opens = opens[opens > SETTLE]
    if len(opens) == 0:
        raise SystemExit("loop: no select window after %.0f ns" % (SETTLE * 1e9))
    replaced = line[line > opens[0]]
    if len(replaced) == 0:
        raise SystemExit("loop: no line edge after the first window")
    return replaced[0]


def main():
    setup = Setup()
    coarse, predicted, step_hz = find_lock_code(setup)
    preset = int(round(predicted)) - 1
    print("line: band %d, predicted lock code %.2f, %.3f MHz a code, preset %d" % (coarse, predicted,
                                                                                  step_hz / 1e6, preset))

    # the first reference edge comes early by the phase step, so the first comparison saturates
    edge = window_edge(setup, coarse, preset)
    first_edge = edge - PHASE_STEP_PS * 1e-12
    stop = first_edge + CYCLES * T_REF + 2e-9
    _, cpu = run_ngspice(setup, "loop", loop_deck(setup, coarse, preset, first_edge, stop))

    names = ["v(xcore.ref_p)", "v(xcore.ref_n)", "v(xcore.fb_p)", "v(xcore.fb_n)", "v(clk_out)", "v(refclk)",
             "i(vdd)"] + ["v(%s)" % name for name in FILTER_OUT]
    time, data = wave.read_wrdata(setup.folder / "loop_waves.txt", names)
    half = setup.vdd / 2
    reference = measure.edge_times(time, data["v(refclk)"], half, rising=True)
    reference = reference[(reference > first_edge - 1e-9) & (reference < stop - 6e-9)]
    if len(reference) < CYCLES - 1:
        raise SystemExit("loop: %d reference edges, expected %d" % (len(reference), CYCLES))

    # filter state a quarter cycle after each update
    samples = reference + T_REF / 4
    def bus(prefix, width):
        volts = np.array([measure.sample_at(time, data["v(%s%d)" % (prefix, bit)], samples)
                          for bit in range(width)])
        return measure.bus_value(volts, half)
    codes = bus("f", 8)
    integ = bus("integ", 16)
    popcount = bus("pop", 5)

    # skew at the mux inputs
    ref_mux = measure.edge_times(time, data["v(xcore.ref_p)"] - data["v(xcore.ref_n)"], 0.0, rising=True)
    line_mux = measure.edge_times(time, data["v(xcore.fb_p)"] - data["v(xcore.fb_n)"], 0.0, rising=True)
    ref_mux = ref_mux[ref_mux > first_edge - 1e-9]
    skews = measure.skew_ps(ref_mux, line_mux, 600e-12)

    # first update after reset carries no comparison
    cycles = slice(2, None)
    errors = popcount[cycles] - 15.5
    locked, details = measure.lock_judgement(errors, codes[cycles], integ[cycles], preset * 256 + 128,
                                             window=WINDOW)

    tail = reference[-WINDOW]
    output = measure.edge_times(time, data["v(clk_out)"], half, rising=True)
    output = output[output < reference[-1]]
    jitter = measure.dj_ps(output, tail)
    power = measure.power_mw(time, np.full_like(time, setup.vdd), data["i(vdd)"], tail, reference[-1])
    pinned = int(np.sum((popcount[-WINDOW:] == 0) | (popcount[-WINDOW:] == 31)))

    trace = setup.folder / "loop_trace.csv"
    with trace.open("w") as handle:
        handle.write("cycle,time_ns,fine,integ,popcount,skew_ps\n")
        for cycle, when in enumerate(reference):
            skew = skews[0][cycle] if cycle < len(skews[0]) else float("nan")
            handle.write("%d,%.4f,%d,%d,%d,%.2f\n" % (cycle, when * 1e9, codes[cycle], integ[cycle],
                                                       popcount[cycle], skew))
    copy = os.environ.get("HIPSPAN_TRACE")
    if copy:
        Path(copy).write_text(trace.read_text())

    print("lock: mean error %.2f, codes %s, integrator moved %d, pinned cycles %d" % (
        details["mean_error"], details["code_values"], details["integ_moved"], pinned))
    print("locked = %d" % int(locked))
    print("dj_ps = %.2f" % jitter)
    print("power_mw = %.3f" % power)
    print("cpu_s = %.0f" % cpu)
    print("preset_code = %d" % preset)
    print("lock_code = %d" % int(codes[-1]))


if __name__ == "__main__":
    sys.exit(main())
