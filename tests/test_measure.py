import subprocess

import numpy as np
import pytest

from hipspan.measure import (bias_movement_mv, bus_value, code_centre_ps, converter_gain, dj_ps, edge_times,
                             largest_deviation_ps, lock_judgement, period_table, periods, power_mw, sample_at,
                             settled_skews_ps, sign_errors, sign_threshold_ps, skew_ps)
from hipspan.wave import read_wrdata

NS = 1e-9
PS = 1e-12


# edges

def test_edge_times_ramp():
    t = np.array([0, 1, 2, 3, 4]) * NS
    v = np.array([0, 0.6, 1.2, 1.8, 0.0])
    assert edge_times(t, v, 0.9) == pytest.approx([1.5 * NS])
    assert edge_times(t, v, 0.9, rising=False) == pytest.approx([3.5 * NS])


def test_edge_times_sine():
    frequency = 800e6
    t = np.linspace(0.1 * PS, 5 / frequency, 4001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * t)
    rising = edge_times(t, v, 0.9)
    falling = edge_times(t, v, 0.9, rising=False)
    assert rising == pytest.approx(np.arange(1, 5) / frequency, abs=0.01 * PS)
    assert falling == pytest.approx((np.arange(5) + 0.5) / frequency, abs=0.01 * PS)


def test_edge_at_sample_counts_once():
    t = np.arange(5) * NS
    assert edge_times(t, [0, 0.9, 0.9, 1.8, 1.8], 0.9) == pytest.approx([1 * NS])
    assert len(edge_times(t, [0, 0.9, 0, 0.9, 0], 0.9, rising=False)) == 2


@pytest.mark.parametrize("t, v", [
    ([0, 1, 2], [0, 1]),
    ([0, 1, 2], [0, 0.5, 0.8]),
    ([0, 1, 1], [0, 1, 0]),
    ([0, 1, 2], [0, np.nan, 1.8]),
    ([0], [1.8]),
    ([], []),
    ("garbled", [0, 1]),
])
def test_edge_times_bad(t, v):
    with pytest.raises(ValueError):
        edge_times(t, v, 0.9)


def test_periods():
    assert np.array_equal(periods([0, 1, 3, 6]), [1, 2, 3])
    with pytest.raises(ValueError):
        periods([1.0])
    with pytest.raises(ValueError):
        periods([0, 2, 1])


# skew

REF = np.array([0, 20, 40]) * NS


def test_skew_sign():
    skew, missed = skew_ps(REF, REF + [5 * PS, -7 * PS, 12 * PS], 50 * PS)
    assert skew == pytest.approx([5, -7, 12])
    assert missed == 0


@pytest.mark.parametrize("early, late, expected", [(-3, 8, -3), (-8, 3, 3)])
def test_skew_picks_nearest(early, late, expected):
    line = np.sort(np.concatenate([REF + early * PS, REF + late * PS]))
    skew, missed = skew_ps(REF, line, 50 * PS)
    assert skew == pytest.approx([expected] * 3)
    assert missed == 0


def test_skew_unmatched_is_nan():
    skew, missed = skew_ps(REF, REF + [5 * PS, 60 * PS, -9 * PS], 50 * PS)
    assert skew[0] == pytest.approx(5) and skew[2] == pytest.approx(-9)
    assert np.isnan(skew[1])
    assert missed == 1


def test_skew_none_matched():
    with pytest.raises(ValueError, match="no line edge"):
        skew_ps(REF, REF + 60 * PS, 50 * PS)


@pytest.mark.parametrize("window", [0, -1 * PS, np.nan])
def test_skew_bad_window(window):
    with pytest.raises(ValueError):
        skew_ps(REF, REF, window)


def test_skew_empty():
    with pytest.raises(ValueError):
        skew_ps(REF, [], 50 * PS)


# bus and sampling

def test_bus_value_bit_order():
    bits = np.array([[1, 0, 1, 0],
                     [0, 0, 1, 1],
                     [0, 1, 1, 0]])
    samples = np.where(bits == 1, 1.75, 0.04)
    assert bus_value(samples, 1.8).tolist() == [1, 4, 7, 2]


def test_bus_value_margins():
    samples = np.array([[0.53, 1.27]])
    assert bus_value(samples, 1.8).tolist() == [0, 1]


