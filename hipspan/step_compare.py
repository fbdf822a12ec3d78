"""The sampled model against the settling run of the loop bench, on the run's two phase steps."""
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hipspan import model

COLUMNS = ("cycle", "time_ns", "fine", "integ", "popcount", "skew_ps")
# cycles compared after each step, long enough for the integrator to turn back
WINDOW_CYCLES = 8
INTEGRATOR_MAX = 65535
FILTER_MAX = 131071


@dataclass(frozen=True)
class Schedule:
    n_ratio: int
    step_cycle: int
    step_ps: float
    ki: int
    kp: int
    boost: int
    boost_cycles: int
    # reference cycles from a skew to the code that it moves: 2 when the filter acted on the retimed bits
    # directly, 3 since it registers them first
    delay: int = model.LOOP_DELAY

    @classmethod
    def settling_run(cls, fit):
        """The settling run's schedule at the gains that the loop bench set from its held pre-runs (fit)."""
        # imported here, because the loop bench imports this module
        from hipspan import loop
        return cls(loop.N, loop.STEP_CYCLE, loop.PHASE_STEP_PS, int(fit["ki"]), int(fit["kp"]), loop.BOOST,
                   loop.BOOST_CYCLES)

    def gains(self, cycle):
        """ki and kp of the update at a reference edge; edge 0 is the filter's reset. The boosted gains stop at
        the largest that the 6-bit gain inputs hold."""
        if cycle <= self.boost_cycles:
            return (min(self.ki * self.boost, model.GAIN_REGISTER_MAX),
                    min(self.kp * self.boost, model.GAIN_REGISTER_MAX))
        return self.ki, self.kp


def read_trace(path):
    """The settling run's trace as integer codes and float skews; a short or garbled file raises ValueError."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no trace")
    lines = path.read_text().strip().splitlines()
    if not lines or tuple(field.strip() for field in lines[0].split(",")) != COLUMNS:
        raise ValueError(f"{path}: header is not {','.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not numeric: {line}") from None
    if not rows:
        raise ValueError(f"{path}: no rows")
    table = np.array(rows)
    trace = {name: table[:, index] for index, name in enumerate(COLUMNS)}
    for name in ("cycle", "fine", "integ", "popcount"):
        values = trace[name]
        if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
            raise ValueError(f"{path}: {name} holds a value that is not an integer")
        trace[name] = values.astype(int)
    if np.any(trace["cycle"] != np.arange(len(rows))):
        raise ValueError(f"{path}: cycles do not run 0, 1, 2 and on")
    for name, high in (("fine", model.FINE_CODES - 1), ("integ", INTEGRATOR_MAX), ("popcount", model.ARBITERS)):
        if np.any(trace[name] < 0) or np.any(trace[name] > high):
            raise ValueError(f"{path}: {name} outside 0 to {high}")
    return trace


def check_filter(trace, schedule):
    """Raises ValueError unless every update of the trace follows the filter's arithmetic at the schedule's gains."""
    # the popcount port shows the reading registered at its edge, which a three-cycle filter uses an edge later
    lag = schedule.delay - 2
    # the preset leaves the integrator's hidden lowest bit at 0
    integral = 2 * int(trace["integ"][0])
    for cycle in range(1, len(trace["cycle"])):
        ki, kp = schedule.gains(cycle)
        used = trace["popcount"][cycle - lag]
        integral, fine = filter_step(integral, used, ki, kp)
        if integral >> 1 != trace["integ"][cycle] or fine != trace["fine"][cycle]:
            raise ValueError(f"cycle {cycle}: integrator {trace['integ'][cycle]} and code {trace['fine'][cycle]} "
                             f"do not follow from popcount {used} at ki {ki}, kp {kp} "
                             f"(expected {integral >> 1} and {fine})")


def filter_step(integral, popcount, ki, kp):
    """One stochastic-mode update of hs_filter with valid asserted, on its whole 17-bit integrator in 1/512
    codes: the new integrator and fine code."""
    error = 2 * int(popcount) - model.ARBITERS
    integral = min(max(int(integral) + ki * error, 0), FILTER_MAX)
    fine = min(max(integral + kp * error, 0), FILTER_MAX) >> 9
    return integral, fine


def filter_update(integ, popcount, ki, kp):
    """filter_step on the integrator as hs_filter shows it (integ, its upper 16 bits), for an integrator whose
    lowest bit is 0: the new shown integrator and fine code."""
    integral, fine = filter_step(2 * int(integ), popcount, ki, kp)
    return integral >> 1, fine


def line_skew_ps(fit, fine, n_ratio):
    """Skew in ps of the line edge after a cycle run at a fine code, from the stand-in's frequency fit."""
    frequency = fit["frequency"] + fit["slope"] * (np.asarray(fine, dtype=float) - fit["code0"])
    return (n_ratio / frequency - model.T_REF) * 1e12


