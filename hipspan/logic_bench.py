"""Self-checking bench of hs_logic around the model's Plant, run by signoff as the command bench logic."""
import copy
import math
import resource
import sys

import numpy as np

from hipspan import harness, model
from hipspan.harness import (CALIBRATION, CODES, CONTROL, GAINS, MANUAL, MODES, SCALED, STATUS, T_REF_US, TRIM,
                             Lane, Slip, Still, Stuck, Toggle)

LOCK_LIMIT_US = 25.0
LOCK_LIMIT = int(LOCK_LIMIT_US / T_REF_US)
EDGE_MARGIN = 16
HOLD_US = 100.0
HOLD = int(HOLD_US / T_REF_US)
PHASES = 20
POSITIONS = [step / 20 for step in range(20)]
RESIDUALS = (0.2, 0.4, 0.6, 0.8, 1.0)
GAIN_TOLERANCE = 0.15
DRIFT_SKEW_PS = 20.0
LARGEST_GAIN = 8.0
# largest G that calibration accepts, 0.16 * 256 with ki = 2
ACCEPTED_GAIN = 20.48
PRESET_MARGIN = 1.25
BAND_STEP_HZ = 700e6 / 63
# skew per fine code at each ratio, the budgets of the plan (the fine reference follows the coarse current)
PS_PER_CODE = {8: 6.0, 12: 5.0, 16: 4.0}
# lanes simulated at a time in the large cases
BATCH = 10
# start-up: cycles in a row with four line cycles or more before the search, then the first bit's nine
# cycles of settling and 32 of counting before the band first moves
RUNNING_CYCLES = 8
FIRST_BIT_CYCLES = 41
STILL_CYCLES = 100
BIAS_LIMIT = 200
BIAS_STILL_CYCLES = 250
# drift at N = 8: skew a code, band positions, cycles after lock, the longest lock drop (the measuring band
# move) and the error of the measured step
DRIFT_N8_PS = (3.4, 4.0)
DRIFT_N8_POSITIONS = (0.0, 0.1, 0.2, 0.8, 0.9)
DRIFT_N8_AFTER = 5500
DRIFT_N8_DROP = 256
DRIFT_N8_STEP_PCT = 5.0


def target(n_ratio):
    return n_ratio / model.T_REF


def control_word(n_ratio, mode="automatic"):
    return n_ratio | MODES[mode] << 5


# plants

def retuned(n_ratio, position, **synthetic):
    """Synthetic blocks with the target position bands above the fine mid-scale frequency of a band."""
    band = int(round((target(n_ratio) - 350e6) / BAND_STEP_HZ))
    f_low = target(n_ratio) - BAND_STEP_HZ * (band + position)
    synthetic.setdefault("ps_per_code", PS_PER_CODE[n_ratio])
    return model.Params.synthetic(f_low=f_low, f_high=f_low + 63 * BAND_STEP_HZ, **synthetic)


def plant_at(params, n_ratio, phase, seed=1):
    """Plant whose divider starts phase (a fraction of one divider cycle of n_ratio line periods) along."""
    whole, fraction = divmod(phase * n_ratio, 1.0)
    plant = model.Plant(params, n_ratio, seed=seed, start_phase=fraction)

    # the Plant takes a fraction of a line period, so the counter's own start is set here
    edge, counter, wraps = plant.state
    if counter != n_ratio - 1:
        raise RuntimeError("the Plant's divider state is not (edge, counter, wraps) at its reload")
    plant.state = (edge, counter - int(whole), wraps)
    return plant


class Drift:
    """Line frequency scaled by 1 + rate a cycle from the cycle that the job sets as start."""

    def __init__(self, rate):
        self.rate = rate
        self.start = None
        self.base = None

    def __call__(self, plant, cycle, outputs):
        if self.start is None:
            return
        if self.base is None:
            plant.params = copy.copy(plant.params)
            self.base = plant.params.table.copy()
        plant.params.table = self.base * (1 + self.rate * (cycle - self.start))


class Residual:
    """Line frequency set, in the first cycle with injection on, residual bands below the target (above when
    negative), as if the band search had ended that far off."""

    def __init__(self, residual, n_ratio):
        self.residual = residual
        self.target = target(n_ratio)
        self.done = False

    def __call__(self, plant, cycle, outputs):
        if self.done or not outputs["inj_en"]:
            return
        self.done = True
        now = plant.params.line_frequency(outputs["coarse"], outputs["fine"])
        plant.params = copy.copy(plant.params)
        plant.params.table = plant.params.table * ((self.target - self.residual * BAND_STEP_HZ) / now)


# per-lane figures, computed in the simulator so that only summaries come back

