"""cocotb harness that closes hs_logic's loops around the model's Plant in Icarus."""
import importlib
import math
import os
import pickle
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BANK = ROOT / "benches" / "logic" / "hs_logic_bank.sv"
TOP = "hs_logic_bank"

T_REF_NS = 20
T_REF_US = T_REF_NS / 1000
RESET_CYCLES = 4
LOCK_HOLD = 32
LOCK_TOLERANCE = 2

CONTROL, GAINS, MANUAL, TRIM, STATUS, CODES, CALIBRATION, SCALED = range(8)
MODES = {"automatic": 0, "stochastic": 1, "fallback": 2, "manual": 3}
SIGN = 1 << 31

LANE_IN = 9
LANE_OUT = 41
MONITORED = (STATUS, CALIBRATION, SCALED, CODES)
TRACED = ("fine", "coarse", "inj_en", "lock", "bias_restart")


class SimulationError(RuntimeError):
    pass


# folders and build

def run_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "logic"


def sources():
    top = RTL / "hs_logic.sv"
    if not top.is_file():
        raise SimulationError(f"{top} is missing")

    # the co-simulation wrappers are ngspice's, not part of hs_logic
    modules = sorted(path for path in RTL.glob("*.sv") if not path.stem.endswith("_cosim"))
    return modules + [BANK]


def build(lanes, folder=None):
    from cocotb_tools.runner import get_runner

    folder = Path(folder or run_folder()).resolve()
    target = folder / f"icarus_{lanes}"
    try:
        get_runner("icarus").build(sources=sources(), hdl_toplevel=TOP, parameters={"LANES": lanes},
                                   build_dir=target, timescale=("1ns", "1ps"), always=True,
                                   log_file=folder / f"build_{lanes}.log")
    except (Exception, SystemExit) as error:
        raise SimulationError(f"Icarus build of {lanes} lanes failed ({error}), see {folder}/build_{lanes}.log")
    return target


_built = set()


def simulate(job, name, folder=None):
    """Run one job (a coroutine function and its lanes) in Icarus and return its result.

    job["function"] is "module:function", called in the simulator as function(bank, **job["args"]). With
    job["batch"] the lanes run that many at a time, each group after its own reset, the arguments named in
    job["per_lane"] are split with them and the function's lists of results are joined. A small bank runs
    faster a lane in Icarus, whose cost a lane and cycle nearly doubles from 5 lanes to 80.
    """
    from cocotb_tools.runner import get_results, get_runner

    folder = Path(folder or run_folder()).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # build once a process, so that a run never simulates an older rtl/ left in the folder
    lanes = min(len(job["lanes"]), job.get("batch") or len(job["lanes"]))
    target = folder / f"icarus_{lanes}"
    if target not in _built:
        build(lanes, folder)
        _built.add(target)

    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    request = work / "job.pkl"
    answer = work / "result.pkl"
    answer.unlink(missing_ok=True)
    request.write_bytes(pickle.dumps(job))

    environment = {"HIPSPAN_JOB": str(request), "HIPSPAN_RESULT": str(answer), "COCOTB_LOG_LEVEL": "WARNING",
                   "PYTHONHASHSEED": "0"}
    results = work / "results.xml"

    # the runner hands this process's sys.path to the simulator as its PYTHONPATH, whatever extra_env says
    saved = list(sys.path)
    sys.path.insert(0, str(ROOT))
    try:
        get_runner("icarus").test(test_module="hipspan.harness", testcase="run_job", hdl_toplevel=TOP,
                                  hdl_toplevel_lang="verilog", build_dir=target, test_dir=work,
                                  extra_env=environment, results_xml=str(results), seed=1, log_file=work / "sim.log")
        tests, failed = get_results(results)
    except (Exception, SystemExit) as error:
        raise SimulationError(f"{name}: simulation did not finish ({error!r}), see {work}/sim.log")
    finally:
        sys.path[:] = saved
    if tests != 1 or failed or not answer.is_file():
        raise SimulationError(f"{name}: simulation failed, see {work}/sim.log")
    return pickle.loads(answer.read_bytes())


# measurement

