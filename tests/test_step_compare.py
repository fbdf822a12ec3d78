import dataclasses
import tempfile
from pathlib import Path

import numpy as np
import pytest

from hipspan import step_compare
from hipspan.step_compare import Schedule

# settling run of the loop bench at tt, sample 1, from the CI run of f61a5a3 (schematic with the stand-in).
# That filter ran ki 6 and kp 5 in 1/128 codes, which is the same arithmetic as 12 and 10 in 1/256.
RUN = Path(__file__).parent / "data" / "loop_tt_sample_1"
TRACE = RUN / "settling_trace.csv"
# the recorded run's filter acted on the retimed bits directly, two cycles after the skew
SCHEDULE = Schedule(n_ratio=16, step_cycle=10, step_ps=80.0, ki=12, kp=10, boost=4, boost_cycles=8, delay=2)
# the recorded run's log predates the loop gains line, which the bench now prints
GAINS_LINE = "loop gains: ki 12, kp 10\n"


def recorded(folder):
    """The recorded run in a folder of its own, its log with the gains line that its run used."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text((RUN / "command.log").read_text() + GAINS_LINE)
    for name in ("hs_settling_top.v", "settling_trace.csv"):
        (folder / name).write_text((RUN / name).read_text())
    return folder


def recorded_fit():
    with tempfile.TemporaryDirectory() as folder:
        return step_compare.read_fit(recorded(folder))


def write_trace(path, trace):
    lines = [",".join(step_compare.COLUMNS)]
    for cycle in range(len(trace["fine"])):
        lines.append("%d,%.4f,%d,%d,%d,%.2f" % (cycle, 25.0 + 20.0 * cycle, trace["fine"][cycle], trace["integ"][cycle],
                                                 trace["popcount"][cycle], trace["skew_ps"][cycle]))
    path.write_text("\n".join(lines) + "\n")
    return path


def scaled(thresholds, gain):
    centre = np.interp(15.5, np.arange(31) + 0.5, thresholds)
    return centre + (thresholds - centre) / gain


# the bench's constants

def test_schedule_is_the_settling_run():
    assert Schedule.settling_run({"ki": 12, "kp": 10}) == dataclasses.replace(SCHEDULE, delay=3)
    assert Schedule.settling_run(recorded_fit()) == dataclasses.replace(SCHEDULE, delay=3)


def test_boosted_gains_stop_at_the_register_width():
    schedule = dataclasses.replace(SCHEDULE, ki=23, kp=24)
    assert schedule.gains(1) == (63, 63)
    assert schedule.gains(9) == (23, 24)


def test_odd_gains_keep_the_hidden_bit():
    # ki 7 leaves the lowest integrator bit set, which the shown integrator drops
    integral, fine = step_compare.filter_step(2 * 27776, 18, 7, 7)
    assert integral == 55587 and integral >> 1 == 27793
    integral, fine = step_compare.filter_step(integral, 17, 7, 7)
    assert integral == 55608 and fine == 108


def test_gains_line_is_read_and_required(tmp_path):
    folder = recorded(tmp_path / "run")
    assert step_compare.read_fit(folder)["ki"] == 12 and step_compare.read_fit(folder)["kp"] == 10
    (folder / "command.log").write_text((RUN / "command.log").read_text())
    with pytest.raises(ValueError, match="loop gains"):
        step_compare.read_fit(folder)


def test_gains_boosted_through_cycle_eight():
    assert SCHEDULE.gains(1) == (48, 40)
    assert SCHEDULE.gains(8) == (48, 40)
    assert SCHEDULE.gains(9) == (12, 10)


# filter arithmetic

def test_filter_update_matches_the_trace():
    # cycle 1 of the trace: a saturated converter at the boosted gains, in steps of 1/256
    assert step_compare.filter_update(26240, 31, 48, 40) == (26984, 107)
    # cycle 11: the second step reads 0 at the loop's gains
    assert step_compare.filter_update(25160, 0, 12, 10) == (24974, 96)


def test_filter_update_clamps_both_ends():
    assert step_compare.filter_update(100, 0, 24, 20) == (0, 0)
    assert step_compare.filter_update(65500, 31, 24, 20) == (65535, 255)


# converter transfer

def test_thresholds_recovered_from_a_staircase():
    truth = np.linspace(-12.0, 18.0, 31)
    skews = np.concatenate([[-80.0, 80.0], np.linspace(-14.0, 20.0, 69)])
    counts = [int(np.sum(skew > truth)) for skew in skews]
    found = step_compare.converter_thresholds(skews, counts)
    assert np.max(np.abs(found - truth)) < 0.5
    assert all(int(np.sum(skew > found)) == count for skew, count in zip(skews, counts))


def test_falling_points_are_pooled():
    skews = [-80, 0, 1, 2, 80]
    counts = [0, 12, 10, 20, 31]
    found = step_compare.converter_thresholds(skews, counts)
    assert np.all(np.diff(found) >= 0)
    # 0 and 1 ps pool to 11 codes, so code 11.5 lies a twentieth of the way on to 2 ps
    assert found[11] == pytest.approx(1 + 0.5 / 9, abs=1e-9)


def test_transfer_of_the_wrong_sign_fails():
    with pytest.raises(ValueError, match="does not rise"):
        step_compare.converter_thresholds([-80, -5, 5, 80], [31, 20, 10, 0])


def test_transfer_without_both_ends_fails():
    with pytest.raises(ValueError, match="both ends"):
        step_compare.converter_thresholds([-5, 0, 5, 80], [3, 12, 20, 31])


# line offset

def test_line_offset_known():
    fit = recorded_fit()
    fine = np.array([100, 97, 98, 99, 98, 97, 98, 98, 99, 97, 98, 98])
    skews = np.concatenate([[80.0], step_compare.line_skew_ps(fit, fine[:-1], 16) + 1.7])
    skews[10] -= 80
    trace = {"cycle": np.arange(12), "fine": fine, "skew_ps": skews}
    assert step_compare.line_offset_ps(trace, fit, SCHEDULE) == pytest.approx(1.7, abs=1e-9)


def test_line_offset_known_with_a_share():
    fit = dict(recorded_fit(), share=-0.4)
    fine = np.array([100, 97, 98, 99, 98, 97, 98, 98, 99, 97, 98, 98])
    # the plant's own skew keeps -0.4 of the one before, and the offset adds 1.7 ps to every reading
    plant = [80.0 - 1.7]
    for cycle in range(1, 12):
        plant.append(-0.4 * plant[-1] + step_compare.line_skew_ps(fit, fine[cycle - 1], 16) - (80 if cycle == 10 else 0))
    trace = {"cycle": np.arange(12), "fine": fine, "skew_ps": np.array(plant) + 1.7}
    assert step_compare.line_offset_ps(trace, fit, SCHEDULE) == pytest.approx(1.7, abs=1e-9)
    assert step_compare.line_offset_ps(trace, dict(fit, share=0.0), SCHEDULE) != pytest.approx(1.7, abs=0.5)


# the worst of both steps

def synthetic(step_one=0.0, step_two=0.0, skew_cycle=None):
    trace = {"integ": np.full(20, 10000), "skew_ps": np.full(20, 10.0)}
    trace["integ"][1:9] += 400
    trace["integ"][11:19] -= 200
    trace["skew_ps"][10] = -70.0
    run = {"integ": trace["integ"].copy(), "skew_ps": trace["skew_ps"].copy()}
    run["integ"][4] += step_one
    run["integ"][14] += step_two
    if skew_cycle is not None:
        run["skew_ps"][skew_cycle] += 8.0
    return trace, run


def test_step_errors_known_in_both_orders():
    first = step_compare.step_errors(*synthetic(step_one=100), SCHEDULE)
    assert [step["integ_pct"] for step in first] == pytest.approx([25.0, 0.0])
    assert step_compare.worst(first) == pytest.approx(25.0)
    second = step_compare.step_errors(*synthetic(step_two=-100), SCHEDULE)
    assert [step["integ_pct"] for step in second] == pytest.approx([0.0, 50.0])
    assert step_compare.worst(second) == pytest.approx(50.0)


def test_step_errors_skew_against_the_step():
    steps = step_compare.step_errors(*synthetic(step_one=20, skew_cycle=15), SCHEDULE)
    assert steps[0]["integ_pct"] == pytest.approx(5.0)
    assert steps[1]["skew_pct"] == pytest.approx(10.0)
    assert step_compare.worst(steps) == pytest.approx(10.0)


def test_step_errors_measure_the_move_from_the_step():
    # an offset carried into the second step is not a deviation of its response
    trace, run = synthetic()
    run["integ"][9:] += 60
    steps = step_compare.step_errors(trace, run, SCHEDULE)
    assert steps[1]["integ_pct"] == pytest.approx(0.0)


# the model against runs

def test_model_against_itself_is_zero(tmp_path):
    fit = recorded_fit()
    result = step_compare.compare(TRACE, fit, SCHEDULE)
    own = write_trace(tmp_path / "settling_trace.csv", result["run"])
    again = step_compare.compare(own, fit, SCHEDULE)
    assert [step["integ_pct"] for step in again["steps"]] == [0.0, 0.0]
    # the trace keeps skews to 0.01 ps
    assert again["step_error_pct"] <= 100 * 0.005 / 80 + 1e-9


def test_three_cycle_model_against_itself_is_zero(tmp_path):
    three = dataclasses.replace(SCHEDULE, delay=3)
    fit = recorded_fit()
    fitted = step_compare.compare(TRACE, fit, SCHEDULE)
    trace = step_compare.read_trace(TRACE)
    first = {name: trace[name][0] for name in ("fine", "integ", "skew_ps", "popcount")}
    run = step_compare.run_model(first, fit, fitted["thresholds_ps"], fitted["offset_ps"], three,
                                 len(trace["cycle"]))
    own = write_trace(tmp_path / "settling_trace.csv", run)
    again = step_compare.compare(own, fit, three)
    assert [step["integ_pct"] for step in again["steps"]] == [0.0, 0.0]
    # the extra cycle changes the run, and the two-cycle arithmetic does not follow it
    assert not np.array_equal(run["fine"], fitted["run"]["fine"])
    with pytest.raises(ValueError, match="do not follow"):
        step_compare.compare(own, fit, SCHEDULE)


def test_two_cycle_trace_fails_the_three_cycle_filter():
    with pytest.raises(ValueError, match="do not follow"):
        step_compare.compare(TRACE, recorded_fit(), dataclasses.replace(SCHEDULE, delay=3))


def test_model_follows_the_transistor_trace():
    fit = recorded_fit()
    result = step_compare.compare(TRACE, fit, SCHEDULE)
    trace = step_compare.read_trace(TRACE)
    assert result["offset_ps"] == pytest.approx(-1.41, abs=0.01)
    # the second step shows once, in cycle 10, 80 ps below the code's own skew
    assert result["run"]["skew_ps"][10] == pytest.approx(trace["skew_ps"][10], abs=2.0)
    assert result["run"]["skew_ps"][11] == pytest.approx(trace["skew_ps"][11], abs=2.0)
    assert result["step_error_pct"] == pytest.approx(12.5, abs=0.01)


def test_stand_in_without_a_share_injected_ideally():
    assert recorded_fit()["share"] == 0.0


def test_share_read_from_the_stand_in(tmp_path):
    (tmp_path / "command.log").write_text((RUN / "command.log").read_text() + GAINS_LINE)
    top = (RUN / "hs_settling_top.v").read_text().replace(".KEEP(3))", ".KEEP(3),\n .SHARE(-0.350000))")
    assert ".SHARE(" in top
    (tmp_path / "hs_settling_top.v").write_text(top)
    assert step_compare.read_fit(tmp_path)["share"] == pytest.approx(-0.35)
    (tmp_path / "hs_settling_top.v").write_text(top.replace("-0.350000", "-0.35x"))
    with pytest.raises(ValueError):
        step_compare.read_fit(tmp_path)


@pytest.mark.parametrize("share", [-0.4, 0.3])
def test_model_with_a_share_against_itself(tmp_path, share):
    fit = dict(recorded_fit(), share=share)
    result = step_compare.compare(TRACE, fit, SCHEDULE)
    own = write_trace(tmp_path / "settling_trace.csv", result["run"])
    assert step_compare.compare(own, fit, SCHEDULE)["step_error_pct"] <= 100 * 0.005 / 80 + 1e-9
    # the same trace read by a model that injects ideally misses the skew after the step by the share
    ideal = step_compare.compare(own, dict(fit, share=0.0), SCHEDULE)
    assert ideal["step_error_pct"] > 5


@pytest.mark.parametrize("gain", [1.5, 1 / 1.5])
def test_converter_gain_off_by_half_fails(gain):
    fit = recorded_fit()
    fitted = step_compare.compare(TRACE, fit, SCHEDULE)
    assert fitted["step_error_pct"] < 20
    trace = step_compare.read_trace(TRACE)
    first = {name: trace[name][0] for name in ("fine", "integ", "skew_ps")}
    run = step_compare.run_model(first, fit, scaled(fitted["thresholds_ps"], gain), fitted["offset_ps"], SCHEDULE,
                                 len(trace["cycle"]))
    assert step_compare.worst(step_compare.step_errors(trace, run, SCHEDULE)) > 20


# broken input

def test_short_trace_fails(tmp_path):
    lines = TRACE.read_text().splitlines()
    short = tmp_path / "settling_trace.csv"
    short.write_text("\n".join(lines[:16]) + "\n")
    with pytest.raises(ValueError, match="needs 19"):
        step_compare.compare(short, recorded_fit(), SCHEDULE)


@pytest.mark.parametrize("old, new, message", [
    ("4,105.1839,97,25376,6,17.11", "4,105.1839,97,25376,6,abc", "not numeric"),
    ("4,105.1839,97,25376,6,17.11", "4,105.1839,97,25376,6", "fields"),
    ("4,105.1839,97,25376,6,17.11", "4,105.1839,97,25376,6.5,17.11", "not an integer"),
    ("4,105.1839,97,25376,6,17.11", "5,105.1839,97,25376,6,17.11", "cycles"),
    ("4,105.1839,97,25376,6,17.11", "4,105.1839,97,25376,6,nan", "no skew"),
    ("4,105.1839,97,25376,6,17.11", "4,105.1839,97,25386,6,17.11", "do not follow"),
    ("cycle,time_ns,fine,integ,popcount,skew_ps", "cycle,time_ns,fine,popcount,integ,skew_ps", "header"),
])
def test_garbled_trace_fails(tmp_path, old, new, message):
    text = TRACE.read_text()
    assert old in text
    garbled = tmp_path / "settling_trace.csv"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        step_compare.compare(garbled, recorded_fit(), SCHEDULE)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(ValueError, match="no trace"):
        step_compare.read_trace(tmp_path / "settling_trace.csv")


def test_fit_without_its_log_line_fails(tmp_path):
    (tmp_path / "hs_settling_top.v").write_text((RUN / "hs_settling_top.v").read_text())
    (tmp_path / "command.log").write_text("preset_code = 102\n")
    with pytest.raises(ValueError, match="stand-in fit"):
        step_compare.read_fit(tmp_path)


def test_entry_prints_the_figure(tmp_path, capsys):
    # the recorded run with its trace remade by the three-cycle model, which the entry judges against itself
    recorded(tmp_path)
    fit = recorded_fit()
    fitted = step_compare.compare(TRACE, fit, SCHEDULE)
    trace = step_compare.read_trace(TRACE)
    first = {name: trace[name][0] for name in ("fine", "integ", "skew_ps", "popcount")}
    run = step_compare.run_model(first, fit, fitted["thresholds_ps"], fitted["offset_ps"],
                                 Schedule.settling_run(fit), len(trace["cycle"]))
    write_trace(tmp_path / "settling_trace.csv", run)
    assert step_compare.main([str(tmp_path)]) == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if line.startswith("step_error_pct = ")]
    # the trace keeps skews to 0.01 ps
    assert len(figures) == 1 and float(figures[0].split("=")[1]) <= 0.01


def test_entry_fails_on_a_two_cycle_run(tmp_path, capsys):
    assert step_compare.main([str(recorded(tmp_path))]) == 1
    assert "step_error_pct" not in capsys.readouterr().out


def test_entry_fails_on_an_unfinished_run(tmp_path, capsys):
    (tmp_path / "command.log").write_text((RUN / "command.log").read_text() + GAINS_LINE)
    assert step_compare.main([str(tmp_path)]) == 1
    assert "step_error_pct" not in capsys.readouterr().out