@pytest.mark.parametrize("voltage", [0.55, 0.9, 1.25])
def test_bus_value_undecided(voltage):
    samples = np.array([[1.8, 0.0], [0.0, voltage]])
    with pytest.raises(ValueError, match="bit 1 at sample 1"):
        bus_value(samples, 1.8)


@pytest.mark.parametrize("samples, vdd", [([0.0, 1.8], 1.8), ([[0.0, 1.8]], 0), ([[0.0, np.nan]], 1.8),
                                          (np.zeros((2, 0)), 1.8)])
def test_bus_value_bad(samples, vdd):
    with pytest.raises(ValueError):
        bus_value(samples, vdd)


def test_sample_at():
    t = np.array([0, 1, 2]) * NS
    v = np.array([0, 1.8, 0.6])
    assert sample_at(t, v, [0.25 * NS, 1.5 * NS]) == pytest.approx([0.45, 1.2])
    assert sample_at(t, v, 2 * NS) == pytest.approx([0.6])
    with pytest.raises(ValueError, match="outside"):
        sample_at(t, v, [2.1 * NS])
    with pytest.raises(ValueError):
        sample_at(t, v, [])


# lock

PRESET = 0x8000


def settling(cycles=120, codes=(130, 131)):
    integ = PRESET + 300 * (1 - np.exp(-np.arange(cycles) / 10))
    code = np.resize(codes, cycles)
    errors = np.resize([0.5, -0.5], cycles) + 10 * np.exp(-np.arange(cycles) / 10)
    return errors, code, integ


def test_frozen_filter_is_not_locked():
    cycles = 120
    locked, details = lock_judgement(np.full(cycles, 5.0), np.full(cycles, 128), np.full(cycles, PRESET), PRESET)
    assert not locked
    assert details["mean_error"] == 5.0
    assert details["code_values"] == [128]
    assert not details["integ_moved"]


def test_frozen_filter_with_small_error_is_not_locked():
    cycles = 120
    errors = np.resize([0.5, -0.5, 1.5, -1.5], cycles)
    locked, details = lock_judgement(errors, np.full(cycles, 128), np.full(cycles, PRESET + 3), PRESET)
    assert not locked
    assert abs(details["mean_error"]) <= 0.5 and not details["integ_moved"]


def test_settled_loop_is_locked():
    locked, details = lock_judgement(*settling(), PRESET)
    assert locked
    assert details["code_values"] == [130, 131]
    assert details["integ_moved"]


def test_three_codes_are_not_locked():
    locked, details = lock_judgement(*settling(codes=(130, 131, 132)), PRESET)
    assert not locked
    assert details["code_values"] == [130, 131, 132]


def test_codes_apart_are_not_locked():
    locked, _ = lock_judgement(*settling(codes=(131, 129)), PRESET)
    assert not locked


@pytest.mark.parametrize("offset, expected", [(0.6, False), (-0.6, False), (0.45, True), (-0.45, True)])
def test_lock_mean_error_both_signs(offset, expected):
    errors, codes, integ = settling()
    locked, details = lock_judgement(errors + offset, codes, integ, PRESET)
    assert locked is expected
    assert details["mean_error"] == pytest.approx(offset, abs=1e-3)


@pytest.mark.parametrize("move, expected", [(64, True), (-64, True), (63, False), (-63, False)])
def test_integrator_move_either_direction(move, expected):
    errors, codes, _ = settling()
    integ = np.full(len(codes), PRESET)
    integ[10] += move
    locked, details = lock_judgement(errors, codes, integ, PRESET)
    assert details["integ_moved"] is expected and locked is expected


def test_lock_window_only_counts_last_cycles():
    errors, codes, integ = settling()
    codes[:-32] = 90
    assert lock_judgement(errors, codes, integ, PRESET)[0]
    codes[-32] = 90
    assert not lock_judgement(errors, codes, integ, PRESET)[0]