def summarise(record, start, hold=harness.LOCK_HOLD):
    fine = np.asarray(record["fine"][start:])
    coarse = np.asarray(record["coarse"][start:])
    inj_en = np.asarray(record["inj_en"][start:])
    lock = np.asarray(record["lock"][start:])
    valid = np.asarray(record["valid"][start:])
    skew = np.asarray(record["skew_ps"][start:], dtype=float)
    frequency = np.asarray(record["frequency"][start:], dtype=float)
    if not len(fine):
        raise ValueError("empty trace")

    settled = harness.settle_cycle(fine, coarse, inj_en, hold) if len(fine) >= hold else None
    asserted = harness.flag_cycle(lock)
    locked_at = np.flatnonzero(lock)
    first = int(locked_at[0]) if len(locked_at) else None
    injected = np.flatnonzero(inj_en)
    injection = int(injected[0]) if len(injected) else None
    summary = {"cycles": len(fine), "lock_us": harness.to_us(settled), "lock_flag_us": harness.to_us(asserted),
               "first_lock_us": harness.to_us(first), "injection_cycle": injection,
               "injection_frequency": float(frequency[injection + 1]) if injection is not None
               and injection + 1 < len(frequency) else math.nan,
               "fine": int(fine[-1]), "coarse": int(coarse[-1]),
               "search_fine": sorted(set(fine[:injection].tolist())) if injection else [],
               "first_move": first_move(fine, coarse, inj_en),
               "bias_restarts": int(np.sum(record["bias_restart"][start:]))}

    # skews that the calibration dither produced, a reading lags its code by one cycle
    found = dither(fine.tolist())
    if found is not None:
        centre, begin, end = found
        skews = {}
        for offset in (-1, 1):
            skews[offset] = [float(skew[cycle + 1]) for cycle in range(begin, min(end, len(fine) - 1))
                             if fine[cycle] == centre + offset and valid[cycle + 1]]
        summary["dither"] = {"centre": centre, "first": begin, "last": end, "skews": skews}

    # behaviour after the first lock
    if first is not None:
        after = slice(first, None)
        low = np.flatnonzero(lock[after] == 0)
        runs = np.split(low, np.flatnonzero(np.diff(low) != 1) + 1) if len(low) else []
        locked_skew = skew[after][lock[after] == 1]
        summary.update({
            "held_cycles": len(fine) - first,
            "lock_coarse": int(coarse[first]),
            "lock_fine": int(fine[first]),
            "longest_drop": max((len(run) for run in runs), default=0),
            "worst_locked_skew_ps": float(np.nanmax(np.abs(locked_skew)))
            if np.any(np.isfinite(locked_skew)) else math.nan,
            "lock_drops": int(np.sum(np.diff(lock[after]) < 0)),
            "band_moves": int(np.sum(np.diff(coarse[after]) != 0)),
            "invalid_in_lock": int(np.sum(valid[after] == 0)),
            "worst_skew_ps": float(np.nanmax(np.abs(skew[after]))) if np.any(np.isfinite(skew[after])) else math.nan,
            "mean_skew_ps": float(np.nanmean(skew[-hold:])) if np.any(np.isfinite(skew[-hold:])) else math.nan,
            "fine_span": (int(fine[after].min()), int(fine[after].max())),
        })
    return summary


def first_move(fine, coarse, inj_en):
    """First cycle whose codes leave the preset (band 32, code 128) or that injects, None when none does."""
    moved = np.flatnonzero((np.asarray(fine) != 128) | (np.asarray(coarse) != 32) | (np.asarray(inj_en) != 0))
    return int(moved[0]) if len(moved) else None


def dither(fine, hold=8, minimum=16):
    """Centre code and cycle span of the calibration dither: runs of exactly hold cycles alternating between
    two codes two apart, at least minimum runs. None when there is none."""
    runs = []
    for cycle, code in enumerate(fine):
        if runs and runs[-1][0] == code:
            runs[-1][2] += 1
        else:
            runs.append([code, cycle, 1])
    best = None
    index = 0
    while index < len(runs):
        end = index
        while (end + 1 < len(runs) and runs[end][2] == hold and runs[end + 1][2] == hold
               and abs(runs[end + 1][0] - runs[end][0]) == 2
               and (end == index or runs[end + 1][0] == runs[end - 1][0])):
            end += 1
        count = end - index + 1
        if count >= minimum and runs[index][2] == hold and (best is None or count > best[2]):
            low = min(runs[index][0], runs[index + 1][0])
            best = (low + 1, runs[index][1], count)
        index = end + 1 if end > index else index + 1
    if best is None:
        return None
    centre, first, count = best
    return centre, first, first + count * hold


def decode_status(word):
    return {"lock": word & 1, "lost": word >> 1 & 1, "error": word >> 2 & 1, "fallback": word >> 3 & 1,
            "state": word >> 4 & 0xF}


REGISTERS = {"status": STATUS, "codes": CODES, "calibration": CALIBRATION, "scaled": SCALED}


async def read_registers(bank):
    registers = {}
    for name, address in REGISTERS.items():
        registers[name] = await bank.read(address, strobe=False)
        if address == CODES:
            registers["applied"] = [outputs["coarse"] | outputs["fine"] << 6 for outputs in bank.outputs]
    return [{name: values[lane] for name, values in registers.items()} for lane in range(bank.count)]


# simulator jobs

async def cold_job(bank, controls, max_cycles, after=0, drift=False):
    """Cold start: control written in the first cycle after reset, run to lock, then after more cycles.

    A monitor bank retires each lane once it has held lock, when nothing follows the lock.
    """
    start = bank.now
    await bank.cycle([(CONTROL, word, 1, 0) if word is not None else (0, 0, 0, 0) for word in controls])
    await bank.run_until_lock(max_cycles, start=start, retire=bank.monitor and not after)
    if drift:
        for lane in bank.lanes:
            lane.drift.start = bank.cycle_index
    await bank.run(after)
    if bank.monitor:
        registers = [{name: lane.get(address) for name, address in REGISTERS.items()} for lane in bank.registers]
    else:
        registers = await read_registers(bank)
    return [dict(summarise(record, start), registers=words) for record, words in zip(bank.trace, registers)]


