import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "hs_filter.sv", ROOT / "rtl" / "hs_filter_cosim.sv"]
TESTBENCH = ROOT / "tests" / "tb_filter.sv"
DECK = ROOT / "tests" / "cases" / "filter_cosim.sp"
COSIM = ROOT / "build" / "cosim" / "hs_filter_cosim.so"

FULL_SCALE = 31
ALL_ARBITERS = (1 << 31) - 1
SIGN = 1 << 31

DEFAULTS = dict(rst_n=1, q=0, fallback=0, valid=1, early=0, late=0, hold=0, preset=0x80, ki=0, kp=0)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def run(command, **kwargs):
    result = subprocess.run(command, capture_output=True, text=True, **kwargs)
    assert result.returncode == 0, f"{command} failed\n{result.stdout}\n{result.stderr}"
    return result.stdout


# input vector of hs_filter_cosim
def pack(c):
    word = c["q"] & 0xFFFFFFFF
    word |= c["rst_n"] << 33
    word |= c["fallback"] << 34
    word |= c["valid"] << 35
    word |= c["early"] << 36
    word |= c["late"] << 37
    word |= c["hold"] << 38
    word |= (c["preset"] & 0xFF) << 39
    word |= (c["ki"] & 0x3F) << 47
    word |= (c["kp"] & 0x3F) << 53
    return word


def unpack(word):
    return dict(fine=word & 0xFF, integ=(word >> 8) & 0xFFFF, popcount=(word >> 24) & 0x1F)


def clamp(value):
    return min(max(value, 0), 0x1FFFF)


READING = ("q", "valid", "early", "late")


def reference(cycles):
    # the integrator holds 1/512 codes and the port shows its upper 16 bits. The reading (popcount, sign and
    # flags) is registered at every edge, reset or not, and the next edge's update acts on it.
    integral = fine = held = None
    trace = []
    for c in cycles:
        if not c["rst_n"]:
            integral, fine = c["preset"] * 512 + 256, c["preset"]
        else:
            count = bin(held["q"] & ALL_ARBITERS).count("1")
            if not held["valid"]:
                error = FULL_SCALE * ((held["early"] and not held["late"]) - (held["late"] and not held["early"]))
            elif c["fallback"]:
                error = FULL_SCALE if held["q"] & SIGN else -FULL_SCALE
            else:
                error = 2 * count - FULL_SCALE
            if not c["hold"]:
                integral = clamp(integral + c["ki"] * error)
                fine = clamp(integral + c["kp"] * error) >> 9
        held = {name: c[name] for name in READING}
        trace.append(dict(fine=fine, integ=integral >> 1, popcount=bin(held["q"] & ALL_ARBITERS).count("1")))
    return trace


def ahead(sequence):
    """Each cycle with the reading of the cycle after it, so that every update acts on the reading written
    beside its own gains; the last cycle keeps its own."""
    return [dict(c, **{name: sequence[min(n + 1, len(sequence) - 1)][name] for name in READING})
            for n, c in enumerate(sequence)]


def cycles(*groups):
    sequence = []
    for count, fields in groups:
        sequence += [dict(DEFAULTS, **fields)] * count
    return sequence


@pytest.fixture(scope="session")
def icarus(tmp_path_factory):
    tool("iverilog")
    tool("vvp")
    image = tmp_path_factory.mktemp("icarus") / "tb_filter.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(TESTBENCH), *map(str, RTL)])
    return ["vvp", "-n", str(image)]


@pytest.fixture(scope="session")
def verilated(tmp_path_factory):
    tool("verilator")
    folder = tmp_path_factory.mktemp("verilator")
    run(["verilator", "--binary", "--timing", "-j", "2", "--Mdir", str(folder), "--top-module", "tb_filter",
         "-o", "tb_filter", str(TESTBENCH), *map(str, RTL)])
    return [str(folder / "tb_filter")]


@pytest.fixture(scope="session")
def cosim_library():
    tool("make")
    tool("verilator")
    run(["make", "-C", str(ROOT / "rtl"), "cosim"])
    assert COSIM.is_file(), f"{COSIM} was not built"
    return COSIM


def simulate(simulator, sequence, folder):
    stimulus = folder / "stimulus.hex"
    stimulus.write_text("".join(f"{pack(c):015x}\n" for c in sequence))
    output = run([*simulator, f"+stimulus={stimulus}", f"+cycles={len(sequence)}"])
    words = [int(m.group(2), 16) for m in re.finditer(r"^cycle (\d+) out ([0-9a-fA-F]+)$", output, re.M)]
    assert len(words) == len(sequence), output
    return [unpack(w) for w in words]


@pytest.fixture
def filter_run(icarus, tmp_path):
    def go(sequence):
        trace = simulate(icarus, sequence, tmp_path)
        assert trace == reference(sequence)
        return trace
    return go


# static checks

def test_lint():
    tool("verilator")
    run(["make", "-C", str(ROOT / "rtl"), "lint"])


def test_synth():
    tool("yosys")
    run(["make", "-C", str(ROOT / "rtl"), "synth"])