def line_offset_ps(trace, fit, schedule):
    """Median difference of the measured skew from the fitted line, over every cycle but the first and the step.

    It carries the path from the stand-in's events to the multiplexer inputs, which the fit leaves out. With an
    injection share s the skew follows x[k] = s x[k-1] + b(code), so the offset o shows in it as (1 - s) o."""
    share = fit.get("share", 0.0)
    cycles = [cycle for cycle in range(1, len(trace["cycle"])) if cycle != schedule.step_cycle]
    before = np.array(cycles) - 1
    residual = (trace["skew_ps"][cycles] - share * trace["skew_ps"][before]
                - line_skew_ps(fit, trace["fine"][before], schedule.n_ratio)) / (1 - share)
    residual = residual[np.isfinite(residual)]
    if len(residual) < len(cycles) // 2:
        raise ValueError("too few measured skews to place the line")
    return float(np.median(residual))


def converter_thresholds(skews_ps, counts):
    """Thresholds of the 31 arbiters from the run's own popcounts against the skews that caused them.

    Points at one skew are averaged, the curve is made monotonic by pooling adjacent points that fall, and each
    threshold is placed where the curve crosses its half code. Both saturated ends must have been read, so the
    curve is bounded."""
    skews_ps = np.asarray(skews_ps, dtype=float)
    counts = np.asarray(counts, dtype=float)
    keep = np.isfinite(skews_ps)
    skews_ps, counts = skews_ps[keep], counts[keep]
    if not np.any(counts == 0) or not np.any(counts == model.ARBITERS):
        raise ValueError("the run never read both ends of the converter, so its transfer is unbounded")
    if len(np.unique(skews_ps[(counts > 0) & (counts < model.ARBITERS)])) < 2:
        raise ValueError("fewer than two skews read an unsaturated popcount")

    # mean count at each skew
    levels = np.unique(skews_ps)
    means = [float(np.mean(counts[skews_ps == level])) for level in levels]
    weights = [int(np.sum(skews_ps == level)) for level in levels]

    # pool adjacent violators
    blocks = []
    for level, mean, weight in zip(levels, means, weights):
        blocks.append([[level], mean, weight])
        while len(blocks) > 1 and blocks[-2][1] > blocks[-1][1]:
            upper = blocks.pop()
            lower = blocks.pop()
            total = lower[2] + upper[2]
            blocks.append([lower[0] + upper[0], (lower[1] * lower[2] + upper[1] * upper[2]) / total, total])
    x = np.array([level for block in blocks for level in block[0]])
    y = np.array([block[1] for block in blocks for _ in block[0]])
    if y[0] >= 0.5 or y[-1] <= model.ARBITERS - 0.5:
        raise ValueError("the popcount does not rise from 0 to 31 with the skew")

    thresholds = []
    for index in range(model.ARBITERS):
        half = index + 0.5
        above = int(np.flatnonzero(y >= half)[0])
        below = above - 1
        thresholds.append(x[below] + (half - y[below]) * (x[above] - x[below]) / (y[above] - y[below]))
    return np.array(thresholds)


