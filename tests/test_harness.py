import math

import numpy as np
import pytest

from hipspan.harness import (SIGN, Slip, Still, Stuck, Toggle, flag_cycle, lock_times, pack, pack_flags,
                             settle_cycle, split_outputs, to_us, unpack)
from hipspan.logic_bench import band_step, dither, dither_slope, first_move, stable, stable_gain, summarise


def trajectory(search=300, pull=40, settled=200, code=100, band=37):
    fine = [128] * search + list(np.linspace(128, code + 6, pull).round().astype(int))
    fine += [code + (cycle % 3) - 1 for cycle in range(settled)]
    coarse = [32] * 50 + [band] * (len(fine) - 50)
    inj_en = [0] * search + [1] * (len(fine) - search)
    return fine, coarse, inj_en


# lock time

def test_settle_cycle_known_answer():
    fine, coarse, inj_en = trajectory()
    cycle = settle_cycle(fine, coarse, inj_en)
    # the ramp ends at 106, so the settled run starts with the first cycle after it
    assert cycle == 300 + 40
    assert to_us(cycle) == pytest.approx(6.8)


def test_settle_cycle_takes_the_last_excursion():
    fine, coarse, inj_en = trajectory()
    fine[500] = 110
    assert settle_cycle(fine, coarse, inj_en) == 501
    fine[500], fine[400] = 100, 90
    assert settle_cycle(fine, coarse, inj_en) == 401


def test_settle_cycle_needs_the_band_and_injection():
    fine, coarse, inj_en = trajectory()
    coarse[450] = 36
    assert settle_cycle(fine, coarse, inj_en) == 451
    fine, coarse, inj_en = trajectory()
    inj_en[460] = 0
    assert settle_cycle(fine, coarse, inj_en) == 461


def test_settle_cycle_tolerance_is_two_codes():
    fine = [100] * 40 + [103] + [100] * 40
    assert settle_cycle(fine, [5] * 81) == 41
    fine = [100] * 40 + [102] + [100] * 40
    assert settle_cycle(fine, [5] * 81) == 0


def test_not_settled_returns_none():
    fine, coarse, inj_en = trajectory()
    fine[-5] = fine[-5] + 6
    assert settle_cycle(fine, coarse, inj_en) is None
    fine, coarse, inj_en = trajectory()
    coarse[-1] = 38
    assert settle_cycle(fine, coarse, inj_en) is None


@pytest.mark.parametrize("fine, coarse", [
    ([100.0] * 39 + [math.nan], [5] * 40),
    ([100.5] * 40, [5] * 40),
    ([256] * 40, [5] * 40),
    ([-1] * 40, [5] * 40),
    ([100] * 40, [64] * 40),
    ([100] * 40, [5] * 39),
    ([100] * 20, [5] * 20),
    ([[100] * 40], [[5] * 40]),
    (["a"] * 40, [5] * 40),
    (None, [5] * 40),
])
def test_garbled_trajectory_fails(fine, coarse):
    with pytest.raises(ValueError):
        settle_cycle(fine, coarse)


def test_flag_cycle():
    assert flag_cycle([0, 0, 1, 1, 0, 1, 1, 1]) == 5
    assert flag_cycle([1, 1, 1]) == 0
    assert flag_cycle([0, 1, 1, 0]) is None
    for garbled in ([], [0, 2, 1], [0.5, 1], [[1, 1]]):
        with pytest.raises(ValueError):
            flag_cycle(garbled)


def test_lock_times_from_a_start():
    fine, coarse, inj_en = trajectory()
    lock = [0] * 400 + [1] * (len(fine) - 400)
    trace = {"fine": fine, "coarse": coarse, "inj_en": inj_en, "lock": lock}
    settled, asserted = lock_times(trace, start=100)
    assert settled == pytest.approx(4.8)
    assert asserted == pytest.approx(6.0)


# summaries of a lane

def test_summarise_known_trace():
    fine, coarse, inj_en = trajectory()
    cycles = len(fine)
    lock = [0] * 400 + [1] * (cycles - 400)
    skew = [math.nan] * 300 + [50.0] * 60 + [3.0] * (cycles - 360)
    skew[450] = -12.0
    restarts = [0] * cycles
    restarts[20] = 1
    record = {"fine": fine, "coarse": coarse, "inj_en": inj_en, "lock": lock, "valid": [1] * cycles,
              "skew_ps": skew, "frequency": [8e8] * cycles, "bias_restart": restarts}
    summary = summarise(record, 0)
    assert summary["bias_restarts"] == 1
    assert summary["lock_flag_us"] == pytest.approx(8.0)
    assert summary["first_lock_us"] == pytest.approx(8.0)
    assert summary["injection_cycle"] == 300
    assert summary["search_fine"] == [128]
    assert summary["worst_skew_ps"] == pytest.approx(12.0)
    assert summary["mean_skew_ps"] == pytest.approx(3.0)
    assert summary["lock_drops"] == 0 and summary["band_moves"] == 0
    assert summary["held_cycles"] == cycles - 400
    assert summary["lock_coarse"] == 37 and summary["lock_fine"] == fine[400]
    # the band leaves 32 at cycle 50, before injection at 300
    assert summary["first_move"] == 50
    assert summarise(dict(record, coarse=[31] + coarse[1:]), 0)["first_move"] == 0
    # lock held over skews of 3 ps, with one of -12 ps
    assert summary["worst_locked_skew_ps"] == pytest.approx(12.0) and summary["longest_drop"] == 0

    lock[500:503] = [0, 0, 0]
    coarse[480:] = [38] * (cycles - 480)
    summary = summarise(dict(record, lock=lock, coarse=coarse), 0)
    assert summary["lock_drops"] == 1 and summary["band_moves"] == 1
    assert summary["longest_drop"] == 3