def _codes(name, values, top):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be 1-D, got shape {array.shape}")
    if not np.all(np.isfinite(array)) or np.any(array != np.round(array)):
        raise ValueError(f"{name} holds a value that is not an integer code")
    if np.any(array < 0) or np.any(array > top):
        raise ValueError(f"{name} holds a code outside 0 to {top}")
    return array.astype(int)


def settle_cycle(fine, coarse, inj_en=None, hold=LOCK_HOLD, tolerance=LOCK_TOLERANCE):
    """First cycle from which the codes stay settled to the end, or None when the last hold cycles are not.

    Settled means injection on, the last cycle's band, and the fine code within tolerance of its mean over the
    last hold cycles.
    """
    fine = _codes("fine", fine, 255)
    coarse = _codes("coarse", coarse, 63)
    inj_en = _codes("inj_en", np.ones(len(fine)) if inj_en is None else inj_en, 1)
    if not len(fine) == len(coarse) == len(inj_en):
        raise ValueError(f"fine, coarse and inj_en have {len(fine)}, {len(coarse)} and {len(inj_en)} cycles")
    if len(fine) < hold:
        raise ValueError(f"{len(fine)} cycles, needs at least {hold}")

    centre = fine[-hold:].mean()
    inside = (coarse == coarse[-1]) & (np.abs(fine - centre) <= tolerance) & (inj_en == 1)
    if not inside[-hold:].all():
        return None
    outside = np.flatnonzero(~inside)
    return int(outside[-1]) + 1 if len(outside) else 0


def flag_cycle(flag):
    """First cycle of the flag's last run of ones that lasts to the end, or None when it ends low."""
    flag = _codes("flag", flag, 1)
    if not len(flag):
        raise ValueError("flag has no cycles")
    if not flag[-1]:
        return None
    low = np.flatnonzero(flag == 0)
    return int(low[-1]) + 1 if len(low) else 0


def to_us(cycle):
    return None if cycle is None else cycle * T_REF_US


def lock_times(trace, start=0, hold=LOCK_HOLD):
    """Lock time in us from cycle start of a lane's trace: codes settled, and the lock output asserted."""
    settled = settle_cycle(trace["fine"][start:], trace["coarse"][start:], trace["inj_en"][start:], hold)
    asserted = flag_cycle(trace["lock"][start:])
    return to_us(settled), to_us(asserted)


# lane packing

def pack(values, width):
    word = 0
    for lane, value in enumerate(values):
        if not 0 <= value < 1 << width:
            raise ValueError(f"lane {lane}: {value} does not fit in {width} bits")
        word |= value << (width * lane)
    return word


def unpack(word, width, lanes):
    mask = (1 << width) - 1
    return [(word >> (width * lane)) & mask for lane in range(lanes)]


def pack_flags(reading):
    for name in ("valid", "early", "late", "count", "wrap"):
        if name not in reading:
            raise ValueError(f"plant reading has no {name}")
    if not 0 <= reading["count"] < 16 or not 0 <= reading["wrap"] < 4:
        raise ValueError(f"count {reading['count']} or wrap {reading['wrap']} out of range")
    return (int(bool(reading["valid"])) | int(bool(reading["early"])) << 1 | int(bool(reading["late"])) << 2
            | int(reading["count"]) << 3 | int(reading["wrap"]) << 7)


def split_outputs(word):
    return {"fine": word & 0xFF, "coarse": (word >> 8) & 0x3F, "n": (word >> 14) & 0xF, "inj_en": (word >> 18) & 1,
            "trim": (word >> 19) & 0xF, "lock": (word >> 23) & 1, "rdata": (word >> 24) & 0xFFFF,
            "bias_restart": (word >> 40) & 1}


# converter overrides, applied to the plant's reading before it reaches the logic

class Stuck:
    def __init__(self, popcount):
        self.bits = (1 << popcount) - 1

    def __call__(self, cycle, reading):
        return dict(reading, q=(reading["q"] & SIGN) | self.bits)


class Toggle:
    def __init__(self, low, high):
        self.bits = ((1 << low) - 1, (1 << high) - 1)

    def __call__(self, cycle, reading):
        return dict(reading, q=(reading["q"] & SIGN) | self.bits[cycle % 2])