# known answers, each update beside the reading that it acts on; the popcount port shows the reading
# registered at the edge, one cycle ahead of the update that uses it

def test_reading_acts_one_cycle_later(filter_run):
    trace = filter_run(cycles((1, dict(rst_n=0)), (1, dict(q=ALL_ARBITERS, ki=4)), (3, dict(q=0, ki=4))))
    # the first update acts on the reset cycle's reading (0), the second on the 31 of the cycle before
    assert trace[1] == dict(fine=0x80, integ=0x8080 - 62, popcount=31)
    assert trace[2] == dict(fine=0x80, integ=0x8080, popcount=0)
    assert trace[3]["integ"] == 0x8080 - 62


def test_preset_load(filter_run):
    trace = filter_run(ahead(cycles((2, dict(rst_n=0, preset=0x5A, q=ALL_ARBITERS, ki=9, kp=9)),
                                    (1, dict(preset=0x00)))))
    assert trace[1] == dict(fine=0x5A, integ=0x5A80, popcount=0)
    assert trace[2]["integ"] == 0x5A80


def test_full_count_integrates(filter_run):
    trace = filter_run(ahead(cycles((1, dict(rst_n=0)), (10, dict(q=ALL_ARBITERS, ki=4)))))
    assert trace[-1]["integ"] - trace[0]["integ"] == 10 * 4 * 31 // 2
    assert trace[-1]["integ"] == 0x8080 + 620
    assert trace[-1]["fine"] == (0x10100 + 1240) >> 9
    assert trace[-1]["popcount"] == 31


def test_zero_count_integrates_down(filter_run):
    trace = filter_run(ahead(cycles((1, dict(rst_n=0)), (10, dict(q=0, ki=4)))))
    assert trace[-1]["integ"] == 0x8080 - 620
    assert trace[-1]["fine"] == 0x7E


def test_half_code_offset(filter_run):
    trace = filter_run(ahead(cycles((1, dict(rst_n=0)), (1, dict(q=0xFFFF, ki=10)), (3, dict(q=0x7FFF, ki=10)))))
    assert trace[0]["popcount"] == 16
    assert trace[1]["integ"] == 0x8080 + 5
    assert trace[3]["popcount"] == 15
    assert trace[4]["integ"] == 0x8080 + 5 - 15


def test_proportional_before_truncation(filter_run):
    trace = filter_run(ahead(cycles((1, dict(rst_n=0)), (1, dict(q=ALL_ARBITERS, kp=10)), (1, dict(q=0, kp=10)),
                                    (1, dict(q=0x7FFF, kp=63)))))
    assert [t["integ"] for t in trace] == [0x8080] * 4
    assert trace[1]["fine"] == 0x81
    assert trace[2]["fine"] == 0x7F
    assert trace[3]["fine"] == 0x80


def test_saturation_high(filter_run):
    trace = filter_run(ahead(cycles((1, dict(rst_n=0, preset=0xFF)), (3, dict(q=ALL_ARBITERS, ki=63, kp=63)),
                                    (1, dict(q=0, ki=63, kp=0)))))
    assert trace[1] == dict(fine=0xFF, integ=0xFFFF, popcount=31)
    assert trace[3]["integ"] == 0xFFFF
    assert trace[4]["integ"] == (0x1FFFF - 63 * 31) >> 1
    assert trace[4]["fine"] == (0x1FFFF - 63 * 31) >> 9


def test_saturation_low(filter_run):
    trace = filter_run(ahead(cycles((1, dict(rst_n=0, preset=0x00)), (3, dict(q=0, ki=63, kp=63)),
                                    (1, dict(q=ALL_ARBITERS, ki=1, kp=0)))))
    assert trace[1] == dict(fine=0, integ=0, popcount=0)
    assert trace[3]["integ"] == 0
    assert trace[4]["integ"] == 31 >> 1


def test_proportional_saturates_alone(filter_run):
    trace = filter_run(ahead(cycles((1, dict(rst_n=0, preset=0xFF)), (1, dict(q=ALL_ARBITERS, kp=63)),
                                    (1, dict(rst_n=0, preset=0x00)), (1, dict(q=0, kp=63)))))
    assert trace[1] == dict(fine=0xFF, integ=0xFF80, popcount=0)
    assert trace[3] == dict(fine=0x00, integ=0x0080, popcount=0)


def test_hold(filter_run):
    trace = filter_run(ahead(cycles((1, dict(rst_n=0)), (2, dict(q=ALL_ARBITERS, ki=8)),
                                    (5, dict(q=ALL_ARBITERS, ki=8, kp=8, hold=1)), (1, dict(q=0x7, ki=8)))))
    held = trace[2]
    for t in trace[3:8]:
        assert (t["integ"], t["fine"]) == (held["integ"], held["fine"])
    assert [t["popcount"] for t in trace[3:9]] == [31, 31, 31, 31, 3, 3]
    assert trace[8]["integ"] == held["integ"] - 8 * 25 // 2