def test_summarise_counts_from_the_first_lock_with_a_dither_before_it():
    fine = [128] * 100 + dithered(centre=120, lead=10) + [120] * 300
    cycles = len(fine)
    lock = [0] * 500 + [1] * (cycles - 500)
    skew = [40.0] * 500 + [2.0] * (cycles - 500)
    record = {"fine": fine, "coarse": [20] * cycles, "inj_en": [1] * cycles, "lock": lock, "valid": [1] * cycles,
              "skew_ps": skew, "frequency": [8e8] * cycles, "bias_restart": [0] * cycles}
    summary = summarise(record, 0)
    assert summary["dither"]["centre"] == 120 and summary["dither"]["first"] == 110
    assert summary["held_cycles"] == cycles - 500
    assert summary["worst_skew_ps"] == pytest.approx(2.0)


def test_summarise_empty_fails():
    record = {key: [] for key in ("fine", "coarse", "inj_en", "lock", "valid", "skew_ps", "frequency",
                                  "bias_restart")}
    with pytest.raises(ValueError):
        summarise(record, 0)


# packing of lanes

def test_pack_order_and_width():
    assert pack([1, 2, 3], 4) == 0x321
    assert unpack(0x321, 4, 3) == [1, 2, 3]
    assert unpack(pack([5, 0, 255], 8), 8, 3) == [5, 0, 255]
    with pytest.raises(ValueError):
        pack([16], 4)
    with pytest.raises(ValueError):
        pack([-1], 4)


def test_pack_flags_bit_order():
    reading = {"valid": True, "early": False, "late": False, "count": 9, "wrap": 2}
    assert pack_flags(reading) == 1 | 9 << 3 | 2 << 7
    assert pack_flags(dict(reading, valid=False, early=True)) == 2 | 9 << 3 | 2 << 7
    assert pack_flags(dict(reading, valid=False, late=True)) == 4 | 9 << 3 | 2 << 7
    for garbled in (dict(reading, count=16), dict(reading, wrap=4), {"valid": True}):
        with pytest.raises(ValueError):
            pack_flags(garbled)


def test_split_outputs_fields():
    word = 1 << 40 | 0xBEEF << 24 | 1 << 23 | 0xA << 19 | 1 << 18 | 0x7 << 14 | 0x2A << 8 | 0x5C
    assert split_outputs(word) == {"fine": 0x5C, "coarse": 0x2A, "n": 7, "inj_en": 1, "trim": 0xA, "lock": 1,
                                   "rdata": 0xBEEF, "bias_restart": 1}
    assert split_outputs(word & ~(1 << 40))["bias_restart"] == 0


# reading overrides

def test_overrides_keep_the_sign_arbiter():
    reading = {"q": SIGN | 0x5, "valid": True, "early": False, "late": False, "skew_ps": 1.0}
    assert Stuck(31)(0, reading)["q"] == SIGN | (1 << 31) - 1
    toggle = Toggle(0, 31)
    assert toggle(4, dict(reading, q=0x7))["q"] == 0
    assert toggle(5, dict(reading, q=0x7))["q"] == (1 << 31) - 1
    slip = Slip(10, 3)
    assert slip(9, reading) is reading
    assert slip(10, reading)["valid"] is False and slip(12, reading)["early"] is True
    assert slip(13, reading) is reading


def test_still_line_holds_the_divider():
    reading = {"q": 0x5, "valid": True, "early": False, "late": False, "skew_ps": 1.0, "count": 3, "wrap": 1}
    still = Still(4)
    first = still(0, reading)
    later = still(3, dict(reading, count=9, wrap=2))
    assert (first["count"], first["wrap"]) == (3, 1) and (later["count"], later["wrap"]) == (3, 1)
    assert later["q"] == 0xFFFFFFFF and later["valid"] is False and later["early"] is later["late"] is False
    assert still(4, dict(reading, count=9)) == dict(reading, count=9)


def largest_root(ki, kp, gain):
    integral, proportional = gain * ki / 256, gain * kp / 256
    return max(abs(np.roots([1, -1, 0, integral + proportional, -proportional])))