class SteppedPlant(model.Plant):
    def step(self, seconds):
        """Moves the reference later by a phase step, as a shift of the line's state the other way."""
        last_edge, counter, wraps = self.state
        self.state = (last_edge - seconds, counter, wraps)


def plant_for(fit, thresholds_ps, offset_ps, n_ratio):
    """The model's plant with the stand-in's line and the run's converter, in the plant's own skew.

    The plant's skew leaves out the measured line offset, so the thresholds move by it the other way."""
    fine = np.array([0.0, model.FINE_CODES - 1.0])
    frequency = fit["frequency"] + fit["slope"] * (fine - fit["code0"])
    thresholds = np.asarray(thresholds_ps, dtype=float) - offset_ps
    # the settling run reads no sign arbiter and has no band switch, so one band spans the coarse range. The
    # run is a noiseless transient, so the converter gets no edge noise either.
    params = model.Params(np.array([0.0, model.COARSE_CODES - 1.0]), fine, np.vstack([frequency, frequency]),
                          np.arange(model.FINE_CODES, dtype=float), thresholds, float(np.median(thresholds)),
                          fit["open_ps"], fit["close_ps"], noise_ps=0.0, source={"all": "loop settling run"},
                          injection_share=fit.get("share", 0.0))
    return SteppedPlant(params, n_ratio=n_ratio)


def run_model(first, fit, thresholds_ps, offset_ps, schedule, cycles):
    """Runs the model from the trace's first state (fine, integ, skew_ps, and popcount when the filter registers
    its reading) over a number of cycles."""
    plant = plant_for(fit, thresholds_ps, offset_ps, schedule.n_ratio)
    fine, integ = int(first["fine"]), int(first["integ"])
    period = 1.0 / plant.params.line_frequency(0, fine)
    # the plant's first call reads reference edge 0, so its line is placed to arrive at the first skew
    plant.state = (model.T_REF + (float(first["skew_ps"]) - offset_ps) * 1e-12 - schedule.n_ratio * period,
                   schedule.n_ratio - 1, 0)

    codes, integrators, popcounts, skews = [fine], [integ], [int(first.get("popcount", 0))], []
    integral = 2 * integ
    for cycle in range(cycles):
        if cycle == schedule.step_cycle:
            plant.step(schedule.step_ps * 1e-12)
        # the code set at the previous edge runs the line into this one
        seen = plant.cycle(0, codes[max(cycle - 1, 0)], schedule.n_ratio - 1, True)
        skews.append(seen["skew_ps"] + offset_ps)
        if cycle + 1 == cycles:
            break
        popcount = bin(seen["q"] & ((1 << model.ARBITERS) - 1)).count("1")
        used = popcount if schedule.delay == 2 else popcounts[-1]
        integral, fine = filter_step(integral, used, *schedule.gains(cycle + 1))
        codes.append(fine)
        integrators.append(integral >> 1)
        popcounts.append(popcount)
    return {"fine": np.array(codes), "integ": np.array(integrators), "popcount": np.array(popcounts),
            "skew_ps": np.array(skews)}


def step_errors(trace, run, schedule, window=WINDOW_CYCLES):
    """Deviation of the model from the trace over the cycles after each step, in percent.

    The integrator is compared as its move from the step cycle, against the largest move of the trace, and the
    skew as it is, against the size of the phase step."""
    steps = []
    for start in (0, schedule.step_cycle):
        cycles = slice(start + 1, start + 1 + window)
        measured = trace["integ"][cycles] - trace["integ"][start]
        modelled = run["integ"][cycles] - run["integ"][start]
        excursion = float(np.max(np.abs(measured)))
        if excursion == 0:
            raise ValueError(f"the trace's integrator did not move after cycle {start}")
        skew_deviation = np.abs(run["skew_ps"][cycles] - trace["skew_ps"][cycles])
        if not np.all(np.isfinite(skew_deviation)):
            raise ValueError(f"the trace has no skew in a cycle after cycle {start}")
        steps.append({"cycle": start, "excursion": excursion,
                      "integ_pct": 100 * float(np.max(np.abs(modelled - measured))) / excursion,
                      "skew_pct": 100 * float(np.max(skew_deviation)) / abs(schedule.step_ps)})
    return steps