async def register_job(bank, lock_cycles):
    """Every field, bad writes, N and mode changed in lock, and a loss of lock in the cycle of a status read."""
    checks = []

    def check(name, ok, detail=""):
        checks.append((name, bool(ok), detail))

    async def read(address, strobe=False):
        return (await bank.read(address, strobe))[0]

    async def settle(cycles=4):
        await bank.run(cycles)
        return bank.outputs[0]

    async def error_after(write):
        await read(STATUS, strobe=True)
        await bank.write(*write)
        await settle(2)
        first = await read(STATUS, strobe=True)
        second = await read(STATUS, strobe=True)
        return first >> 2 & 1, second >> 2 & 1

    # reset values
    reset = {address: await read(address) for address in range(8)}
    check("reset control", reset[CONTROL] == 16, f"{reset[CONTROL]:#06x}")
    check("reset manual", reset[MANUAL] == 32 | 128 << 6, f"{reset[MANUAL]:#06x}")
    check("reset trim", reset[TRIM] == 8, f"{reset[TRIM]:#06x}")
    check("reset status flags", reset[STATUS] & 0xF == 0, f"{reset[STATUS]:#06x}")
    check("reset calibration", reset[CALIBRATION] == 0 and reset[SCALED] == 0,
          f"{reset[CALIBRATION]:#06x} {reset[SCALED]:#06x}")
    ki, kp = reset[GAINS] & 0x3F, reset[GAINS] >> 6 & 0x3F
    limit = stable_gain(ki, kp)
    check("reset gains stable", ki > 0 and limit >= PRESET_MARGIN * ACCEPTED_GAIN,
          f"ki {ki} kp {kp} stable to G {limit:.1f}")

    # every writable field
    for n_ratio in (8, 12, 16):
        await bank.write(CONTROL, control_word(n_ratio))
        outputs = await settle()
        check(f"n_ratio {n_ratio}", await read(CONTROL) & 0x1F == n_ratio and outputs["n"] == n_ratio - 1,
              f"n output {outputs['n']}")
    await bank.write(CONTROL, control_word(16) | 1 << 7)
    await settle(2)
    check("restart self-clears", await read(CONTROL) == control_word(16), f"{await read(CONTROL):#06x}")
    await bank.write(GAINS, 5 | 9 << 6)
    check("gains field", await read(GAINS) == 5 | 9 << 6)
    await bank.write(GAINS, reset[GAINS])
    await bank.write(TRIM, 5)
    outputs = await settle(2)
    check("trim field", await read(TRIM) == 5 and outputs["trim"] == 5, f"trim output {outputs['trim']}")
    await bank.write(MANUAL, 20 | 77 << 6)
    await bank.write(CONTROL, control_word(16, "manual"))
    outputs = await settle(60)
    check("manual mode", await read(MANUAL) == 20 | 77 << 6 and (outputs["coarse"], outputs["fine"],
                                                                  outputs["inj_en"]) == (20, 77, 1),
          f"coarse {outputs['coarse']} fine {outputs['fine']} inj_en {outputs['inj_en']}")
    for mode in ("stochastic", "fallback", "automatic"):
        await bank.write(CONTROL, control_word(16, mode))
        check(f"mode {mode}", await read(CONTROL) == control_word(16, mode))

    # bad writes: ignored, sticky error until a status read
    for n_ratio in (0, 7, 17, 31):
        errors = await error_after((CONTROL, control_word(16) & ~0x1F | n_ratio))
        check(f"n_ratio {n_ratio} refused", errors == (1, 0) and await read(CONTROL) == control_word(16),
              f"error bit {errors}")
    writable = [await read(address) for address in (CONTROL, GAINS, MANUAL, TRIM)]
    for address in range(STATUS, 16):
        errors = await error_after((address, 0x5A5A))
        after = [await read(address) for address in (CONTROL, GAINS, MANUAL, TRIM)]
        check(f"write to {address} refused", errors == (1, 0) and after == writable,
              f"error bit {errors}, writable registers {'kept' if after == writable else 'changed'}")
    bank.bus_idle = STATUS
    await bank.write(7, 1)
    await settle(20)
    check("error kept while idling at status", await read(STATUS, strobe=True) >> 2 & 1)
    bank.bus_idle = 0

    # N changed in lock, then a mode change in lock
    await bank.write(TRIM, 8)
    await bank.write(CONTROL, control_word(16))
    start = bank.now
    await bank.run_until_lock(lock_cycles)
    locked = summarise(bank.trace[0], start)
    check("lock at N 16", locked["lock_flag_us"] is not None, f"lock at {locked['lock_flag_us']} us")
    codes = await read(CODES)
    outputs = bank.outputs[0]
    check("codes register", codes == outputs["coarse"] | outputs["fine"] << 6,
          f"{codes:#06x} with coarse {outputs['coarse']} fine {outputs['fine']}")
    start = bank.now
    await bank.write(CONTROL, control_word(12))
    await bank.run_until_lock(lock_cycles)
    relock = summarise(bank.trace[0], start)
    after = slice(start + 2, start + 52)
    restarted = not any(bank.trace[0]["inj_en"][after]) and not any(bank.trace[0]["lock"][after])
    check("N 16 to 12 in lock", restarted and relock["lock_flag_us"] is not None
          and relock["lock_flag_us"] <= LOCK_LIMIT_US and bank.outputs[0]["n"] == 11,
          f"restart {restarted}, relock {relock['lock_flag_us']} us, n {bank.outputs[0]['n']}")
    start = bank.now
    await bank.write(CONTROL, control_word(12, "fallback"))
    await bank.run_until_lock(lock_cycles)
    relock = summarise(bank.trace[0], start)
    restarted = not any(bank.trace[0]["inj_en"][start + 2:start + 52])
    status = decode_status(await read(STATUS))
    check("mode to fallback in lock", restarted and relock["lock_flag_us"] is not None and status["fallback"],
          f"restart {restarted}, relock {relock['lock_flag_us']} us, fallback {status['fallback']}")

    # loss of lock with the bus idling at status and a read strobe in every cycle around the event
    await bank.write(CONTROL, control_word(16))
    await bank.run_until_lock(lock_cycles)
    await read(STATUS, strobe=True)
    bank.bus_idle = STATUS
    bank.lanes[0].override = Slip(bank.cycle_index + 1, 24)
    seen = []
    for _ in range(48):
        seen.append(await read(STATUS, strobe=True) >> 1 & 1)
    check("loss of lock in the cycle of a read", sum(seen) >= 1 and not any(seen[-8:]),
          f"reads with the bit set: {sum(seen)} of 48")

    # the same event with the bus idling at status and no strobe, polled later
    bank.lanes[0].override = None
    await bank.run_until_lock(lock_cycles)
    await read(STATUS, strobe=True)
    bank.lanes[0].override = Slip(bank.cycle_index + 1, 24)
    await settle(80)
    first = await read(STATUS, strobe=True) >> 1 & 1
    second = await read(STATUS, strobe=True) >> 1 & 1
    check("loss of lock kept while idling at status", (first, second) == (1, 0), f"polls {first}, {second}")
    bank.bus_idle = 0
    return checks