def test_lock_bad_input():
    errors, codes, integ = settling(cycles=31)
    with pytest.raises(ValueError, match="at least 32"):
        lock_judgement(errors, codes, integ, PRESET)
    errors, codes, integ = settling()
    with pytest.raises(ValueError, match="differ in length"):
        lock_judgement(errors[1:], codes, integ, PRESET)
    with pytest.raises(ValueError, match="not integers"):
        lock_judgement(errors, codes + 0.5, integ, PRESET)
    with pytest.raises(ValueError):
        lock_judgement(errors, codes, integ, np.nan)
    with pytest.raises(ValueError):
        lock_judgement(errors, codes, integ, PRESET, window=0)


# jitter

def clock(period_list, start=0.0):
    return start + np.concatenate([[0], np.cumsum(period_list)])


@pytest.mark.parametrize("order", [(1260, 1245), (1245, 1260)])
def test_dj(order):
    period_list = np.full(40, 1250.0) * PS
    period_list[3] = 1400 * PS
    period_list[20] = order[0] * PS
    period_list[30] = order[1] * PS
    edges = clock(period_list)
    assert dj_ps(edges, edges[10]) == pytest.approx(15, abs=1e-6)
    assert dj_ps(edges, 0) == pytest.approx(155, abs=1e-6)


def test_dj_bad():
    edges = clock(np.full(10, 1250 * PS))
    with pytest.raises(ValueError, match="at least 3"):
        dj_ps(edges, edges[-2])
    with pytest.raises(ValueError):
        dj_ps(edges[::-1], 0)


# power

def test_power_constant():
    t = np.linspace(0, 10 * NS, 11)
    assert power_mw(t, 1.8, np.full(11, -1e-3), 0, 10 * NS) == pytest.approx(1.8)
    assert power_mw(t, np.full(11, 1.8), np.full(11, 1e-3), 0, 10 * NS) == pytest.approx(-1.8)


def test_power_ramp_and_partial_interval():
    t = np.array([0, 0.3, 1.0]) * NS
    current = -2e-3 * t / NS
    assert power_mw(t, 1.0, current, 0, 1 * NS) == pytest.approx(1.0)
    assert power_mw(t, 1.0, current, 0.5 * NS, 1 * NS) == pytest.approx(1.5)
    assert power_mw(t, 1.0, current, 0.1 * NS, 0.2 * NS) == pytest.approx(0.3)