def test_fallback_sign(filter_run):
    trace = filter_run(ahead(cycles((1, dict(rst_n=0)), (1, dict(fallback=1, q=SIGN, ki=8)),
                                    (2, dict(fallback=1, q=ALL_ARBITERS, ki=8)))))
    assert trace[1]["integ"] == 0x8080 + 8 * 31 // 2
    assert trace[0]["popcount"] == 0
    assert trace[3]["integ"] == 0x8080 - 8 * 31 // 2
    assert trace[2]["popcount"] == 31


def test_window_flags(filter_run):
    trace = filter_run(ahead(cycles((1, dict(rst_n=0)),
                                    (1, dict(valid=0, early=1, q=0, ki=2)),
                                    (3, dict(valid=0, late=1, q=ALL_ARBITERS | SIGN, ki=2)),
                                    (1, dict(valid=0, q=ALL_ARBITERS, ki=2, kp=40)),
                                    (1, dict(valid=0, early=1, late=1, fallback=1, q=SIGN, ki=2, kp=40)),
                                    (1, dict(valid=1, early=1, q=0xFFFF, ki=2)))))
    integ = [t["integ"] for t in trace]
    assert integ[1] == 0x8080 + 31
    assert integ[4] == 0x8080 + 31 - 3 * 31
    assert integ[5] == integ[4] and integ[6] == integ[4]
    assert trace[5]["fine"] == integ[4] >> 8
    assert integ[7] == integ[4] + 1


def test_reset_reloads_preset(filter_run):
    trace = filter_run(cycles((1, dict(rst_n=0)), (5, dict(q=ALL_ARBITERS, ki=20)),
                              (1, dict(rst_n=0, preset=0x10, q=ALL_ARBITERS, ki=20))))
    # reset loads the preset but leaves the reading register running
    assert trace[-1] == dict(fine=0x10, integ=0x1080, popcount=31)


# random sequences against the reference model

def random_sequence(seed, length):
    rng = random.Random(seed)
    sequence = [dict(DEFAULTS, rst_n=0, preset=rng.randrange(256))]
    for _ in range(length):
        bias = rng.random()
        q = sum(1 << i for i in range(31) if rng.random() < bias) | (SIGN if rng.random() < 0.5 else 0)
        sequence.append(dict(
            rst_n=int(rng.random() > 0.01), q=q, fallback=int(rng.random() < 0.3),
            valid=int(rng.random() > 0.2), early=rng.randrange(2), late=rng.randrange(2),
            hold=int(rng.random() < 0.1), preset=rng.randrange(256), ki=rng.randrange(64), kp=rng.randrange(64)))
    return sequence


def test_random_icarus(filter_run):
    filter_run(random_sequence(1, 3000))


def test_random_verilator(verilated, tmp_path):
    sequence = random_sequence(2, 3000)
    assert simulate(verilated, sequence, tmp_path) == reference(sequence)


# ngspice co-simulation through d_cosim

def run_deck(deck, folder):
    tool("ngspice")
    output = run(["ngspice", "-b", str(deck)], cwd=folder)
    assert "Cannot open shared library" not in output
    pattern = r"^filter_cosim cycle (\d+) fine (\d+) integ (\d+) popcount (\d+)$"
    rows = {int(m[1]): dict(fine=int(m[2]), integ=int(m[3]), popcount=int(m[4]))
            for m in re.finditer(pattern, output, re.M)}
    assert sorted(rows) == list(range(1, 31)), output
    return [rows[k] for k in range(1, 31)]


def test_cosim_deck(cosim_library):
    trace = run_deck(DECK.relative_to(ROOT), ROOT)

    # reset on the first two edges, then 10 cycles of 31, 5 of 21 and 13 of 0; the deck holds q at 31
    # through reset, and each update acts on the reading of the cycle before
    sequence = cycles((2, dict(rst_n=0, q=ALL_ARBITERS, ki=8, kp=4)), (10, dict(q=ALL_ARBITERS, ki=8, kp=4)),
                      (5, dict(q=(1 << 21) - 1, ki=8, kp=4)), (13, dict(q=0, ki=8, kp=4)))
    assert trace == reference(sequence)

    assert trace[1] == dict(fine=128, integ=32896, popcount=31)
    assert trace[11] == dict(fine=133, integ=32896 + 10 * 4 * 31, popcount=31)
    assert trace[16]["integ"] == 34136 + 4 * 31 + 4 * 4 * 11
    assert trace[29] == dict(fine=128, integ=34136 + 4 * 31 + 5 * 4 * 11 - 12 * 4 * 31, popcount=0)
    fine = [t["fine"] for t in trace]
    assert fine[1:13] == sorted(fine[1:13])
    assert fine[17:] == sorted(fine[17:], reverse=True)


def test_cosim_absolute_path(cosim_library, tmp_path):
    deck = tmp_path / DECK.name
    text = DECK.read_text()
    assert 'simulation="build/cosim/' in text
    deck.write_text(text.replace('simulation="build/cosim/', f'simulation="{ROOT}/build/cosim/'))
    assert run_deck(deck, tmp_path) == run_deck(DECK.relative_to(ROOT), ROOT)