def test_stable_gain():
    # three cycles of delay: a root of z^4 - z^3 + (Ki + Kp) z - Kp reaches the unit circle at the limit
    for ki, kp in ((2, 2), (6, 5), (1, 9), (4, 4)):
        limit = stable_gain(ki, kp)
        assert largest_root(ki, kp, limit - 0.02) < 1 < largest_root(ki, kp, limit + 0.02)
    # with kp = 0 the limit is Ki = (sqrt 5 - 1) / 2, against Ki = 1 with two cycles
    assert stable_gain(4, 0) == pytest.approx(64 * (5 ** 0.5 - 1) / 2, abs=0.02)
    assert stable_gain(4, 4) == pytest.approx(34.05, abs=0.02)
    assert stable_gain(2, 2) > stable_gain(4, 2) > stable_gain(4, 4)
    assert stable_gain(0, 3) == 0
    # 0.7 and 0.2 meet the two-cycle rule, 1 - Kp^2 > Ki, but not three cycles
    assert stable(0.5, 0.2) and not stable(0.7, 0.2) and not stable(0.1, 0.95)


def test_band_step_of_a_linear_line():
    from hipspan import model
    params = model.Params.synthetic(ps_per_code=4.0, f_low=350e6, f_high=350e6 + 63 * 700e6 / 63)
    # bands 11.1 MHz apart near 410 MHz, fine codes 4 ps at 20 ns (2e-4 a code about code 128), so about 137
    # codes a band
    expected = 127 - (params.table[5, -1] / params.table[6, 128] - 1) / 2e-4
    assert band_step(params, 5) == pytest.approx(expected, rel=1e-3)
    assert 130 < band_step(params, 5) < 145
    assert band_step(params, 40) < band_step(params, 5)


# calibration dither

def dithered(centre=100, holds=32, lead=40, start_high=True):
    fine = [centre + 3] * lead
    for hold in range(holds):
        fine += [centre + (1 if (hold % 2 == 0) == start_high else -1)] * 8
    return fine + [centre] * 40


@pytest.mark.parametrize("start_high", [True, False])
def test_dither_found_in_either_order(start_high):
    assert dither(dithered(start_high=start_high)) == (100, 40, 40 + 32 * 8)


def test_dither_needs_one_code_holds_of_eight():
    assert dither(dithered(holds=10)) is None
    fine = dithered()
    fine[100] = 97
    centre, first, last = dither(fine)
    assert last - first >= 16 * 8 and first >= 100
    assert dither([100] * 300) is None
    two_codes = [100] * 40 + sum(([102] * 8 + [98] * 8 for _ in range(16)), [])
    assert dither(two_codes) is None


def test_dither_slope_known_answer():
    from hipspan import model

    # thresholds at the normal quantiles of 10 ps: 24 lie below +8 ps and 7 below -8 ps
    params = model.Params.synthetic(sigma_ps=10.0, noise_ps=0.0)
    found = {"skews": {-1: [8.0] * 4, 1: [-8.0] * 4}}
    assert dither_slope(params, found) == pytest.approx(8.5)
    assert dither_slope(params, {"skews": {-1: [-8.0] * 4, 1: [8.0] * 4}}) == pytest.approx(8.5)
    assert dither_slope(params, {"skews": {-1: [], 1: [8.0]}}) is None
    assert dither_slope(params, None) is None


# plants of the cases

def test_plant_at_sets_the_counter_and_the_fraction():
    from hipspan import model
    from hipspan.logic_bench import plant_at

    params = model.Params.synthetic()
    period = 1 / params.line_frequency(32, 128)
    edge, counter, _ = plant_at(params, 16, 0.53).state
    assert counter == 15 - 8
    assert edge == pytest.approx(-0.48 * period)
    assert plant_at(params, 8, 0.0).state[1] == 7


@pytest.mark.parametrize("residual", [0.6, -0.6])
def test_residual_sets_the_line_off_the_target(residual):
    from hipspan import model
    from hipspan.logic_bench import BAND_STEP_HZ, Residual, plant_at

    plant = plant_at(model.Params.synthetic(ps_per_code=4.0), 16, 0.2)
    shared = plant.params
    hook = Residual(residual, 16)
    outputs = {"coarse": 40, "fine": 150, "inj_en": 0}
    hook(plant, 0, outputs)
    assert plant.params is shared
    hook(plant, 1, dict(outputs, inj_en=1))
    assert plant.params.line_frequency(40, 150) == pytest.approx(800e6 - residual * BAND_STEP_HZ)
    assert shared.line_frequency(40, 150) != pytest.approx(plant.params.line_frequency(40, 150))
    before = plant.params.line_frequency(40, 150)
    hook(plant, 2, dict(outputs, fine=20, inj_en=1))
    assert plant.params.line_frequency(40, 150) == before


def test_drift_ramps_from_its_start():
    from hipspan import model
    from hipspan.logic_bench import Drift, plant_at

    plant = plant_at(model.Params.synthetic(), 16, 0.0)
    base = plant.params.line_frequency(40, 128)
    drift = Drift(1e-5)
    drift(plant, 5, {})
    assert plant.params.line_frequency(40, 128) == base
    drift.start = 100
    drift(plant, 300, {})
    assert plant.params.line_frequency(40, 128) == pytest.approx(base * 1.002)