def stable(integral, proportional):
    """The loop with three cycles of delay, z^4 - z^3 + (Ki + Kp) z - Kp, has every root inside the unit circle
    (Jury's test)."""
    rest = 1 - proportional ** 2
    return (integral > 0 and integral + 2 * proportional < 2 and rest > integral
            and rest ** 2 - integral * rest - (1 - proportional) * integral ** 2 > 0)


def stable_gain(ki, kp, top=200.0):
    """Largest G for which the loop at G ki / 256 and G kp / 256 is stable, to 0.01, by bisection."""
    scale = model.GAIN_SCALE
    if not stable(0.01 * ki / scale, 0.01 * kp / scale):
        return 0.0
    low, high = 0.01, top
    if stable(high * ki / scale, high * kp / scale):
        return high
    while high - low > 0.01:
        middle = (low + high) / 2
        if stable(middle * ki / scale, middle * kp / scale):
            low = middle
        else:
            high = middle
    return low


# cases

class Case:
    def __init__(self, name):
        self.name = name
        self.misses = []
        self.figures = ""

    def expect(self, ok, what):
        if not ok:
            self.misses.append(what)


def lanes_of(results, predicate):
    return [index for index, result in enumerate(results) if predicate(result)]


def in_lock(result, limit=LOCK_LIMIT_US):
    return (result["lock_us"] is not None and result["lock_us"] <= limit
            and result["lock_flag_us"] is not None and result["lock_flag_us"] <= limit)


def lock_span(results):
    times = [result["lock_flag_us"] for result in results if result["lock_flag_us"] is not None]
    return f"lock {min(times):.2f} to {max(times):.2f} us" if times else "no lock"


def startup_case(folder):
    case = Case("startup")
    params = model.Params.synthetic(ps_per_code=PS_PER_CODE[16])
    job = {"function": "hipspan.logic_bench:cold_job", "lanes": [Lane(plant_at(params, 16, 0.0))],
           "args": {"controls": [None], "max_cycles": 2 * LOCK_LIMIT, "after": 64}}
    result = harness.simulate(job, case.name, folder)[0]
    status = decode_status(result["registers"]["status"])
    codes = result["registers"]["codes"]
    coarse, fine = model.lock_point(params, 16)
    case.expect(result["first_move"] is not None and result["first_move"] >= RUNNING_CYCLES + FIRST_BIT_CYCLES,
                f"codes or injection left the preset at cycle {result['first_move']}")
    case.expect(result["bias_restarts"] == 0, f"{result['bias_restarts']} bias restarts")
    case.expect(in_lock(result), f"lock {result['lock_us']} us, lock output {result['lock_flag_us']} us")
    case.expect(not status["fallback"], "fallback selected")
    case.expect(codes == result["registers"]["applied"],
                f"codes register {codes:#06x} with {result['registers']['applied']:#06x} applied")
    case.expect(EDGE_MARGIN <= result["fine"] <= 255 - EDGE_MARGIN, f"lock code {result['fine']}")
    case.expect(abs(result.get("mean_skew_ps", math.nan)) <= PS_PER_CODE[16],
                f"mean skew {result.get('mean_skew_ps')} ps")
    case.figures = (f"first move at cycle {result['first_move']}, "
                    f"fine codes {result['search_fine']} before injection, injection at cycle "
                    f"{result['injection_cycle']}, lock {result['lock_us']} us (output "
                    f"{result['lock_flag_us']} us), band {result['coarse']} code {result['fine']} (model lock "
                    f"point {coarse}/{fine}), mean skew {result.get('mean_skew_ps', math.nan):.1f} ps, "
                    f"status {result['registers']['status']:#06x}")
    return case