class Slip:
    """Invalid cycles from a given cycle on, as when the line edge leaves the window."""

    def __init__(self, start, cycles, early=True):
        self.start = start
        self.stop = start + cycles
        self.early = early

    def __call__(self, cycle, reading):
        if self.start <= cycle < self.stop:
            return dict(reading, valid=False, early=self.early, late=not self.early, skew_ps=float("nan"))
        return reading


class Still:
    """A line that does not run for its first cycles: the divider's count and wrap keep their first values, no
    window opens, and the reference reaches every arbiter first."""

    def __init__(self, cycles):
        self.cycles = cycles
        self.held = None

    def __call__(self, cycle, reading):
        if cycle >= self.cycles:
            return reading
        if self.held is None:
            self.held = (reading["count"], reading["wrap"])
        count, wrap = self.held
        return dict(reading, count=count, wrap=wrap, valid=False, early=False, late=False, skew_ps=float("nan"),
                    q=0xFFFFFFFF)


class Lane:
    """One copy of the logic with its plant, an optional reading override and an optional drift of the plant.

    A drift is called before every step of the plant with the plant, the cycle and the logic's outputs.
    """

    def __init__(self, plant, override=None, drift=None):
        self.plant = plant
        self.override = override
        self.drift = drift


# the simulator side

