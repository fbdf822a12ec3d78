import numpy as np
import pytest

from hipspan import stdc

# the deck's sweep: 2 ps steps within 11 ps of zero skew, 4 ps beyond, end points 1 ps outside +-20 ps
SKEWS = np.concatenate([[-21, -19, -15], np.arange(-11, 12, 2), [15, 19, 21]])
PADS_NS = 90.3 + 20 * np.arange(len(SKEWS))
REFERENCE_PATH_NS = 0.545
EDGE_NS = 0.3
HEADER = "# frequency_mhz skew_ps time_ns code sign"


def write_codes(path, codes_400, codes_800, signs_400, signs_800):
    lines = [HEADER]
    for frequency, codes, signs in ((400, codes_400, signs_400), (800, codes_800, signs_800)):
        lines += ["%d %d %.4f %d %d" % row for row in zip([frequency] * len(SKEWS), SKEWS, PADS_NS, codes, signs)]
    path.write_text("\n".join(lines) + "\n")


def corners(rising_ns, period_ns):
    """Corner times and levels of a differential swing of +-0.9 V with the given rising crossings."""
    times, levels = [0.0], [-0.9]
    for rising in rising_ns:
        for edge, level in ((rising, 0.9), (rising + period_ns / 2, -0.9)):
            times += [edge - EDGE_NS / 2, edge + EDGE_NS / 2]
            levels += [-level, level]
    return np.array(times), np.array(levels)


def write_taps(path, tap_skews_ps, period_ns):
    reference = PADS_NS + REFERENCE_PATH_NS
    line = reference + np.asarray(tap_skews_ps) * 1e-3
    reference_times, reference_levels = corners(reference, 20.0)
    # two line periods a cycle, as the deck sends them
    line_times, line_levels = corners(np.sort(np.concatenate([line - period_ns, line])), period_ns)
    time = np.unique(np.concatenate([reference_times, line_times]))
    reference_diff = np.interp(time, reference_times, reference_levels)
    line_diff = np.interp(time, line_times, line_levels)
    rows = ["time v(ref_p) v(ref_n) v(fb_p) v(fb_n)"]
    rows += ["%.12e %.6f %.6f %.6f %.6f" % (t * 1e-9, 1.35 + r / 2, 1.35 - r / 2, 1.35 + l / 2, 1.35 - l / 2)
             for t, r, l in zip(time, reference_diff, line_diff)]
    path.write_text("\n".join(rows) + "\n")


def run(tmp_path, taps_400=SKEWS, taps_800=SKEWS, codes=None):
    codes_400 = 15 + (SKEWS - 4) // 2
    codes_800 = np.clip(15 + SKEWS + 6, 0, 31)
    write_codes(tmp_path / "codes.txt", *(codes or (codes_400, codes_800, SKEWS > -3, SKEWS > 9)))
    write_taps(tmp_path / "taps_400.txt", taps_400, 2.5)
    write_taps(tmp_path / "taps_800.txt", taps_800, 1.25)
    return stdc.main([str(tmp_path / "codes.txt"), "400:%s" % (tmp_path / "taps_400.txt"),
                      "800:%s" % (tmp_path / "taps_800.txt")])


def figures(output):
    found = {}
    frequency = None
    for line in output.splitlines():
        if line.startswith("line at"):
            frequency = int(line.split()[2])
        elif " = " in line:
            name, value = line.split(" = ")
            found[(frequency, name)] = float(value)
    return found


def test_known_sweep(tmp_path, capsys):
    assert run(tmp_path) == 0
    found = figures(capsys.readouterr().out)
    assert found[(400, "offset_ps")] == pytest.approx(6.0)
    assert found[(800, "offset_ps")] == pytest.approx(-5.5)
    assert found[(400, "gain_code_per_ps")] == pytest.approx(0.5)
    assert found[(800, "gain_code_per_ps")] == pytest.approx(30 / 40)
    assert found[(400, "sign_errors")] == 0
    assert found[(800, "sign_errors")] == 0
    assert found[(400, "sign_threshold_ps")] == pytest.approx(-2.0)
    assert found[(800, "sign_threshold_ps")] == pytest.approx(10.0)
    assert found[(400, "reversals")] == 0
    assert found[(400, "tap_skew_error_ps")] == pytest.approx(0, abs=1e-3)


def test_figures_follow_the_tap_skews(tmp_path, capsys):
    # the line path stretches the sweep by 3% and shifts it by 0.5 ps
    assert run(tmp_path, taps_400=1.03 * SKEWS + 0.5, taps_800=1.03 * SKEWS - 0.5) == 0
    found = figures(capsys.readouterr().out)
    assert found[(400, "offset_ps")] == pytest.approx(1.03 * 6.0 + 0.5, abs=1e-3)
    assert found[(800, "offset_ps")] == pytest.approx(1.03 * -5.5 - 0.5, abs=1e-3)
    taps = 1.03 * SKEWS + 0.5
    codes = 15 + (SKEWS - 4) // 2
    gain = (np.interp(20, taps, codes) - np.interp(-20, taps, codes)) / 40
    assert found[(400, "gain_code_per_ps")] == pytest.approx(gain, abs=1e-4)
    assert found[(400, "sign_threshold_ps")] == pytest.approx(1.03 * -2.0 + 0.5, abs=1e-3)
    assert found[(400, "tap_skew_error_ps")] == pytest.approx(1.13, abs=1e-3)