def band_case(folder, n_ratio):
    case = Case(f"band_search_n{n_ratio}")
    lanes = []
    for position in POSITIONS:
        params = retuned(n_ratio, position)
        for phase in range(PHASES):
            lanes.append(Lane(plant_at(params, n_ratio, phase / PHASES, seed=phase + 1)))
    controls = [control_word(n_ratio)] * len(lanes)
    job = {"function": "hipspan.logic_bench:cold_job", "lanes": lanes, "monitor": True, "batch": BATCH,
           "per_lane": ["controls"], "args": {"controls": controls, "max_cycles": LOCK_LIMIT}}
    results = harness.simulate(job, case.name, folder)

    slow = lanes_of(results, lambda result: not in_lock(result))
    edge = lanes_of(results, lambda result: not EDGE_MARGIN <= result["fine"] <= 255 - EDGE_MARGIN)
    fallback = lanes_of(results, lambda result: decode_status(result["registers"]["status"])["fallback"])
    case.expect(not slow, f"{len(slow)} runs not locked within {LOCK_LIMIT_US:g} us, first {describe(slow[:3])}")
    case.expect(not edge, f"{len(edge)} lock codes within {EDGE_MARGIN} of a rail, first {describe(edge[:3])}")
    case.expect(not fallback, f"{len(fallback)} runs in fallback, first {describe(fallback[:3])}")
    codes = [result["fine"] for result in results]
    case.figures = (f"{len(results)} runs ({len(POSITIONS)} positions, {PHASES} phases), {lock_span(results)}, "
                    f"lock codes {min(codes)} to {max(codes)}, {len(slow)} slow, {len(edge)} near a rail, "
                    f"{len(fallback)} in fallback")
    return case


def describe(indices):
    return ", ".join(f"position {POSITIONS[index // PHASES]:.2f} phase {index % PHASES}" for index in indices) or "none"


def calibration_case(folder):
    case = Case("calibration")
    n_ratio = 8
    lanes, draws, centred = [], [], []
    for draw in range(10):
        params = model.Params.synthetic(sigma_ps=8.0, ps_per_code=8.0, seed=draw + 1)
        coarse, fine = model.lock_point(params, n_ratio)
        centred.append(model.calibrated_gain(params, model.skew_per_code_ps(params, n_ratio, coarse, fine)))
        draws.append(params)
        lanes.append(Lane(plant_at(params, n_ratio, draw / 10, seed=draw + 1)))
    job = {"function": "hipspan.logic_bench:cold_job", "lanes": lanes, "monitor": True,
           "args": {"controls": [control_word(n_ratio)] * len(lanes), "max_cycles": 2 * LOCK_LIMIT}}
    results = harness.simulate(job, case.name, folder)

    against_centre, against_dither, offsets = [], [], []
    for draw, (result, params, slope) in enumerate(zip(results, draws, centred)):
        label = f"draw {draw + 1}"
        status = decode_status(result["registers"]["status"])
        gain = (result["registers"]["calibration"] & 0xFF) / 8
        against_centre.append(gain / slope)
        gap = "" if model.scaled_gains(slope) else (f" (slope {slope:.3f}, for which no ki in 2 to 63 gives G ki / 256 "
                                                     "within 0.09 to 0.16, so the register map's rule selects fallback)")
        case.expect(not status["fallback"], f"{label} selected fallback{gap}")
        case.expect(abs(gain / slope - 1) <= GAIN_TOLERANCE, f"{label} read G {gain:.3f} against {slope:.3f}{gap}")
        own = dither_slope(params, result.get("dither"))
        if own:
            against_dither.append(gain / own)
            offsets.append(dither_offset_ps(params, result["dither"]))
        ki, kp = result["registers"]["scaled"] & 0x3F, result["registers"]["scaled"] >> 6 & 0x3F
        scaled = model.scaled_gains(gain) if gain > 0 else None
        case.expect(scaled is not None and abs(ki - scaled[0]) <= 1 and abs(kp - scaled[1]) <= 1,
                    f"{label} scaled ki {ki} kp {kp} for G {gain:.3f}")
        case.expect(in_lock(result, 2 * LOCK_LIMIT_US), f"{label} not locked")
    fallback = sum(decode_status(r["registers"]["status"])["fallback"] for r in results)
    case.figures = (f"N 8, 10 draws at 8 ps sigma and 8 ps a code, slope {min(centred):.2f} to {max(centred):.2f} "
                    f"codes a fine code, G read at {', '.join(f'{ratio:.2f}' for ratio in against_centre)} of it; "
                    f"{span(against_dither, '.3f')} of the slope over its own dither, whose centre code sits "
                    f"{span(offsets, '.1f')} ps from the converter centre; {fallback} in fallback, "
                    f"{lock_span(results)}")
    return case


def dither_offset_ps(params, found):
    mean = (np.mean(found["skews"][-1]) + np.mean(found["skews"][1])) / 2
    return float(mean - model.converter_centre_ps(params))


def dither_slope(params, found):
    """Converter slope in codes a fine code over the dither, from the plant's mean transfer at the skews that
    each polarity gave."""
    if not found or not found["skews"][-1] or not found["skews"][1]:
        return None
    means = {offset: float(np.mean(params.mean_popcount(np.array(skews))))
             for offset, skews in found["skews"].items()}
    return abs(means[-1] - means[1]) / 2


def span(values, form):
    return f"{min(values):{form}} to {max(values):{form}}" if values else "none"


def failing_calibration_case(folder):
    case = Case("calibration_fails")
    lanes, labels = [], []
    for n_ratio in (8, 12, 16):
        params = model.Params.synthetic(ps_per_code=PS_PER_CODE[n_ratio])
        for label, override in (("stuck at 31", Stuck(31)), ("toggling 0 and 31", Toggle(0, 31))):
            lanes.append(Lane(plant_at(params, n_ratio, 0.35), override=override))
            labels.append(f"N {n_ratio} {label}")
    controls = [control_word(n_ratio) for n_ratio in (8, 8, 12, 12, 16, 16)]
    results = hold_job(case, folder, lanes, controls)
    judge_hold(case, results, labels, fallback=True)
    return case