def worst(steps):
    return max(max(step["integ_pct"], step["skew_pct"]) for step in steps)


def compare(trace_path, fit, schedule=None, window=WINDOW_CYCLES):
    """The model against one settling run: both steps' figures, the model run and the converter it used."""
    schedule = schedule or Schedule.settling_run(fit)
    trace = read_trace(trace_path)
    needed = schedule.step_cycle + window + 1
    if len(trace["cycle"]) < needed:
        raise ValueError(f"{trace_path}: {len(trace['cycle'])} cycles, the comparison needs {needed}")
    check_filter(trace, schedule)
    offset = line_offset_ps(trace, fit, schedule)
    thresholds = converter_thresholds(trace["skew_ps"][:-1], trace["popcount"][1:])
    first = {name: trace[name][0] for name in ("fine", "integ", "skew_ps", "popcount")}
    if not math.isfinite(first["skew_ps"]):
        raise ValueError(f"{trace_path}: no skew in the first cycle")
    run = run_model(first, fit, thresholds, offset, schedule, len(trace["cycle"]))
    steps = step_errors(trace, run, schedule, window)
    return {"steps": steps, "step_error_pct": worst(steps), "run": run, "offset_ps": offset,
            "thresholds_ps": thresholds}


def step_error_pct(trace_path, fit, schedule=None):
    """The largest deviation of either step, in percent; fit holds frequency, slope, code0, open_ps, close_ps
    and the stand-in's injection share (0 when left out)."""
    return compare(trace_path, fit, schedule)["step_error_pct"]


def read_fit(folder):
    """The stand-in's fit of a finished loop run: its line and injection share from hs_settling_top.v, its
    window and the loop's gains from command.log."""
    folder = Path(folder)
    top = folder / "hs_settling_top.v"
    log = folder / "command.log"
    for path in (top, log):
        if not path.is_file():
            raise ValueError(f"{path}: missing")
    fit = {}
    text = top.read_text()
    for key, parameter in (("frequency", "FREQUENCY"), ("slope", "SLOPE"), ("code0", "CODE0")):
        found = re.search(r"\.%s\(([-+0-9.eE]+)\)" % parameter, text)
        if not found:
            raise ValueError(f"{top}: no {parameter}")
        fit[key] = float(found.group(1))
    found = re.search(r"stand-in fit: window opens ([-0-9.]+) ps after the falling edge and closes ([-0-9.]+) ps",
                      log.read_text())
    if not found:
        raise ValueError(f"{log}: no stand-in fit line")
    fit["open_ps"], fit["close_ps"] = float(found.group(1)), float(found.group(2))
    found = re.search(r"^loop gains: ki (\d+), kp (\d+)$", log.read_text(), re.MULTILINE)
    if not found:
        raise ValueError(f"{log}: no loop gains line")
    fit["ki"], fit["kp"] = int(found.group(1)), int(found.group(2))
    # a stand-in built without SHARE ran the oscillator's default, the ideal injection
    found = re.search(r"\.SHARE\(([^)]*)\)", text)
    fit["share"] = float(found.group(1)) if found else 0.0
    return fit


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m hipspan.step_compare RUN_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    trace = folder / "settling_trace.csv"
    try:
        if not trace.is_file():
            raise ValueError(f"{trace}: no trace, so the settling run did not finish")
        result = compare(trace, read_fit(folder))
    except ValueError as error:
        print(f"step_compare: {error}", file=sys.stderr)
        return 1
    print("model: line offset %.2f ps, converter centre %.2f ps" % (result["offset_ps"],
                                                                    float(np.median(result["thresholds_ps"]))))
    for step in result["steps"]:
        print("step at cycle %d: integrator %.1f%% of %.0f LSB, skew %.1f%% of the step"
              % (step["cycle"], step["integ_pct"], step["excursion"], step["skew_pct"]))
    print("step_error_pct = %.2f" % result["step_error_pct"])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