class Bank:
    """Drives every lane of hs_logic_bank from its Plant, one reference cycle a call to cycle().

    The arbiters decide on reference edge k + 1 and are retimed on the falling edge after it, so the reading
    that the plant returns after edge k is applied one cycle later: flags, count and wrap just after edge
    k + 1, q just after the falling edge that follows. The logic registers the reading at edge k + 2, and the
    code set at edge k therefore moves again at edge k + 3, the three cycles of delay of the loop.
    """

    def __init__(self, dut, lanes, monitor=False):
        from cocotb.triggers import FallingEdge, RisingEdge

        self.dut = dut
        self.lanes = list(lanes)
        self.count = len(self.lanes)
        # lanes beyond the job's stay in reset
        if not 0 < self.count <= int(dut.LANES.value):
            raise SimulationError(f"the bank was built with {int(dut.LANES.value)} lanes, the job has {self.count}")
        self.rise = RisingEdge(dut.clk)
        self.fall = FallingEdge(dut.clk)
        self.cycle_index = 0
        self.released = None
        self.bus_idle = 0
        self.monitor = monitor
        self.pending = [None] * self.count
        self.retired = [False] * self.count
        self.locked_run = [0] * self.count
        self.sweep_from = None
        self.read_after = LOCK_HOLD
        self.addresses = [0] * self.count
        self.registers = [{} for _ in range(self.count)]
        self.bus = {"reg_addr": 0, "reg_wdata": 0, "reg_write": 0, "reg_read": 0}
        self.trace = [{key: [] for key in TRACED + ("valid", "early", "late", "skew_ps", "frequency")}
                      for _ in range(self.count)]
        self.outputs = [None] * self.count

    async def start(self, clock=True):
        from cocotb.clock import Clock

        for signal in ("q", "flags", "reg_addr", "reg_wdata", "reg_write", "reg_read"):
            getattr(self.dut, signal).value = 0
        self.dut.rst_n.value = 0
        if clock:
            Clock(self.dut.clk, T_REF_NS, unit="ns").start(start_high=False)
        await self.reset()

    async def reset(self, cycles=RESET_CYCLES):
        self.dut.rst_n.value = 0
        for _ in range(cycles):
            await self.cycle()
        await self.rise
        self.resets = (1 << self.count) - 1
        self.dut.rst_n.value = self.resets
        self.released = self.now
        await self._first_half(None)
        await self._second_half()

    def _drive_bus(self, bus):
        # a bus entry is (address, data, write, read), for every lane or as a list a lane; an idle lane
        # either rests at bus_idle or, as a monitor, reads the status registers in turn without a strobe
        # once it has held lock or the run is about to end
        if bus is None:
            if self.monitor:
                address = MONITORED[self.cycle_index % len(MONITORED)]
                sweep = self.sweep_from is not None and self.cycle_index >= self.sweep_from
                bus = [(address if sweep or run >= self.read_after else STATUS, 0, 0, 0) for run in self.locked_run]
            else:
                bus = (self.bus_idle, 0, 0, 0)
        entries = bus if isinstance(bus, list) else [bus] * self.count
        fields = list(zip(*entries))
        self.addresses = list(fields[0])
        values = {"reg_addr": pack(fields[0], 4), "reg_wdata": pack(fields[1], 16),
                  "reg_write": pack(fields[2], 1), "reg_read": pack(fields[3], 1)}
        for name, value in values.items():
            if self.bus[name] != value:
                getattr(self.dut, name).value = value
                self.bus[name] = value

    async def cycle(self, bus=None):
        await self.rise
        await self._first_half(bus)
        await self._second_half()
        return self.outputs

    async def _first_half(self, bus):
        self._drive_bus(bus)
        if self.pending[0] is not None:
            self.dut.flags.value = pack([pack_flags(reading) for reading in self.pending], LANE_IN)

    async def _second_half(self):
        await self.fall
        raw = self.dut.outputs.value
        try:
            words = unpack(raw.to_unsigned(), LANE_OUT, self.count)
        except ValueError:
            raise SimulationError(f"cycle {self.cycle_index}: an output of hs_logic is unknown ({raw})") from None
        if self.pending[0] is not None:
            self.dut.q.value = pack([int(reading["q"]) & 0xFFFFFFFF for reading in self.pending], 32)

        for index, (lane, word) in enumerate(zip(self.lanes, words)):
            # a retired lane keeps its last reading, so its inputs stop changing
            if self.retired[index]:
                continue
            outputs = split_outputs(word)
            self.outputs[index] = outputs
            self.registers[index][self.addresses[index]] = outputs["rdata"]
            self.locked_run[index] = self.locked_run[index] + 1 if outputs["lock"] else 0
            applied = self.pending[index]
            record = self.trace[index]
            for key in TRACED:
                record[key].append(outputs[key])
            for key in ("valid", "early", "late"):
                record[key].append(int(bool(applied[key])) if applied else 0)
            record["skew_ps"].append(float(applied["skew_ps"]) if applied else math.nan)
            record["frequency"].append(float(applied["frequency"]) if applied else math.nan)

            if lane.drift is not None:
                lane.drift(lane.plant, self.cycle_index, outputs)
            reading = lane.plant.cycle(outputs["coarse"], outputs["fine"], outputs["n"], bool(outputs["inj_en"]))
            if lane.override is not None:
                reading = lane.override(self.cycle_index, reading)
            self.pending[index] = reading
        self.cycle_index += 1

    @property
    def now(self):
        """Cycles since the start of the reset, the index of the next trace entry of a lane still running."""
        return self.cycle_index

    async def write(self, address, data, lanes=None):
        entry = (address, data, 1, 0)
        await self.cycle(entry if lanes is None else [entry if lane in lanes else (self.bus_idle, 0, 0, 0)
                                                      for lane in range(self.count)])

    async def read(self, address, strobe=True):
        """Value of a register in every lane, as the bus captures it at the end of the cycle."""
        outputs = await self.cycle((address, 0, 0, int(strobe)))
        return [lane["rdata"] for lane in outputs]

    async def run(self, cycles, until=None):
        for _ in range(cycles):
            await self.cycle()
            if until is not None and until(self):
                return True
        return False

    async def run_until_lock(self, max_cycles, hold=LOCK_HOLD, start=None, retire=False):
        """Cycle until every lane has held lock for hold cycles, or max_cycles.

        With retire, a lane that has held lock stops there: its plant is no longer stepped, its inputs stay
        as they were and its copy of the logic is held in reset, which saves most of its simulation time. A
        monitor bank keeps its status registers as they were read then. Returns, a lane, the lock time in us
        from cycle start (codes settled, and the lock output asserted, None when not reached) and the code
        trajectory from start.
        """
        start = self.now if start is None else start
        self.locked_run = [0] * self.count
        # a monitor reads every register of a lane in the last cycles before it stops
        self.sweep_from = self.cycle_index + max_cycles - len(MONITORED)
        self.read_after = hold
        finish = hold + len(MONITORED) if self.monitor else hold

        def done(bank):
            if retire:
                for index, run in enumerate(bank.locked_run):
                    if run >= hold + len(MONITORED) and not bank.retired[index]:
                        bank.retired[index] = True
                        bank.resets &= ~(1 << index)
                        bank.dut.rst_n.value = bank.resets
            return all(run >= finish for run in bank.locked_run)

        await self.run(max_cycles, until=done)
        self.sweep_from = None
        results = []
        for record in self.trace:
            trajectory = {key: list(record[key][start:]) for key in ("fine", "coarse", "inj_en", "lock", "skew_ps")}
            settled, asserted = lock_times(record, start, hold) if len(record["fine"]) - start >= hold else (None, None)
            results.append({"lock_us": settled, "lock_flag_us": asserted, "trajectory": trajectory})
        return results