def test_reversal_and_sign_in_the_wide_steps(tmp_path, capsys):
    codes_400 = 15 + (SKEWS - 4) // 2
    codes_400[SKEWS == 15] = codes_400[SKEWS == 11][0] - 1
    codes_800 = np.clip(15 + SKEWS + 6, 0, 31)
    # the sign turns between 11 and 15 ps, so the point at 11 ps is wrong
    taps = 1.01 * SKEWS
    assert run(tmp_path, taps, taps, (codes_400, codes_800, SKEWS > 12, SKEWS > -12)) == 0
    found = figures(capsys.readouterr().out)
    assert found[(400, "reversals")] == 1
    assert found[(800, "reversals")] == 0
    assert found[(400, "sign_errors")] == 1
    assert found[(800, "sign_errors")] == 1
    assert found[(400, "sign_threshold_ps")] == pytest.approx(13.13, abs=1e-3)
    assert found[(800, "sign_threshold_ps")] == pytest.approx(-13.13, abs=1e-3)


@pytest.mark.parametrize("skew", [7.0, -7.0])
def test_tap_skew_sign(tmp_path, skew):
    write_taps(tmp_path / "taps.txt", np.full(len(SKEWS), skew), 1.25)
    measured = stdc.read_taps(tmp_path / "taps.txt", PADS_NS * 1e-9)
    assert measured == pytest.approx(np.full(len(SKEWS), skew), abs=1e-3)


def test_taps_off_the_sweep(tmp_path, capsys):
    taps = SKEWS.astype(float)
    taps[4] += 4.5
    taps[5] += 4.5
    assert run(tmp_path, taps_800=taps) == 1
    found = figures(capsys.readouterr().out)
    assert (800, "offset_ps") not in found
    assert found[(800, "tap_skew_error_ps")] == pytest.approx(4.5, abs=1e-3)
    assert found[(400, "offset_ps")] == pytest.approx(6.0)


def test_taps_out_of_order(tmp_path, capsys):
    taps = SKEWS.astype(float)
    taps[4], taps[5] = taps[5] - 0.5, taps[4] + 0.5
    assert run(tmp_path, taps_400=taps) == 1
    assert (400, "offset_ps") not in figures(capsys.readouterr().out)


def test_taps_with_swapped_sign(tmp_path, capsys):
    assert run(tmp_path, taps_400=-SKEWS) == 1
    assert (400, "offset_ps") not in figures(capsys.readouterr().out)


def test_code_off_the_sweep(tmp_path, capsys):
    codes = np.full(len(SKEWS), 3)
    assert run(tmp_path, codes=(codes, codes + 20, SKEWS > 0, SKEWS > 0)) == 1
    found = figures(capsys.readouterr().out)
    assert (400, "offset_ps") not in found
    assert (800, "offset_ps") not in found
    assert found[(400, "sign_errors")] == 0


def test_missing_files(tmp_path, capsys):
    assert stdc.main([str(tmp_path / "none.txt"), "400:%s" % (tmp_path / "none.txt")]) == 1
    assert " = " not in capsys.readouterr().out
    run(tmp_path)
    capsys.readouterr()
    assert stdc.main([str(tmp_path / "codes.txt"), "400:%s" % (tmp_path / "taps_400.txt"),
                      "800:%s" % (tmp_path / "none.txt")]) == 1
    found = figures(capsys.readouterr().out)
    assert (800, "offset_ps") not in found
    assert (400, "offset_ps") in found


def test_no_line_edge_near_the_reference(tmp_path, capsys):
    assert run(tmp_path, taps_400=SKEWS + 300) == 1
    assert (400, "offset_ps") not in figures(capsys.readouterr().out)


@pytest.mark.parametrize("text", ["", HEADER + "\n400 -20 90.3 3 0\n400 -18 110.3 4\n",
                                  HEADER + "\n400 -20 90.3 x 0\n400 -18 110.3 4 0\n",
                                  HEADER + "\n600 -20 90.3 3 0\n600 -18 110.3 4 0\n",
                                  "# frequency_mhz skew_ps code time_ns sign\n400 -20 3 90.3 0\n400 -18 4 110.3 0\n"])
def test_garbled_codes(tmp_path, capsys, text):
    (tmp_path / "codes.txt").write_text(text)
    assert stdc.main([str(tmp_path / "codes.txt"), "400:taps.txt"]) == 1
    assert " = " not in capsys.readouterr().out


def test_bad_arguments(tmp_path, capsys):
    run(tmp_path)
    capsys.readouterr()
    assert stdc.main([str(tmp_path / "codes.txt"), str(tmp_path / "taps_400.txt")]) == 1
    assert stdc.main([str(tmp_path / "codes.txt")]) == 2
