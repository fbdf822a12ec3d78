import math

import numpy as np
import pytest

from hipspan import model, model_bench
from hipspan.model import Params, Plant, T_REF


def popcount(word):
    return bin(word & 0x7fffffff).count("1")


# linear analysis against closed forms

def integrator(gain, delay_s=0.0):
    return lambda f: gain * np.exp(-2j * np.pi * f * delay_s) / (2j * np.pi * f * T_REF)


def test_integrator_loop_bandwidth_and_margin():
    gain = 0.2
    figures = model.loop_figures(integrator(gain))
    assert figures["bandwidth_hz"] == pytest.approx(gain / (2 * np.pi * T_REF), rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(90, abs=0.01)
    assert figures["gain_margin_db"] == math.inf
    assert figures["peaking_db"] == pytest.approx(0, abs=1e-6)


def test_double_gain_doubles_bandwidth():
    single = model.loop_figures(integrator(0.1))["bandwidth_hz"]
    double = model.loop_figures(integrator(0.2))["bandwidth_hz"]
    assert double / single == pytest.approx(2, rel=2e-3)


def test_delayed_integrator_margins():
    gain, delay = 0.1, 2 * T_REF
    figures = model.loop_figures(integrator(gain, delay))
    crossover = gain / T_REF
    assert figures["phase_margin_deg"] == pytest.approx(90 - math.degrees(crossover * delay), abs=0.05)
    assert figures["gain_margin_db"] == pytest.approx(-20 * math.log10(2 * gain * delay / (math.pi * T_REF)),
                                                      abs=0.05)


def test_sampled_integrator_closed_form():
    gain = 0.3
    figures = model.loop_figures(lambda f: model.open_loop_sampled(f, gain, 0.0, delay=0))
    theta = math.acos(((1 + gain) ** 2 + 1 - 2 * gain ** 2) / (2 * (1 + gain)))
    assert figures["bandwidth_hz"] == pytest.approx(theta / (2 * np.pi * T_REF), rel=1e-3)
    crossing = 2 * math.asin(gain / 2)
    assert figures["phase_margin_deg"] == pytest.approx(90 + math.degrees(crossing) / 2, abs=0.02)


def test_planned_loop_against_its_stability_limit():
    # with three cycles of delay the loop is stable only while (1 - Kp^2)^2 > Ki (1 - Kp^2) + (1 - Kp) Ki^2
    assert model.LOOP_DELAY == 3
    stable = model.loop_figures(lambda f: model.open_loop_sampled(f, 0.12, 0.125))
    assert stable["phase_margin_deg"] > 55
    assert stable["gain_margin_db"] > 6
    rest, proportional = 1 - 0.5 ** 2, 0.5
    limit = rest * (-1 + math.sqrt(1 + 4 * (1 - proportional))) / (2 * (1 - proportional))
    edge = model.loop_figures(lambda f: model.open_loop_sampled(f, limit - 0.01, proportional))
    assert edge["gain_margin_db"] == pytest.approx(0, abs=0.3)
    # the two-cycle limit 1 - Kp^2 would be well past it
    beyond = model.loop_figures(lambda f: model.open_loop_sampled(f, rest - 0.01, proportional))
    assert beyond["gain_margin_db"] < -1


def test_accepted_window_keeps_the_loop_in_its_rows():
    for integral in model.GAIN_WINDOW:
        figures = model.analyse(integral, integral * 0.125 / 0.12)["sampled"]
        assert 0.5e6 < figures["bandwidth_hz"] < 2.5e6
        assert figures["phase_margin_deg"] > 55


def test_loop_gain_factor_of_two_moves_bandwidth():
    single = model.analyse(0.12, 0.125)
    double = model.analyse(0.24, 0.25)
    assert double["sampled"]["bandwidth_hz"] > 1.6 * single["sampled"]["bandwidth_hz"]
    assert double["sampled"]["phase_margin_deg"] < single["sampled"]["phase_margin_deg"] - 5


def test_worst_picks_in_both_orders():
    def result(bandwidth, margin, error):
        return {"sampled": {"bandwidth_hz": bandwidth, "phase_margin_deg": margin, "gain_margin_db": 10.0,
                            "peaking_db": 0.0}, "bandwidth_error_pct": error, "margin_error_deg": error}
    near_low = result(0.6e6, 80.0, 1.0)
    central = result(1.1e6, 60.0, 3.0)
    for order in ([near_low, central], [central, near_low]):
        figures = model_bench.worst(order)
        assert figures["bandwidth_hz"] == 0.6e6
        assert figures["phase_margin_deg"] == 60.0
        assert figures["bandwidth_error_pct"] == 3.0
    near_high = result(2.3e6, 70.0, 0.0)
    for order in ([near_high, central], [central, near_high]):
        assert model_bench.worst(order)["bandwidth_hz"] == 2.3e6


def test_worst_lock_takes_the_later_of_codes_and_flag():
    fast = {"lock_us": 10.0, "lock_flag_us": 18.0, "fallback": False}
    slow = {"lock_us": 20.0, "lock_flag_us": 19.0, "fallback": False}
    never = {"lock_us": 12.0, "lock_flag_us": None, "fallback": False}
    assert model_bench.worst_lock([fast, slow]) == 20.0
    assert model_bench.worst_lock([slow, fast]) == 20.0
    assert model_bench.worst_lock([fast]) == 18.0
    assert model_bench.worst_lock([never, fast]) == model_bench.LOCK_RUN_US
    with pytest.raises(ValueError):
        model_bench.worst_lock([])


def test_stochastic_lock_counts_fallback_as_not_locked():
    stochastic = {"lock_us": 12.0, "lock_flag_us": 13.0, "fallback": False}
    handed = {"lock_us": 9.0, "lock_flag_us": 10.0, "fallback": True}
    for order in ([stochastic, handed], [handed, stochastic]):
        assert model_bench.worst_lock(order, stochastic=True) == model_bench.LOCK_RUN_US
        assert model_bench.worst_lock(order) == 13.0


# calibration and gains

def test_calibrated_gain_is_the_slope():
    # 31 thresholds 1 ps apart and no noise: 1 code a ps, so 4 ps a code reads G = 4
    params = Params.synthetic(noise_ps=0.0)
    params.thresholds_ps = np.arange(31) - 15.0
    assert model.calibrated_gain(params, 4.0) == pytest.approx(4.0, abs=0.01)
    assert model.calibrated_gain(params, 2.0) == pytest.approx(2.0, abs=0.01)


def test_scaled_gains_and_fallback():
    assert model.scaled_gains(4.0) == (8, 8)
    assert model.scaled_gains(2.0) == (15, 16)
    # ki = 3 gives G ki / 256 = 0.136
    assert model.scaled_gains(11.6) == (3, 3)
    # with ki = 2 the window's top, 0.16, stops at G = 20.48
    assert model.scaled_gains(20.4) == (2, 2)
    assert model.scaled_gains(20.5) is None
    assert model.scaled_gains(23.0) is None
    assert model.scaled_gains(30.0) is None
    assert model.scaled_gains(40.0) is None
    assert model.scaled_gains(0.0) is None


def test_loop_at_synthetic_meets_its_plan():
    result = model.loop_at(Params.synthetic(sigma_ps=10, ps_per_code=4), 16)
    assert 0.5e6 < result["sampled"]["bandwidth_hz"] < 2.5e6
    assert result["ps_per_code"] == pytest.approx(4.0, rel=0.05)


# fit inputs

def test_params_rejects_garbled_inputs():
    good = Params.synthetic()
    fields = dict(coarse_codes=good.coarse_codes, fine_codes=good.fine_codes, frequency=good.frequency,
                  fine_level=good.fine_level, thresholds_ps=good.thresholds_ps,
                  sign_threshold_ps=0.0, window_open_ps=300.0, window_close_ps=300.0)
    Params(**fields)
    for name, value in (("thresholds_ps", good.thresholds_ps[:30]),
                        ("thresholds_ps", np.where(np.arange(31) == 3, np.nan, good.thresholds_ps)),
                        ("fine_level", np.zeros(256)),
                        ("fine_level", good.fine_level[:255]),
                        ("frequency", good.frequency[:, :1]),
                        ("frequency", -good.frequency),
                        ("coarse_codes", good.coarse_codes[::-1]),
                        ("sign_threshold_ps", "garbled")):
        with pytest.raises(ValueError):
            Params(**dict(fields, **{name: value}))


def test_fit_thresholds_recovers_steps_in_any_order():
    skews = np.arange(-40.0, 40.1, 2.5)
    truth = np.linspace(-30, 30, 32)
    words = np.array([sum(int(skew > level) << bit for bit, level in enumerate(truth)) for skew in skews])
    for order in (np.arange(len(skews)), np.arange(len(skews))[::-1]):
        found, misfits = model_bench.fit_thresholds(skews[order], words[order])
        assert misfits == 0
        assert np.all(np.abs(found - truth) <= 1.25)
    # an arbiter that never changes is placed just outside the sweep
    words_low = words | 1
    found, _ = model_bench.fit_thresholds(skews, words_low)
    assert found[0] <= -41.25


def test_fit_thresholds_rejects_bad_input():
    skews = np.arange(-10.0, 10.1, 2.5)
    with pytest.raises(ValueError):
        model_bench.fit_thresholds(skews, np.zeros(len(skews) - 1))
    with pytest.raises(ValueError):
        model_bench.fit_thresholds(np.where(skews == 0, np.nan, skews), np.zeros(len(skews)))
    with pytest.raises(ValueError):
        model_bench.fit_thresholds(skews, np.full(len(skews), 1 << 33))


def test_window_edges_known_signal():
    step = 1e-12
    time_s = np.arange(0, 30e-9, step)
    frequency = 800e6
    line = np.sin(2 * np.pi * frequency * time_s)
    # a window from 200 ps after a falling crossing to 300 ps after the next rising crossing
    falling = (np.arange(1, 24) - 0.5) / frequency
    select = np.zeros_like(time_s)
    for edge in falling[falling > 7e-9][::8]:
        select[(time_s >= edge + 200e-12) & (time_s < edge + 0.5 / frequency + 300e-12)] = 1.8
    opens, closes = model_bench.window_edges(time_s, line, select, 1.8)
    assert len(opens) >= 2
    assert np.allclose(opens, 200, atol=2) and np.allclose(closes, 300, atol=2)
    assert model_bench.line_frequency(time_s, line) == pytest.approx(frequency, rel=1e-4)


def test_stopped_ring_fails():
    time_s = np.arange(0, 30e-9, 1e-12)
    line = np.where(time_s < 5e-9, np.sin(2 * np.pi * 800e6 * time_s), 0.1)
    with pytest.raises(model_bench.BenchError):
        model_bench.line_frequency(time_s, line)


def test_read_line_fails_on_missing_runs(tmp_path):
    class Folder:
        folder = tmp_path
    text = "\n".join("probe %d %d %d" % (index, coarse, fine) for index, (coarse, fine) in
                     enumerate((c, f) for c in model_bench.COARSE_PROBES for f in model_bench.FINE_PROBES))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_line(Folder, text.rsplit("\n", 1)[0])
    # every probe listed, but no fine DAC level
    with pytest.raises(model_bench.BenchError):
        model_bench.read_line(Folder, text)


def test_read_line_fails_on_garbled_levels(tmp_path):
    class Folder:
        folder = tmp_path
    probes = "\n".join("probe %d %d %d" % (index, coarse, fine) for index, (coarse, fine) in
                       enumerate((c, f) for c in model_bench.COARSE_PROBES for f in model_bench.FINE_PROBES))
    levels = ["level %d %g" % (code, code * 4e-8) for code in range(256)]
    for garbled in (levels[:255], levels[:9] + ["level 9 1.2e-0x"] + levels[10:],
                    levels[:9] + ["level 9 nan"] + levels[10:]):
        with pytest.raises(model_bench.BenchError):
            model_bench.read_line(Folder, "\n".join(garbled + [probes]))


# plant

def locked_codes(params, n_ratio):
    return model.lock_point(params, n_ratio)


def test_plant_skew_follows_the_line_period():
    params = Params.synthetic(ps_per_code=4)
    coarse, fine = locked_codes(params, 16)
    plant = Plant(params, 16, seed=2)
    for _ in range(200):
        out = plant.cycle(coarse, fine, 15, True)
        if out["valid"]:
            break
    assert out["valid"]
    for offset in (+5, -5):
        out = plant.cycle(coarse, fine + offset, 15, True)
        expected = (16 / params.line_frequency(coarse, fine + offset) - T_REF) * 1e12
        assert out["skew_ps"] == pytest.approx(expected, abs=0.01)
        # a higher code runs faster, so the line edge comes early and few arbiters read 1
        assert (popcount(out["q"]) < 15) == (offset > 0)
        assert bool(out["q"] >> 31) == (offset < 0)


def test_plant_counts_line_cycles():
    params = Params.synthetic()
    plant = Plant(params, 12, seed=1)
    frequency = params.line_frequency(20, 128)
    previous = plant.cycle(20, 128, 11, False)
    totals = []
    for _ in range(20):
        out = plant.cycle(20, 128, 11, False)
        wraps = (model.gray_decode(out["wrap"]) - model.gray_decode(previous["wrap"])) % 4
        totals.append(12 * wraps + previous["count"] - out["count"])
        previous = out
    assert np.mean(totals) == pytest.approx(frequency * T_REF, abs=0.1)
    assert max(totals) - min(totals) <= 1


def test_plant_flags_give_the_sign_outside_the_window():
    params = Params.synthetic(ps_per_code=4)
    coarse, fine = locked_codes(params, 16)
    period = 1 / params.line_frequency(coarse, fine)
    # the ring's edge half a line period late or early stays outside the window, so the flags hold
    for offset, flag, other in ((+0.5, "early", "late"), (-0.5, "late", "early")):
        plant = Plant(params, 16, seed=1)
        _, counter, wraps = plant.state
        plant.state = (offset * period, counter, wraps)
        readings = [plant.cycle(coarse, fine, 15, True) for _ in range(20)]
        assert all(out[flag] and not out[other] and not out["valid"] for out in readings)
        assert all(math.isnan(out["skew_ps"]) for out in readings)


def test_plant_rejects_bad_codes():
    plant = Plant(Params.synthetic())
    with pytest.raises(ValueError):
        plant.cycle(64, 128, 15, True)
    with pytest.raises(ValueError):
        plant.cycle(32, 256, 15, True)
    with pytest.raises(ValueError):
        plant.cycle(32, 128, 16, True)


def test_dither_saturation_selects_fallback():
    params = Params.synthetic(sigma_ps=10, noise_ps=0.0)
    # thresholds span about +-21 ps, so a 4 ps dither never saturates and a 40 ps one always does
    assert model.dither_saturation(params, 4.0) == 0.0
    assert model.dither_saturation(params, 40.0) == 1.0
    wide = Params.synthetic(sigma_ps=10, ps_per_code=40)
    with pytest.raises(ValueError, match="saturate"):
        model.loop_at(wide, 16)


# injection share

def held_skews(share, offset_ps, first_ps, count):
    skews = [first_ps]
    for _ in range(count - 1):
        skews.append(share * skews[-1] + offset_ps)
    return skews


@pytest.mark.parametrize("share", [-0.4, 0.3, -1.1])
def test_injection_share_known_answer_and_sign(share):
    fitted, residual = model.injection_share([held_skews(share, 3.0, 80.0, 5)])
    assert fitted == pytest.approx(share, abs=1e-9)
    assert residual == pytest.approx(0, abs=1e-9)


def test_injection_share_pools_runs_with_their_own_offsets():
    runs = [held_skews(-0.3, 10.0, 80.0, 5), held_skews(-0.3, -25.0, -60.0, 5)]
    fitted, _ = model.injection_share(runs)
    assert fitted == pytest.approx(-0.3, abs=1e-9)
    # one shared offset would read the jump between the runs as a share
    assert model.injection_share([runs[0] + runs[1]])[0] != pytest.approx(-0.3, abs=0.05)


def test_injection_share_skips_the_first_cycle():
    skews = held_skews(-0.5, 0.0, 60.0, 5)
    skews[0] += 200.0
    assert model.injection_share([skews], skip=1)[0] == pytest.approx(-0.5, abs=1e-9)
    assert model.injection_share([skews])[0] != pytest.approx(-0.5, abs=0.05)


def test_injection_share_of_a_settled_skew_is_zero():
    assert model.injection_share([[12.0, 12.1, 11.9, 12.0, 12.05]]) == (0.0, pytest.approx(0.1, abs=0.1))


@pytest.mark.parametrize("runs", [[[80.0, -20.0]], [[80.0, float("nan"), 5.0, 1.0]], [["80", "x", "1"]],
                                  [[[80.0, 1.0], [2.0, 3.0]]], []])
def test_injection_share_rejects_garbled_runs(runs):
    with pytest.raises(ValueError):
        model.injection_share(runs)


def test_plant_keeps_the_share_of_each_skew():
    share = -0.5
    params = Params.synthetic(ps_per_code=4, injection_share=share)
    coarse, fine = locked_codes(params, 16)
    plant = Plant(params, 16, seed=2)
    for _ in range(200):
        if plant.cycle(coarse, fine, 15, True)["valid"]:
            break
    offset = (16 / params.line_frequency(coarse, fine) - T_REF) * 1e12
    # the ring's edge is moved 60 ps late, and each injection keeps half of it with the sign turned
    last_edge, counter, wraps = plant.state
    plant.state = (last_edge + 60e-12, counter, wraps)
    skews = [plant.cycle(coarse, fine, 15, True)["skew_ps"] for _ in range(5)]
    for before, after in zip(skews, skews[1:]):
        assert after == pytest.approx(share * before + offset, abs=0.01)
    assert skews[0] == pytest.approx(offset / (1 - share) + 60, abs=0.5)


def test_params_share_over_frequency():
    params = Params.synthetic(injection_share=[(800e6, -0.2), (400e6, -0.6)])
    assert params.share_at(600e6) == pytest.approx(-0.4)
    assert params.share_at(300e6) == pytest.approx(-0.6)
    assert params.share_at(900e6) == pytest.approx(-0.2)
    for garbled in ([(800e6, -0.2), (800e6, -0.3)], [(800e6,)], float("nan"), "high"):
        with pytest.raises(ValueError):
            Params.synthetic(injection_share=garbled)


def test_open_loop_carries_the_share():
    frequency = np.array([1e3, 5e6, model.NYQUIST])
    ideal = model.open_loop_sampled(frequency, 0.14, 0.125)
    for share in (-0.5, 0.4):
        loop = model.open_loop_sampled(frequency, 0.14, 0.125, share=share)
        z = np.exp(2j * np.pi * frequency * T_REF)
        assert np.allclose(loop, ideal / (1 - share / z))
        # a held code settles at 1 / (1 - s) of its ideal skew, and at the Nyquist rate at 1 / (1 + s)
        assert abs(loop[0] / ideal[0]) == pytest.approx(1 / (1 - share), rel=1e-6)
        assert abs(loop[-1] / ideal[-1]) == pytest.approx(1 / (1 + share), rel=1e-6)
        continuous = model.open_loop_continuous(frequency, 0.14, 0.125, share=share)
        assert abs(continuous[-1] / model.open_loop_continuous(frequency, 0.14, 0.125)[-1]) == \
            pytest.approx(1 / (1 + share), rel=1e-6)


def test_negative_share_trades_gain_margin_for_phase_and_the_linearisation_follows():
    # gains scaled by 1 - s, as calibration scales them, keep the loop gain at low frequency
    # at two cycles of delay, where the phase crossover stays inside the grid
    ideal = model.analyse(0.14, 0.125, delay=2)
    shared = model.analyse(0.14 * 1.5, 0.125 * 1.5, delay=2, share=-0.5)
    assert shared["sampled"]["phase_margin_deg"] > ideal["sampled"]["phase_margin_deg"] + 2
    assert shared["sampled"]["gain_margin_db"] < ideal["sampled"]["gain_margin_db"] - 2
    lagging = model.analyse(0.14 * 0.7, 0.125 * 0.7, delay=2, share=0.3)
    assert lagging["sampled"]["phase_margin_deg"] < ideal["sampled"]["phase_margin_deg"] - 2
    assert shared["bandwidth_error_pct"] < 10
    assert shared["margin_error_deg"] < 5
    for share in (-1.0, 1.2):
        with pytest.raises(ValueError, match="share"):
            model.analyse(0.14, 0.125, share=share)


def test_calibration_reads_the_settled_skew_of_a_shared_injection():
    ideal = model.loop_at(Params.synthetic(sigma_ps=15, ps_per_code=2), 16)
    shared = model.loop_at(Params.synthetic(sigma_ps=15, ps_per_code=2, injection_share=-0.5), 16)
    assert shared["share"] == -0.5
    assert shared["gain"] == pytest.approx(ideal["gain"] / 1.5, rel=0.03)
    assert shared["ki"] == pytest.approx(ideal["ki"] * 1.5, abs=1)


# injection share decks

class Vdd:
    vdd = 1.8


def select_signal(time_s, windows):
    return np.where(np.any([(time_s > opened) & (time_s < closed) for opened, closed in windows], axis=0), 1.8, 0.0)


def test_free_pass_known_edges():
    period = 1.25e-9
    time_s = np.arange(0, 30e-9, 1e-12)
    lines = np.arange(0.3e-9, 30e-9, period)
    # windows around the ring's 5th and 13th edges, the first before the settling time
    windows = [(lines[4] - 0.35e-9, lines[4] + 0.3e-9), (lines[12] - 0.35e-9, lines[12] + 0.3e-9)]
    replaced, found_period, delay = model_bench.free_pass(Vdd, time_s, np.array([0.85e-9]), lines,
                                                          np.array([0.5e-9]), select_signal(time_s, windows))
    assert replaced == pytest.approx(lines[12])
    assert found_period == pytest.approx(period)
    assert delay == pytest.approx(0.35e-9)


def test_free_pass_without_a_late_window_fails():
    time_s = np.arange(0, 30e-9, 1e-12)
    lines = np.arange(0.3e-9, 30e-9, 1.25e-9)
    select = select_signal(time_s, [(lines[2] - 0.35e-9, lines[2] + 0.3e-9)])
    with pytest.raises(model_bench.BenchError, match="no window"):
        model_bench.free_pass(Vdd, time_s, np.array([0.85e-9]), lines, np.array([0.5e-9]), select)


def test_share_skews_known_and_signed():
    references = 20e-9 + 10e-9 * np.arange(5)
    skews = np.array([80.0, -30.0, 12.0, -5.0, 2.0])
    lines = np.sort(np.concatenate([references + skews * 1e-12, references + 1.25e-9, references - 1.25e-9]))
    assert model_bench.share_skews(references, lines, 5) == pytest.approx(skews, abs=1e-6)
    assert model.injection_share([model_bench.share_skews(references, lines, 5)])[0] < 0


def test_share_skews_with_a_missed_edge_fails():
    references = 20e-9 + 10e-9 * np.arange(5)
    lines = np.sort(np.concatenate([references[:4] + 5e-12, references + 1.25e-9, references - 1.25e-9]))
    with pytest.raises(model_bench.BenchError, match="missed"):
        model_bench.share_skews(references, lines, 5)
    with pytest.raises(model_bench.BenchError):
        model_bench.share_skews(references[:3], lines, 5)


def recursion_grows(share, integral, proportional, delay, cycles=3000):
    # e[k+1] = s e[k] - u[k+1-delay], with u the filter's output on the error
    errors, outputs, accumulated = [1.0], [], 0.0
    for k in range(cycles):
        accumulated += integral * errors[k]
        outputs.append(accumulated + proportional * errors[k])
        acting = outputs[k + 1 - delay] if k + 1 - delay >= 0 else 0.0
        errors.append(share * errors[k] - acting)
    tail = abs(errors[-1]) + abs(errors[-2])
    return not math.isfinite(tail) or tail > 1e-3


@pytest.mark.parametrize("share, delay", [(-0.5, 2), (0.3, 2), (0.3, 3)])
def test_gain_margin_with_a_share_matches_the_plant_equation(share, delay):
    integral, proportional = 0.14 * (1 - share), 0.125 * (1 - share)
    margin_db = model.loop_figures(lambda f: model.open_loop_sampled(f, integral, proportional, delay, share))[
        "gain_margin_db"]
    limit = 10 ** (margin_db / 20)
    assert not recursion_grows(share, 0.97 * limit * integral, 0.97 * limit * proportional, delay)
    assert recursion_grows(share, 1.03 * limit * integral, 1.03 * limit * proportional, delay)
