import numpy as np
import pytest

from hipspan import core_offset
from hipspan.core_offset import core_offset_ps, held_pairs


def pairs(offset_ps):
    # a converter of 0.5 code/ps, sampled where a held code settles and at the rails after the phase step
    skews = offset_ps + np.array([87.3, 5.0, 3.0, 1.0, 95.0, -1.0, -3.0, -7.0, -60.0])
    counts = np.clip(np.round(15.5 + 0.5 * (skews - offset_ps)), 0, 31)
    return skews, counts


@pytest.mark.parametrize("offset", [9.7, -4.3, 27.9])
def test_known_answer(offset):
    skews, counts = pairs(offset)
    assert core_offset_ps(skews, counts) == pytest.approx(offset)


def test_order_does_not_matter():
    skews, counts = pairs(9.7)
    order = np.random.default_rng(7).permutation(len(skews))
    assert core_offset_ps(skews[order], counts[order]) == pytest.approx(9.7)


def test_falling_popcount_fails():
    skews, counts = pairs(9.7)
    with pytest.raises(ValueError, match="falls"):
        core_offset_ps(skews, 31 - counts)


@pytest.mark.parametrize("counts", [np.array([31, 31, 20, 18, 17]), np.array([0, 3, 9, 12, 15])])
def test_one_sided_fails(counts):
    with pytest.raises(ValueError, match="every popcount"):
        core_offset_ps(np.array([80.0, 40.0, 20.0, 12.0, 10.0]), counts)


@pytest.mark.parametrize("skews, counts", [
    (np.array([1.0, 2.0, 3.0]), np.array([10, 20])),
    (np.array([1.0, np.nan, 3.0]), np.array([10, 16, 20])),
    (np.array([1.0, 2.0, 3.0]), np.array([10, 32, 20])),
    (np.array([1.0, 2.0, 3.0]), np.array([10, 15.5, 20])),
    (np.array([1.0, 2.0, 3.0]), np.array([10, -1, 20])),
    (np.array([2.0]), np.array([10])),
    (np.array([1.0, 1.0, 3.0]), np.array([10, 16, 20]))])
def test_garbled_fails(skews, counts):
    with pytest.raises(ValueError):
        core_offset_ps(skews, counts)


LOG = """core: band 58 at 804.00 MHz with fine code 128, predicted lock code 98.0
held pre-run: code 101, skew 87.31 14.20 11.02 10.70 10.65 ps, popcount 31 18 16 16, settles at 10.64 ps (ratio 0.16 a cycle), 800.512 MHz free-running, cpu 512 s
held pre-run: code 93, skew 95.02 22.40 8.70 8.20 8.12 ps, popcount 31 25 15 15, settles at 8.10 ps (ratio 0.16 a cycle), 799.231 MHz free-running, cpu 530 s
"""


def test_held_pairs_from_loop_output():
    skews, counts = held_pairs(LOG)
    # the phase steps (87.31 and 95.02 ps, both 31) are left out
    assert list(skews) == [14.20, 11.02, 10.70, 22.40, 8.70, 8.20]
    assert list(counts) == [18, 16, 16, 25, 15, 15]
    # crossing between 8.70 ps (15) and 10.70 ps (16)
    assert core_offset_ps(skews, counts) == pytest.approx(9.70)


def test_main_prints_figure(tmp_path, capsys):
    (tmp_path / "command.log").write_text(LOG)
    assert core_offset.main([str(tmp_path / "command.log")]) == 0
    assert capsys.readouterr().out.strip() == "core_offset_ps = 9.70"


@pytest.mark.parametrize("text", ["", "core: band 58\n",
                                  LOG.replace("popcount 31 18 16 16", "popcount 31 18 16"),
                                  LOG.replace("10.70 10.65 ps", "10.70 x ps")])
def test_main_garbled_output(tmp_path, capsys, text):
    (tmp_path / "command.log").write_text(text)
    assert core_offset.main([str(tmp_path / "command.log")]) == 1
    assert "core_offset_ps =" not in capsys.readouterr().out