def _load(reference):
    module, _, function = reference.partition(":")
    return getattr(importlib.import_module(module), function)


try:
    import cocotb

    @cocotb.test()
    async def run_job(dut):
        job = pickle.loads(Path(os.environ["HIPSPAN_JOB"]).read_bytes())
        function = _load(job["function"])
        lanes = job["lanes"]
        batch = job.get("batch") or len(lanes)
        per_lane = job.get("per_lane", ())
        results = []
        for first in range(0, len(lanes), batch):
            group = slice(first, first + batch)
            bank = Bank(dut, lanes[group], job.get("monitor", False))
            await bank.start(clock=first == 0)
            args = {name: value[group] if name in per_lane else value for name, value in job.get("args", {}).items()}
            results.append(await function(bank, **args))
        result = results[0] if batch >= len(lanes) else [entry for part in results for entry in part]
        Path(os.environ["HIPSPAN_RESULT"]).write_bytes(pickle.dumps(result))
except ImportError:
    pass


# cold start, for the model bench

async def cold_start_job(bank, mode, n_ratios, max_cycles, hold):
    start = bank.now
    await bank.cycle([(CONTROL, n_ratio | MODES[mode] << 5, 1, 0) for n_ratio in n_ratios])
    results = await bank.run_until_lock(max_cycles, hold, start, retire=True)
    for result, registers in zip(results, bank.registers):
        result["fallback"] = bool(registers[STATUS] >> 3 & 1)
        result["lost_lock"] = bool(registers[STATUS] >> 1 & 1)
        result["gain"] = (registers[CALIBRATION] & 0xFF) / 8
    return results


def cold_start(plants, n_ratios, mode="automatic", max_us=40.0, hold=LOCK_HOLD, name="cold_start", folder=None):
    """Lock time from cold start, one lane a plant, with cocotb driving hs_logic in Icarus.

    Each plant is a hipspan.model.Plant made for its n_ratio. The control register is written in the first
    cycle after reset, which restarts the sequence, and time counts from that write. mode is one of
    automatic, stochastic (forced, keeps the preset gains) or fallback (forced). Returns, a lane, lock_us
    (codes settled to within 2 fine codes, None when not reached), lock_flag_us (the lock output), fallback,
    lost_lock, gain (calibration register, codes a fine code) and the code trajectory.
    """
    if mode not in ("automatic", "stochastic", "fallback"):
        raise ValueError(f"mode {mode!r} is not automatic, stochastic or fallback")
    if len(plants) != len(n_ratios) or not plants:
        raise ValueError("one n_ratio a plant")
    for n_ratio in n_ratios:
        if not 8 <= n_ratio <= 16:
            raise ValueError(f"n_ratio {n_ratio} is outside 8 to 16")
    job = {"function": "hipspan.harness:cold_start_job", "lanes": [Lane(plant) for plant in plants], "monitor": True,
           "args": {"mode": mode, "n_ratios": list(n_ratios), "max_cycles": int(round(max_us / T_REF_US)),
                    "hold": hold}}
    return simulate(job, name, folder)
