import numpy as np
import pytest

from hipspan.injection import VECTORS, injections, main, measure_file, share

PERIOD = 1.25e-9
RATIO = 16
VDD = 1.8


def ring(skews, keep, offset=0.0, period=PERIOD, first=8e-9, ratio=RATIO):
    """Line edges, reference edges and windows of a ring that keeps `keep` of each injected skew."""
    phase = first
    line, reference, opens, closes = [], [], [], []
    for skew in skews:
        own = phase + ratio * period
        line += list(phase + np.arange(ratio) * period)
        edge = own - skew
        reference.append(edge)
        opens.append(own - 0.3e-9)
        closes.append(own + 0.3e-9)
        phase = edge + keep * skew + offset + period
    line += list(phase + np.arange(ratio - 1) * period)
    return np.array(line), np.array(reference), np.array(opens), np.array(closes)


@pytest.mark.parametrize("keep", [0.0, -0.3, -1.0, 0.4])
def test_known_share(keep):
    skews = np.array([40, -40, 0, 20, -20, 10]) * 1e-12
    before, after, period, residual = injections(*ring(skews, keep, offset=-5e-12))
    assert np.allclose(before, skews, atol=1e-15)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert residual < 1e-15
    slope, offset = share(before, after)
    assert slope == pytest.approx(keep, abs=1e-6)
    assert offset == pytest.approx(-5e-12, abs=1e-16)


def test_sign_of_skew():
    # the ring's own edge late by 30 ps is a positive skew, and a ring that keeps half of it is late after
    before, after, _, _ = injections(*ring(np.array([30e-12, -10e-12, 5e-12]), 0.5))
    assert before[0] == pytest.approx(30e-12, abs=1e-16)
    assert after[0] == pytest.approx(15e-12, abs=1e-16)
    assert share(before, after)[0] == pytest.approx(0.5)
    assert share(before[::-1], after[::-1])[0] == pytest.approx(0.5)


def test_share_needs_spread_and_numbers():
    with pytest.raises(ValueError):
        share([10e-12, 10e-12, 10e-12], [1e-12, 2e-12, 3e-12])
    with pytest.raises(ValueError):
        share([10e-12, 20e-12], [1e-12, 2e-12])
    with pytest.raises(ValueError):
        share([10e-12, np.nan, 30e-12], [1e-12, 2e-12, 3e-12])


def test_reference_outside_window_fails():
    line, reference, opens, closes = ring(np.array([40e-12, -40e-12, 0.0]), -0.3)
    with pytest.raises(ValueError, match="window"):
        injections(line, reference, opens + 1e-9, closes + 1e-9)


def test_too_few_free_edges_fail():
    line, reference, opens, closes = ring(np.array([40e-12, -40e-12, 0.0]), -0.3)
    with pytest.raises(ValueError, match="free-running"):
        injections(line[:-13], reference, opens, closes)


def square(time, edges, width):
    wave = np.zeros_like(time)
    for edge in edges:
        wave += np.clip((time - edge) / 40e-12 + 0.5, 0, 1) - np.clip((time - edge - width) / 40e-12 + 0.5, 0, 1)
    return wave


def write_run(path, keep):
    line, reference, opens, closes = ring(np.array([40, 0, -40, 0, 20, -20]) * 1e-12, keep)
    stop = line[-1] + PERIOD / 2
    time = np.arange(0, stop, 2e-12)
    fb = square(time, line, PERIOD / 2) * 0.8 + 1.0
    ref = square(time, np.concatenate([[1e-9], reference]), 8e-9) * 0.8 + 1.0
    sel = np.zeros_like(time)
    for opened, closed in zip(opens, closes):
        sel += square(time, [opened], closed - opened)
    columns = {"v(fb_p)": fb, "v(fb_n)": 2.8 - fb, "v(ref_p)": ref, "v(ref_n)": 2.8 - ref,
               "v(sel)": sel * VDD, "v(mid)": np.full_like(time, VDD / 2)}
    with open(path, "w") as handle:
        handle.write("time " + " ".join(VECTORS) + "\n")
        for row in zip(time, *(columns[name] for name in VECTORS)):
            handle.write(" ".join("%.12e" % value for value in row) + "\n")


def test_file_known_answer(tmp_path):
    path = tmp_path / "injection_800.txt"
    write_run(path, -0.6)
    result = measure_file(path)
    assert result["share"] == pytest.approx(-0.6, abs=0.02)
    assert result["period"] == pytest.approx(1250, abs=0.5)
    assert result["before"][0] == pytest.approx(40, abs=1)


def test_main_prints_share(tmp_path, capsys):
    path = tmp_path / "injection_400.txt"
    write_run(path, 0.25)
    main([f"{path}:400"])
    out = capsys.readouterr().out
    value = float([line for line in out.splitlines() if line.startswith("share_400 =")][0].split("=")[1])
    assert value == pytest.approx(0.25, abs=0.02)


def test_missing_and_garbled_input_fail(tmp_path):
    with pytest.raises(SystemExit):
        main([f"{tmp_path / 'none.txt'}:800"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(fb_p)\n0 1.0\n1e-12 nan?\n")
    with pytest.raises(SystemExit):
        main([f"{garbled}:800"])
    with pytest.raises(SystemExit):
        main([str(garbled)])
    with pytest.raises(SystemExit):
        main([])


def test_short_start_group_keeps_enough_edges():
    line, reference, opens, closes = ring(np.array([40e-12, -40e-12, 0.0]), -0.3)
    # a first window soon after the start leaves only four free edges before it
    line = line[12:]
    before, after, _, _ = injections(line, reference, opens, closes)
    assert before[0] == pytest.approx(40e-12, abs=1e-16)
    assert share(before, after)[0] == pytest.approx(-0.3, abs=1e-6)