def forced_fallback_case(folder):
    case = Case("fallback_forced")
    lanes, labels = [], []
    for n_ratio in (8, 12, 16):
        params = model.Params.synthetic(ps_per_code=PS_PER_CODE[n_ratio])
        lanes.append(Lane(plant_at(params, n_ratio, 0.6)))
        labels.append(f"N {n_ratio}")
    controls = [control_word(n_ratio, "fallback") for n_ratio in (8, 12, 16)]
    results = hold_job(case, folder, lanes, controls)
    judge_hold(case, results, labels, fallback=True)
    return case


def hold_job(case, folder, lanes, controls):
    job = {"function": "hipspan.logic_bench:cold_job", "lanes": lanes,
           "args": {"controls": controls, "max_cycles": 2 * LOCK_LIMIT, "after": HOLD}}
    return harness.simulate(job, case.name, folder)


def judge_hold(case, results, labels, fallback):
    for label, result in zip(labels, results):
        status = decode_status(result["registers"]["status"])
        case.expect(in_lock(result, LOCK_LIMIT_US + HOLD_US), f"{label}: codes not settled at the end")
        case.expect(result["first_lock_us"] is not None and result["first_lock_us"] <= LOCK_LIMIT_US,
                    f"{label}: first lock at {result['first_lock_us']} us")
        case.expect(result.get("held_cycles", 0) >= HOLD and result.get("lock_drops", 1) == 0 and not status["lost"],
                    f"{label}: lock held {result.get('held_cycles', 0) * T_REF_US:.1f} us with "
                    f"{result.get('lock_drops')} drops, loss of lock bit {status['lost']}")
        case.expect(bool(status["fallback"]) == fallback, f"{label}: fallback bit {status['fallback']}")
    held = [result.get("held_cycles", 0) * T_REF_US for result in results]
    case.figures = (f"{', '.join(labels)}: {lock_span(results)}, held {min(held):.1f} to {max(held):.1f} us, "
                    f"fallback bits {[decode_status(r['registers']['status'])['fallback'] for r in results]}, "
                    f"drops {[r.get('lock_drops') for r in results]}")


def injection_case(folder, mode):
    case = Case(f"injection_{mode}")
    lanes, labels, ratios = [], [], []
    for n_ratio in (8, 16):
        params = model.Params.synthetic(ps_per_code=PS_PER_CODE[n_ratio])
        for residual in RESIDUALS:
            for phase in range(PHASES):
                # even phases start with the line slow, odd ones with it fast
                signed = residual if phase % 2 == 0 else -residual
                lanes.append(Lane(plant_at(params, n_ratio, phase / PHASES, seed=phase + 1),
                                  drift=Residual(signed, n_ratio)))
                labels.append(f"N {n_ratio} residual {signed:+.1f} phase {phase}")
                ratios.append(n_ratio)
    controls = [control_word(n_ratio, "automatic" if mode == "stochastic" else "fallback") for n_ratio in ratios]
    job = {"function": "hipspan.logic_bench:cold_job", "lanes": lanes, "monitor": True, "batch": BATCH,
           "per_lane": ["controls"], "args": {"controls": controls, "max_cycles": LOCK_LIMIT}}
    results = harness.simulate(job, case.name, folder)

    residuals = [(target(n_ratio) - result["injection_frequency"]) / BAND_STEP_HZ
                 for n_ratio, result in zip(ratios, results)]
    slow = [label for label, result in zip(labels, results) if not in_lock(result)]
    wrong = [label for label, result in zip(labels, results)
             if decode_status(result["registers"]["status"])["fallback"] != (mode == "fallback")]
    case.expect(not slow, f"{len(slow)} runs not locked within {LOCK_LIMIT_US:g} us, by residual: {tally(slow)}")
    case.expect(not wrong, f"{len(wrong)} runs in the wrong mode, by residual: {tally(wrong)}")
    sizes = np.abs(residuals)
    case.figures = (f"{len(results)} runs, residual at injection {np.nanmin(sizes):.2f} to {np.nanmax(sizes):.2f} "
                    f"band either way, {lock_span(results)}, {len(slow)} slow, {len(wrong)} in the wrong mode")
    return case


def tally(labels):
    """Count of labels a group, the group being the label without its phase."""
    groups = {}
    for label in labels:
        group = label.rsplit(" phase ", 1)[0]
        groups[group] = groups.get(group, 0) + 1
    return ", ".join(f"{group} {count}" for group, count in groups.items())


def drift_case(folder):
    case = Case("drift")
    lanes, labels = [], []
    for rate in (1e-5, -1e-5):
        for phase in (0.1, 0.5, 0.8):
            params = model.Params.synthetic(ps_per_code=PS_PER_CODE[16])
            lanes.append(Lane(plant_at(params, 16, phase, seed=int(10 * phase)), drift=Drift(rate)))
            labels.append(f"{'faster' if rate > 0 else 'slower'} from phase {phase}")
    job = {"function": "hipspan.logic_bench:cold_job", "lanes": lanes,
           "args": {"controls": [None] * len(lanes), "max_cycles": 2 * LOCK_LIMIT, "after": 4000, "drift": True}}
    results = harness.simulate(job, case.name, folder)

    for label, result in zip(labels, results):
        status = decode_status(result["registers"]["status"])
        case.expect(result.get("band_moves", 0) >= 1, f"{label}: no band move")
        case.expect(result.get("lock_drops", 1) == 0 and not status["lost"] and result["lock_flag_us"] is not None,
                    f"{label}: lock dropped {result.get('lock_drops')} times, loss of lock bit {status['lost']}")
        case.expect(result.get("invalid_in_lock", 1) == 0, f"{label}: {result.get('invalid_in_lock')} invalid cycles")
        case.expect(result.get("worst_skew_ps", math.inf) <= DRIFT_SKEW_PS,
                    f"{label}: skew reached {result.get('worst_skew_ps'):.1f} ps")
    steps = [result["registers"]["calibration"] >> 8 for result in results]
    case.figures = "; ".join(
        f"{label}: band moves {result.get('band_moves')}, worst skew {result.get('worst_skew_ps', math.nan):.1f} ps, "
        f"coarse step {step} codes, {result.get('lock_drops')} lock drops"
        for label, result, step in zip(labels, results, steps))
    codes_a_band = BAND_STEP_HZ / target(16) / (PS_PER_CODE[16] * 1e-12 / model.T_REF)
    case.figures += f" (line 1e-5 a cycle, {codes_a_band:.0f} codes a band)"
    return case