def test_main_missing_file(tmp_path, capsys):
    assert core_offset.main([str(tmp_path / "none.log")]) == 1
    assert "core_offset_ps =" not in capsys.readouterr().out


# the held pre-runs of the loop bench at tt sample 2, schematic
TT_SAMPLE_2 = """held pre-run: code 75, skew 89.90 -50.25 -5.94 -13.14 -10.48 ps, popcount 31 0 3 1, settles at -11.20 ps (ratio -0.37 a cycle), 800.063 MHz free-running, cpu 276 s
held pre-run: code 67, skew 89.85 -28.39 13.96 6.87 9.94 ps, popcount 31 0 12 8, settles at 9.01 ps (ratio -0.43 a cycle), 799.105 MHz free-running, cpu 283 s
"""


def test_held_pre_runs_of_the_core():
    skews, counts = held_pairs(TT_SAMPLE_2)
    # only the phase step's 89.85 ps reads above the middle, so the settled cycles give none, and the loop
    # bench places a third run beyond them
    assert list(counts) == [0, 3, 1, 0, 12, 8]
    with pytest.raises(ValueError, match="every popcount lies below"):
        core_offset_ps(skews, counts)


# calibration gain

def test_calibration_gain_known_answer():
    skews, counts = pairs(9.7)
    keep = np.abs(skews - 9.7) < 30
    # 0.5 code a ps and 3 ps a fine code, so 1.5 popcounts a fine code
    assert core_offset.calibration_gain(skews[keep], counts[keep], 9.7, 3.0) == pytest.approx(1.5)


def test_calibration_gain_is_half_the_difference_a_code_either_side():
    skews = np.array([-20.0, -4.0, 0.0, 2.0, 12.0])
    counts = np.array([0, 8, 15, 17, 31])
    # 11.5 popcounts at -2 ps and 19.8 at 4 ps
    assert core_offset.calibration_gain(skews, counts, 1.0, 3.0) == pytest.approx((19.8 - 11.5) / 2)


@pytest.mark.parametrize("middle, step", [(1.0, 0.0), (1.0, -3.0), (-18.0, 3.0), (11.0, 3.0)])
def test_calibration_gain_refuses(middle, step):
    with pytest.raises(ValueError):
        core_offset.calibration_gain(np.array([-20.0, 0.0, 12.0]), np.array([0, 15, 31]), middle, step)


def test_calibration_gain_reads_the_correlated_cycles_of_a_slow_settle():
    # a linear converter of 1.25 popcounts a ps and 4 ps a code reads G = 5 at a share of 0
    skews = np.array([-30.0, -10.0, 10.0, 30.0])
    counts = np.array([0.0, 3.0, 28.0, 31.0])
    assert core_offset.calibration_gain(skews, counts, 0.0, 4.0) == pytest.approx(5.0)
    # at 0.83 the correlated cycles 5 to 8 of each hold lie at 0.50 of the settled step
    fraction = np.mean(1 - 2 * 0.83 ** np.arange(5, 9) / (1 + 0.83 ** 8))
    assert fraction == pytest.approx(0.50, abs=0.01)
    assert core_offset.calibration_gain(skews, counts, 0.0, 4.0, 0.83) == pytest.approx(5.0 * fraction)
    # a negative share overshoots and comes back, so it reads close to the settled step
    assert core_offset.calibration_gain(skews, counts, 0.0, 4.0, -0.3) == pytest.approx(5.0, abs=0.05)


@pytest.mark.parametrize("share", [1.0, -1.2, float("nan"), "x"])
def test_calibration_gain_refuses_a_share_that_never_settles(share):
    with pytest.raises(ValueError):
        core_offset.calibration_gain(np.array([-20.0, 0.0, 12.0]), np.array([0, 15, 31]), 1.0, 3.0, share)