def test_power_from_ngspice(tmp_path):
    deck = tmp_path / "supply.sp"
    data = tmp_path / "supply.txt"
    deck.write_text(f"""supply convention check
vdd supply 0 dc 1.8
r1 supply 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 10n
wrdata {data} v(supply) i(vdd)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    t, vectors = read_wrdata(data, ["v(supply)", "i(vdd)"])
    assert power_mw(t, vectors["v(supply)"], vectors["i(vdd)"], 2 * NS, 8 * NS) == pytest.approx(3.24, rel=1e-6)


@pytest.mark.parametrize("start, end", [(5 * NS, 5 * NS), (6 * NS, 5 * NS), (-1 * NS, 5 * NS), (0, 11 * NS)])
def test_power_bad_interval(start, end):
    t = np.linspace(0, 10 * NS, 11)
    with pytest.raises(ValueError, match="interval"):
        power_mw(t, 1.8, np.full(11, -1e-3), start, end)


def test_power_bad_input():
    t = np.linspace(0, 10 * NS, 11)
    with pytest.raises(ValueError, match="differ in length"):
        power_mw(t, 1.8, np.full(10, -1e-3), 0, 10 * NS)
    with pytest.raises(ValueError):
        power_mw(t, np.nan, np.full(11, -1e-3), 0, 10 * NS)


# converter

SKEWS = np.arange(-20, 21, 2.0)


def test_converter_gain():
    gain, reversals = converter_gain(SKEWS, 15.5 + 0.4 * SKEWS)
    assert gain == pytest.approx(0.4)
    assert reversals == 0


def test_converter_gain_sign_and_order():
    order = np.random.default_rng(7).permutation(len(SKEWS))
    gain, _ = converter_gain(SKEWS[order], (15.5 + 0.4 * SKEWS)[order])
    assert gain == pytest.approx(0.4)
    gain, reversals = converter_gain(SKEWS, 15.5 - 0.4 * SKEWS)
    assert gain == pytest.approx(-0.4)
    assert reversals == len(SKEWS) - 1


def test_converter_reversal():
    codes = 15.5 + 0.4 * SKEWS
    codes[12] = codes[10]
    gain, reversals = converter_gain(SKEWS, codes)
    assert gain == pytest.approx(0.4)
    assert reversals == 1


@pytest.mark.parametrize("skews", [np.arange(-18, 21, 2.0), np.arange(-20, 19, 2.0),
                                   np.concatenate([[-20, -20], np.arange(-18, 21, 2.0)])])
def test_converter_gain_bad_sweep(skews):
    with pytest.raises(ValueError):
        converter_gain(skews, np.zeros(len(skews)))


def test_code_centre():
    assert code_centre_ps(SKEWS, 15.5 + 0.5 * (SKEWS - 3)) == pytest.approx(3.0)
    assert code_centre_ps(SKEWS, 15.5 + 0.5 * (SKEWS + 7)) == pytest.approx(-7.0)


def test_code_centre_integer_codes():
    codes = 15 + (SKEWS - 4) / 2
    assert code_centre_ps(SKEWS, codes) == pytest.approx(5.0)


def test_code_centre_order():
    order = np.random.default_rng(3).permutation(len(SKEWS))
    assert code_centre_ps(SKEWS[order], (15.5 + 0.5 * (SKEWS - 3))[order]) == pytest.approx(3.0)


def test_code_centre_reversal():
    codes = 15 + (SKEWS - 4) / 2
    codes[SKEWS == 0] = 16
    # crossings at -0.25, 0.5 and 5 ps
    assert code_centre_ps(SKEWS, codes) == pytest.approx(1.75)


@pytest.mark.parametrize("codes", [np.full(21, 15.0), np.full(21, 16.0)])
def test_code_centre_outside_sweep(codes):
    with pytest.raises(ValueError, match="stays"):
        code_centre_ps(SKEWS, codes)


@pytest.mark.parametrize("skews, codes", [(SKEWS, SKEWS[:-1]), (SKEWS, np.where(SKEWS == 0, np.nan, SKEWS)),
                                          (np.zeros(21), SKEWS)])
def test_code_centre_garbled(skews, codes):
    with pytest.raises(ValueError):
        code_centre_ps(skews, codes)


def test_sign_errors():
    signs = (SKEWS > 0).astype(float)
    assert sign_errors(SKEWS, signs) == 0
    signs[SKEWS == -10] = 1
    signs[SKEWS == -8] = 1
    assert sign_errors(SKEWS, signs) == 1
    assert sign_errors(SKEWS, 1 - (SKEWS > 0)) == 12


def test_sign_threshold():
    assert sign_threshold_ps(SKEWS, (SKEWS > -5).astype(float)) == pytest.approx(-5.0)
    assert sign_threshold_ps(SKEWS, (SKEWS > 7).astype(float)) == pytest.approx(7.0)
    assert sign_threshold_ps(SKEWS, np.ones(21)) == pytest.approx(-21.0)
    assert sign_threshold_ps(SKEWS, np.zeros(21)) == pytest.approx(21.0)
    order = np.random.default_rng(5).permutation(len(SKEWS))
    assert sign_threshold_ps(SKEWS[order], (SKEWS > 7).astype(float)[order]) == pytest.approx(7.0)


# the deck's sweep: 2 ps steps within 11 ps of zero skew, 4 ps beyond, ends 1 ps outside +-20 ps
UNEVEN = np.concatenate([[-21, -19, -15], np.arange(-11, 12, 2), [15, 19, 21]]).astype(float)


def test_uneven_sweep_known_slope():
    gain, reversals = converter_gain(UNEVEN, 15.5 + 0.4 * UNEVEN)
    assert gain == pytest.approx(0.4)
    assert reversals == 0
    assert code_centre_ps(UNEVEN, 15.5 + 0.5 * (UNEVEN - 3)) == pytest.approx(3.0)
    # a centre in the 4 ps steps
    assert code_centre_ps(UNEVEN, 15.5 + 0.5 * (UNEVEN + 16)) == pytest.approx(-16.0)
    assert code_centre_ps(UNEVEN, 15 + (UNEVEN - 12) / 4) == pytest.approx(14.0)


def test_uneven_sweep_gain_from_the_end_steps():
    # 0.5 code/ps, but 2 codes more at 21 ps, so that the gain reads the 19 to 21 ps step at 20 ps
    codes = 15.5 + 0.5 * UNEVEN
    codes[-1] += 2
    gain, _ = converter_gain(UNEVEN, codes)
    assert gain == pytest.approx((26.5 - 5.5) / 40)
    gain, _ = converter_gain(UNEVEN[::-1], (15.5 + 0.8 * UNEVEN)[::-1])
    assert gain == pytest.approx(0.8)


@pytest.mark.parametrize("index", [2, 15, 16])
def test_uneven_sweep_reversal(index):
    codes = 15.5 + 0.4 * UNEVEN
    codes[index] = codes[index - 1] - 0.5
    assert converter_gain(UNEVEN, codes)[1] == 1
    codes = 15.5 + 0.4 * UNEVEN
    codes[index], codes[index + 1] = codes[index + 1], codes[index]
    assert converter_gain(UNEVEN, codes)[1] == 1


def test_uneven_sweep_signs():
    signs = (UNEVEN > 12).astype(float)
    assert sign_threshold_ps(UNEVEN, signs) == pytest.approx(13.0)
    assert sign_errors(UNEVEN, signs) == 1
    signs = (UNEVEN > -12).astype(float)
    assert sign_threshold_ps(UNEVEN, signs) == pytest.approx(-13.0)
    assert sign_errors(UNEVEN, signs) == 1
    # the points at +-9 ps are not judged
    assert sign_errors(UNEVEN, (UNEVEN > 10).astype(float)) == 0
    assert sign_errors(UNEVEN, (UNEVEN > 0).astype(float)) == 0
    # threshold beyond the sweep's end, half the last step out
    assert sign_threshold_ps(UNEVEN, np.zeros(len(UNEVEN))) == pytest.approx(22.0)
    assert sign_threshold_ps(UNEVEN, np.ones(len(UNEVEN))) == pytest.approx(-22.0)


GARBLED = [np.where(UNEVEN == 15, 11, UNEVEN), np.where(UNEVEN == -15, np.nan, UNEVEN), UNEVEN[:-1],
           UNEVEN[:-1].tolist() + ["x"]]


@pytest.mark.parametrize("skews", GARBLED)
def test_uneven_sweep_garbled_gain(skews):
    with pytest.raises(ValueError):
        converter_gain(skews, 15.5 + 0.4 * UNEVEN)


@pytest.mark.parametrize("skews", [UNEVEN[1:], UNEVEN[:-1], UNEVEN[2:-2]])
def test_uneven_sweep_short_of_20_ps(skews):
    with pytest.raises(ValueError, match="not -20 to"):
        converter_gain(skews, 15.5 + 0.4 * skews)


@pytest.mark.parametrize("skews", GARBLED)
def test_uneven_sweep_garbled_centre(skews):
    with pytest.raises(ValueError):
        code_centre_ps(skews, 15.5 + 0.4 * UNEVEN)
    with pytest.raises(ValueError):
        sign_errors(skews, (UNEVEN > 0).astype(float))


def test_signs_garbled():
    with pytest.raises(ValueError, match="0 or 1"):
        sign_errors(SKEWS, np.full(21, 0.5))
    with pytest.raises(ValueError):
        sign_threshold_ps(SKEWS, np.ones(20))


# period breakdown

T_LINE = 1250 * PS
OUTPUT_DELAY = 400 * PS


def breakdown_case(short_after_fall=-28.0, replaced_change=5.0):
    """Three reference cycles of 16 line periods, each injected edge on a line edge.

    The period that ends about 1.8 ns after each falling reference edge is off by short_after_fall ps, the
    replaced cycle by replaced_change ps, and every output edge trails its line edge by 400 ps.
    """
    periods_ps = []
    for cycle in range(3):
        for index in range(16):
            value = 1250.0
            if index == 1:
                value += replaced_change
            if index == 9:
                value += short_after_fall
            periods_ps.append(value)
    line = 18.75 * NS + np.concatenate(([0.0], np.cumsum(periods_ps))) * PS
    output = line + OUTPUT_DELAY
    injected = line[[1, 17, 33]]
    rising = injected - 200 * PS
    falling = rising + 10 * NS
    return output, line, injected, rising, falling


def test_period_table_places_the_short_period():
    output, line, injected, rising, falling = breakdown_case()
    rows = period_table(output, line, injected, rising, falling, 20 * NS)
    replaced = [row for row in rows if row["replaced"]]
    short = [row for row in rows if row["deviation"] < -10 * PS]
    assert len(replaced) == 3
    assert all(row["period"] == pytest.approx(1255 * PS, abs=0.01 * PS) for row in replaced)
    assert all(row["after_rise"] == pytest.approx(1855 * PS, abs=0.01 * PS) for row in replaced)
    assert len(short) == 3
    assert all(row["deviation"] == pytest.approx(-28 * PS, abs=0.01 * PS) for row in short)
    assert all(row["after_fall"] == pytest.approx(1827 * PS, abs=0.01 * PS) for row in short)
    assert largest_deviation_ps(rows) == pytest.approx(28, abs=0.01)


@pytest.mark.parametrize("short, replaced, expected", [(-28.0, 5.0, 28.0), (3.0, -40.0, 3.0), (-2.0, 9.0, 2.0)])
def test_largest_deviation_leaves_out_the_replaced_cycle(short, replaced, expected):
    output, line, injected, rising, falling = breakdown_case(short, replaced)
    rows = period_table(output, line, injected, rising, falling, 20 * NS)
    assert largest_deviation_ps(rows) == pytest.approx(expected, abs=0.01)


def test_largest_deviation_either_sign_and_order():
    rows = [{"deviation": value * PS, "replaced": flag}
            for value, flag in ((1.0, False), (-6.0, False), (4.0, False), (30.0, True))]
    assert largest_deviation_ps(rows) == pytest.approx(6.0)
    assert largest_deviation_ps(rows[::-1]) == pytest.approx(6.0)
    rows[1]["deviation"] = 6.0 * PS
    rows[2]["deviation"] = -4.0 * PS
    assert largest_deviation_ps(rows) == pytest.approx(6.0)


def test_period_table_bad():
    output, line, injected, rising, falling = breakdown_case()
    with pytest.raises(ValueError):
        period_table(output, line, injected, rising, falling, 80 * NS)
    with pytest.raises(ValueError):
        period_table(output[::-1], line, injected, rising, falling, 20 * NS)
    with pytest.raises(ValueError, match="a period or more"):
        period_table(output + 2 * T_LINE, line, injected, rising, falling, 20 * NS)
    with pytest.raises(ValueError):
        period_table(output, line, [], rising, falling, 20 * NS)
    with pytest.raises(ValueError):
        period_table(output, "garbled", injected, rising, falling, 20 * NS)
    with pytest.raises(ValueError, match="no replaced cycle"):
        largest_deviation_ps(period_table(output, line, [90 * NS], rising, falling, 20 * NS))
    with pytest.raises(ValueError, match="no period outside"):
        largest_deviation_ps([{"deviation": 0.0, "replaced": True}])


# bias movement

def bias_case(steps_mv):
    """A bias net with 5 mV of ripple at the ring's period, and a step after each edge."""
    t = np.arange(0, 20 * NS, 2 * PS)
    v = 0.7 + 0.005 * np.sin(2 * np.pi * t / T_LINE)
    edges = np.array([5.0, 12.0]) * NS
    for edge, step in zip(edges, steps_mv):
        v = v + np.where(t > edge + 0.3 * NS, step * 1e-3, 0.0)
    return t, v, edges


def test_bias_ripple_reads_nothing():
    t, v, edges = bias_case([0.0, 0.0])
    assert bias_movement_mv(t, v, edges, T_LINE, 3 * NS) < 0.01


@pytest.mark.parametrize("steps, expected", [([2.0, -0.5], 2.0), ([-0.5, 2.0], 2.0), ([0.0, -3.0], 3.0)])
def test_bias_step_either_order(steps, expected):
    t, v, edges = bias_case(steps)
    assert bias_movement_mv(t, v, edges, T_LINE, 3 * NS) == pytest.approx(expected, rel=0.02)


def test_bias_pulse_reads_its_area():
    # 10 mV for 125 ps is 1 mV over one period
    t, v, edges = bias_case([0.0, 0.0])
    v = v + np.where((t > 5.5 * NS) & (t <= 5.5 * NS + 125 * PS), 0.010, 0.0)
    assert bias_movement_mv(t, v, edges, T_LINE, 3 * NS) == pytest.approx(1.0, rel=0.05)


def test_bias_bad():
    t, v, edges = bias_case([0.0, 0.0])
    with pytest.raises(ValueError):
        bias_movement_mv(t, v, [19 * NS], T_LINE, 3 * NS)
    with pytest.raises(ValueError):
        bias_movement_mv(t, v, [0.5 * NS], T_LINE, 3 * NS)
    with pytest.raises(ValueError):
        bias_movement_mv(t, v[:-1], edges, T_LINE, 3 * NS)
    with pytest.raises(ValueError):
        bias_movement_mv(t, v, edges, -T_LINE, 3 * NS)
    with pytest.raises(ValueError):
        bias_movement_mv(t, v, [], T_LINE, 3 * NS)


# settled skews of held codes, fitted together

def held(share, settled, start, cycles, noise_ps=0.0, rng=None):
    """Skews of a held run: the phase step, then x[k+1] = s x[k] + b with b = settled (1 - s)."""
    skews = [start]
    for _ in range(cycles):
        skews.append(share * skews[-1] + settled * (1 - share))
    skews = np.array(skews)
    if noise_ps:
        skews = skews + noise_ps * rng.standard_normal(len(skews))
    return skews


@pytest.mark.parametrize("share, cycles", [(0.3, 4), (0.8, 12)])
@pytest.mark.parametrize("seed", range(1, 9))
def test_settled_skews_recovered_under_reading_noise(share, cycles, seed):
    # 1 ps of reading noise; a share above 0.6 is held for eight more cycles by the loop bench
    rng = np.random.default_rng(seed)
    runs = [held(share, 14.0, 90.0, cycles, 1.0, rng), held(share, -18.0, 60.0, cycles, 1.0, rng)]
    fitted, settled, residual = settled_skews_ps(runs)
    assert settled[0] == pytest.approx(14.0, abs=2.0)
    assert settled[1] == pytest.approx(-18.0, abs=2.0)
    assert fitted == pytest.approx(share, abs=0.15)
    assert residual < 3.0


@pytest.mark.parametrize("share", [-0.5, 0.3, 0.8])
def test_settled_skews_known_answer_and_order(share):
    runs = [held(share, 12.0, 80.0, 4), held(share, -4.0, 70.0, 4)]
    fitted, settled, residual = settled_skews_ps(runs)
    assert fitted == pytest.approx(share, abs=1e-9)
    assert settled == pytest.approx([12.0, -4.0], abs=1e-9)
    assert residual == pytest.approx(0.0, abs=1e-9)
    assert settled_skews_ps(runs[::-1])[1] == pytest.approx([-4.0, 12.0], abs=1e-9)


def test_settled_skews_skip_the_phase_step():
    # the phase step's cycle has its own offset, so fitting it in moves the share
    runs = [held(0.3, 12.0, 80.0, 4), held(0.3, -4.0, 70.0, 4)]
    for run in runs:
        run[0] += 40.0
    assert settled_skews_ps(runs)[0] == pytest.approx(0.3, abs=1e-9)
    assert settled_skews_ps(runs, skip=0)[0] != pytest.approx(0.3, abs=0.05)


def test_settled_skews_of_runs_already_steady():
    # a phase step absorbed at once, then a wobble of 2 ps in the reading (ff sample 2 of the CI run of b044d8f)
    share, settled, _ = settled_skews_ps([[80.59, -30.65, -31.04, -30.32, -30.44], [75.0, 3.1, 3.3, 3.0, 3.2]])
    assert share == 0.0
    assert settled == pytest.approx([np.mean([-31.04, -30.32, -30.44]), np.mean([3.3, 3.0, 3.2])])


@pytest.mark.parametrize("runs", [
    [[97.8, -136.4, 120.3, -157.7, 170.2]],
    [held(1.05, 10.0, 80.0, 6)],
    [[1.0, 2.0, 3.0]],
    [[1.0, float("nan"), 3.0, 4.0, 5.0]],
    ["abcde"],
    [],
])
def test_settled_skews_reject(runs):
    with pytest.raises(ValueError):
        settled_skews_ps(runs)