def band_step(params, band):
    """Fine codes that one band move up from band is worth, from the plant's line table."""
    codes = np.arange(model.FINE_CODES, dtype=float)
    return float(codes[-1] - np.interp(params.table[band, -1], params.table[band + 1], codes))


def drift_n8_case(folder, mode):
    """Drift at N = 8 where a band is 139 to 163 codes wide, so that the lock codes of these band positions
    leave the trim no move and the first band move in lock has to measure the step."""
    case = Case(f"drift_n8_{mode}")
    n_ratio = 8
    lanes, labels, draws = [], [], []
    for ps_per_code in DRIFT_N8_PS:
        for position in DRIFT_N8_POSITIONS:
            params = retuned(n_ratio, position, ps_per_code=ps_per_code)
            for rate in (1e-5, -1e-5):
                lanes.append(Lane(plant_at(params, n_ratio, position, seed=len(lanes) + 1), drift=Drift(rate)))
                labels.append(f"{ps_per_code} ps position {position} {'faster' if rate > 0 else 'slower'}")
                draws.append(params)
    control = control_word(n_ratio, "automatic" if mode == "stochastic" else "fallback")
    job = {"function": "hipspan.logic_bench:cold_job", "lanes": lanes, "batch": BATCH, "per_lane": ["controls"],
           "args": {"controls": [control] * len(lanes), "max_cycles": 2 * LOCK_LIMIT, "after": DRIFT_N8_AFTER,
                    "drift": True}}
    results = harness.simulate(job, case.name, folder)

    skews, drops, errors = [], [], []
    for label, result, params in zip(labels, results, draws):
        status = decode_status(result["registers"]["status"])
        step = result["registers"]["calibration"] >> 8
        # a faster line takes the code down, so the first move goes to the band below the lock band
        first = result["lock_coarse"] - 1 if label.endswith("faster") else result["lock_coarse"]
        true = band_step(params, first) if 0 <= first < model.COARSE_CODES - 1 else math.nan
        error = 100 * (step / true - 1) if math.isfinite(true) else math.nan
        skews.append(result.get("worst_locked_skew_ps", math.nan))
        drops.append(result.get("longest_drop", 0))
        errors.append(error)
        case.expect(result["first_lock_us"] is not None and result["first_lock_us"] <= LOCK_LIMIT_US,
                    f"{label}: first lock at {result['first_lock_us']} us")
        case.expect(bool(status["fallback"]) == (mode == "fallback"), f"{label}: fallback bit {status['fallback']}")
        case.expect(result.get("band_moves", 0) >= 1, f"{label}: no band move")
        case.expect(not status["lost"] and result["lock_flag_us"] is not None,
                    f"{label}: loss of lock bit {status['lost']}, lock output at the end {result['lock_flag_us']}")
        case.expect(result.get("lock_drops", 1) <= 1 and result.get("longest_drop", 0) <= DRIFT_N8_DROP,
                    f"{label}: lock dropped {result.get('lock_drops')} times, the longest "
                    f"{result.get('longest_drop', 0)} cycles")
        case.expect(result.get("worst_locked_skew_ps", math.inf) <= DRIFT_SKEW_PS,
                    f"{label}: skew reached {result.get('worst_locked_skew_ps', math.nan):.1f} ps in lock")
        case.expect(abs(error) <= DRIFT_N8_STEP_PCT, f"{label}: coarse step {step} codes against {true:.1f}")
    case.figures = (f"{len(results)} runs, worst skew in lock {span(skews, '.1f')} ps, longest lock drop "
                    f"{max(drops)} cycles, coarse step {span(errors, '+.1f')}% off the plant's, {lock_span(results)}")
    return case


def still_start_case(folder):
    case = Case("startup_still")
    lanes, labels, ratios, still = [], [], [], []
    for n_ratio, cycles in ((8, STILL_CYCLES), (12, STILL_CYCLES), (16, STILL_CYCLES), (16, BIAS_STILL_CYCLES)):
        params = model.Params.synthetic(ps_per_code=PS_PER_CODE[n_ratio])
        lanes.append(Lane(plant_at(params, n_ratio, 0.3, seed=n_ratio), override=Still(cycles)))
        labels.append(f"N {n_ratio} still {cycles}")
        ratios.append(n_ratio)
        still.append(cycles)
    job = {"function": "hipspan.logic_bench:cold_job", "lanes": lanes, "monitor": True,
           "args": {"controls": [control_word(n_ratio) for n_ratio in ratios], "max_cycles": 2 * LOCK_LIMIT}}
    results = harness.simulate(job, case.name, folder)

    for label, result, n_ratio, cycles in zip(labels, results, ratios, still):
        status = decode_status(result["registers"]["status"])
        # the trace starts after the reset cycles, while the line is still from the first of them
        waited = cycles - harness.RESET_CYCLES - 1
        restarts = 1 if cycles >= harness.RESET_CYCLES + 1 + BIAS_LIMIT else 0
        case.expect(in_lock(result), f"{label}: lock {result['lock_us']} us, output {result['lock_flag_us']} us")
        case.expect(not status["fallback"], f"{label}: fallback selected")
        case.expect(result["first_move"] is not None and result["first_move"] >= waited + RUNNING_CYCLES
                    + FIRST_BIT_CYCLES, f"{label}: codes or injection left the preset at cycle {result['first_move']}")
        case.expect(result["bias_restarts"] == restarts, f"{label}: {result['bias_restarts']} bias restarts")
        coarse, _ = model.lock_point(model.Params.synthetic(ps_per_code=PS_PER_CODE[n_ratio]), n_ratio)
        case.expect(result["coarse"] == coarse, f"{label}: band {result['coarse']} against {coarse}")
    case.figures = "; ".join(
        f"{label}: first move at cycle {result['first_move']}, {result['bias_restarts']} bias restarts, lock "
        f"{result['lock_flag_us']} us in band {result['coarse']}" for label, result in zip(labels, results))
    return case


def large_gain_case(folder):
    case = Case("large_gain")
    n_ratio = 8
    params = model.Params.synthetic(sigma_ps=8.0, ps_per_code=PS_PER_CODE[n_ratio])
    coarse, fine = model.lock_point(params, n_ratio)
    gain = model.calibrated_gain(params, model.skew_per_code_ps(params, n_ratio, coarse, fine))
    lanes = [Lane(plant_at(params, n_ratio, phase / 4, seed=phase + 1)) for phase in range(4)]
    job = {"function": "hipspan.logic_bench:cold_job", "lanes": lanes, "monitor": True,
           "args": {"controls": [control_word(n_ratio)] * 4, "max_cycles": LOCK_LIMIT}}
    results = harness.simulate(job, case.name, folder)

    case.expect(gain >= LARGEST_GAIN, f"plant G {gain:.2f} below {LARGEST_GAIN}")
    for phase, result in enumerate(results):
        status = decode_status(result["registers"]["status"])
        case.expect(in_lock(result), f"phase {phase}: lock {result['lock_us']} us, output {result['lock_flag_us']} us")
        case.expect(not status["fallback"], f"phase {phase}: fallback selected")
    read = [(result["registers"]["calibration"] & 0xFF) / 8 for result in results]
    case.figures = (f"N 8, plant G {gain:.2f} codes a fine code, G read {min(read):.2f} to {max(read):.2f}, "
                    f"{lock_span(results)}, "
                    f"{sum(decode_status(r['registers']['status'])['fallback'] for r in results)} of 4 in fallback")
    return case


def register_case(folder):
    case = Case("registers")
    params = model.Params.synthetic(ps_per_code=PS_PER_CODE[16])
    job = {"function": "hipspan.logic_bench:register_job", "lanes": [Lane(plant_at(params, 16, 0.2))],
           "args": {"lock_cycles": 2 * LOCK_LIMIT}}
    checks = harness.simulate(job, case.name, folder)
    for name, ok, detail in checks:
        case.expect(ok, f"{name} ({detail})" if detail else name)
    case.figures = f"{sum(ok for _, ok, _ in checks)} of {len(checks)} checks"
    return case


CASES = [("startup", startup_case, ()), ("band_search_n8", band_case, (8,)), ("band_search_n12", band_case, (12,)),
         ("band_search_n16", band_case, (16,)), ("calibration", calibration_case, ()),
         ("calibration_fails", failing_calibration_case, ()), ("fallback_forced", forced_fallback_case, ()),
         ("injection_stochastic", injection_case, ("stochastic",)),
         ("injection_fallback", injection_case, ("fallback",)), ("drift", drift_case, ()),
         ("large_gain", large_gain_case, ()), ("registers", register_case, ()),
         ("startup_still", still_start_case, ()), ("drift_n8_stochastic", drift_n8_case, ("stochastic",)),
         ("drift_n8_fallback", drift_n8_case, ("fallback",))]


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(arguments=()):
    strict = "--strict" in arguments
    selected = [argument for argument in arguments if argument != "--strict"]
    unknown = set(selected) - {name for name, _, _ in CASES}
    if unknown:
        print(f"logic bench: no case {', '.join(sorted(unknown))}", file=sys.stderr)
        return 2
    folder = harness.run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    failures = 0
    broken = []
    cases = [case for case in CASES if not selected or case[0] in selected]
    for name, make, arguments in cases:
        before = cpu_seconds()
        try:
            case = make(folder, *arguments)
        except (harness.SimulationError, OSError, ValueError, RuntimeError, KeyError) as error:
            print(f"case {name}: did not run: {error!r}")
            broken.append(name)
            failures += 1
            continue
        spent = cpu_seconds() - before
        verdict = "pass" if not case.misses else "FAIL"
        print(f"case {case.name}: {verdict}, {case.figures}, cpu {spent:.1f} s")
        for miss in case.misses:
            print(f"    miss: {miss}")
        failures += bool(case.misses)
        sys.stdout.flush()

    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if broken:
        print(f"logic bench: {len(broken)} cases could not run", file=sys.stderr)
        return 1

    # a failed case is a figure for signoff, and an exit code only for a fault's own command
    return 1 if strict and failures else 0


if __name__ == "__main__":
    # run from the imported module, so that the plants and overrides pickle under its own name
    from hipspan import logic_bench

    sys.exit(logic_bench.main(sys.argv[1:]))
