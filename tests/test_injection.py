import numpy as np
import pytest

from hipspan.injection import (PROBE_FILE, VECTORS, band_search, check_lock_point, injections, lock_point, main,
                                measure_file, read_probes, share)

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


def line(band, fine=128, lift=3.0):
    """A line of 10 MHz a band and 0.1 MHz a fine code, 803 MHz in band 40 at mid scale."""
    return 400.0 + 10.0 * band + 0.1 * (fine - 128) + lift


# the deck's probes on that line at N = 16: the search, then fine codes 80 and 98 in band 40
PROBES_800 = [(32, 128), (48, 128), (40, 128), (36, 128), (38, 128), (39, 128), (40, 80), (40, 98)]


def write_probes(path, entries):
    lines = ["line probes and held codes"]
    for frequency, probes, held in entries:
        lines += ["probe %d %d %d %.3f" % (frequency, coarse, fine, mhz) for coarse, fine, mhz in probes]
        if held is not None:
            lines.append("held %d %d %d %.3f" % ((frequency,) + tuple(held)))
    path.write_text("\n".join(lines) + "\n")


def probes_800():
    return [(coarse, fine, line(coarse, fine)) for coarse, fine in PROBES_800]


def test_band_search_known_answer():
    # bands 39 and 40 count 507 and 513 against 512, so the nearer count picks 40
    band, tried = band_search(line, 16)
    assert tried == [32, 48, 40, 36, 38, 39]
    assert band == 40


def test_band_search_tie_reads_too_fast():
    # band 40 counts exactly 512 and is rejected, so the search goes down to 36 and not up to 44
    band, tried = band_search(lambda coarse: line(coarse, lift=0.0), 16)
    assert tried[:4] == [32, 48, 40, 36]
    assert band == 40


@pytest.mark.parametrize("lift, expected", [(1.6, 30), (-1.6, 31), (0.0, 30)])
def test_band_search_nearer_count(lift, expected):
    # bands 30 and 31 count 510 and 514 at no lift (equal distance keeps the lower band), 511 and 515 with
    # the lift up and 508 and 512 with it down
    band, _ = band_search(lambda coarse: 796.875 + 6.25 * (coarse - 30) + lift, 16)
    assert band == expected


def test_band_search_at_n8_and_the_ends():
    band, _ = band_search(lambda coarse: 300.0 + 10.0 * coarse + 3.0, 8)
    assert band == 10
    band, tried = band_search(lambda coarse: 2000.0 + coarse, 16)
    assert band == 0 and 0 not in tried
    band, _ = band_search(lambda coarse: 100.0 + coarse, 16)
    assert band == 63


def test_lock_point_known_answer():
    band, code, lock = lock_point(probes_800(), 800)
    assert (band, code) == (40, 98)
    assert lock == pytest.approx(98.0, abs=1e-9)


def test_lock_point_between_probes_of_a_curved_fine_code():
    def curved(coarse, fine):
        return line(coarse, 128) + 0.1 * (fine - 128) + 2e-4 * (fine - 128) ** 2

    probes = [(coarse, 128, line(coarse)) for coarse, _ in PROBES_800[:6]]
    probes.append((40, 80, curved(40, 80)))
    slope = (curved(40, 128) - curved(40, 80)) / 48
    second = int(np.floor(80 + (800 - curved(40, 80)) / slope + 0.5))
    probes.append((40, second, curved(40, second)))
    band, code, lock = lock_point(probes, 800)
    exact = 128 + (-0.1 + np.sqrt(0.01 - 4 * 2e-4 * 3.0)) / (2 * 2e-4)
    assert band == 40
    assert abs(lock - exact) < 0.5
    assert code == int(np.floor(lock + 0.5))


def test_lock_point_band_zero_is_probed_after_the_search():
    fast = [(coarse, 128, 2000.0 + coarse) for coarse in (32, 16, 8, 4, 2, 1)]
    probes = fast + [(0, 128, 410.0), (0, 80, 405.2), (0, 28, 400.0)]
    band, code, lock = lock_point(probes, 400)
    assert band == 0
    assert lock == pytest.approx(28.0, abs=1e-6)
    with pytest.raises(ValueError, match="end before band 0"):
        lock_point(fast, 400)


def test_lock_point_rejects_other_probes():
    probes = probes_800()
    with pytest.raises(ValueError, match="band 48"):
        lock_point([probes[1], probes[0]] + probes[2:], 800)
    with pytest.raises(ValueError, match="left over"):
        lock_point(probes + [probes[-1]], 800)
    flat = probes[:6] + [(40, 80, 803.0), (40, 98, 803.0)]
    with pytest.raises(ValueError, match="does not rise"):
        lock_point(flat, 800)
    with pytest.raises(ValueError, match="multiple"):
        lock_point(probes, 810)


def test_check_lock_point_against_the_held_codes(tmp_path):
    path = tmp_path / PROBE_FILE
    write_probes(path, [(800, probes_800(), (40, 98, 98.0))])
    assert check_lock_point(path, 800)[:2] == (40, 98)
    write_probes(path, [(800, probes_800(), (40, 99, 98.0))])
    with pytest.raises(ValueError, match="held band 40 and fine code 99"):
        check_lock_point(path, 800)
    write_probes(path, [(800, probes_800(), (41, 98, 98.0))])
    with pytest.raises(ValueError, match="held band 41"):
        check_lock_point(path, 800)


def test_probe_file_missing_or_garbled_fails(tmp_path):
    path = tmp_path / PROBE_FILE
    with pytest.raises(ValueError, match="no such file"):
        read_probes(path, 800)
    write_probes(path, [(800, probes_800(), None)])
    with pytest.raises(ValueError, match="no held codes"):
        read_probes(path, 800)
    for bad in ["probe 800 32 128", "probe 800 32 x 665.1", "probed 800 32 128 665.1", "probe 800 32 128 nan"]:
        path.write_text("line probes and held codes\n" + bad + "\nheld 800 40 98 98.0\n")
        with pytest.raises(ValueError):
            read_probes(path, 800)
    path.write_text("line probes and held codes\nheld 800 40 98 98.0\nheld 800 40 98 98.0\n")
    with pytest.raises(ValueError, match="twice"):
        read_probes(path, 800)


def run_folder(folder, keep_800=-0.6, keep_400=0.25, frequencies=(800, 400)):
    write_run(folder / "injection_800", keep_800) if 800 in frequencies else None
    write_run(folder / "injection_400", keep_400) if 400 in frequencies else None
    probes_400 = [(coarse, fine, mhz / 2) for coarse, fine, mhz in probes_800()]
    write_probes(folder / PROBE_FILE, [(800, probes_800(), (40, 98, 98.0)), (400, probes_400, (40, 98, 98.0))])


def test_main_prints_share(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    run_folder(tmp_path)
    main(["injection_800:800", "injection_400:400"])
    out = capsys.readouterr().out
    values = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in out.splitlines() if " = " in line}
    assert values["share_800"] == pytest.approx(-0.6, abs=0.02)
    assert values["share_400"] == pytest.approx(0.25, abs=0.02)
    assert "lock point at 400 MHz: band 40, fine code 98" in out


def test_main_prints_every_frequency_before_failing(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    run_folder(tmp_path, frequencies=(400,))
    with pytest.raises(SystemExit, match="injection_800"):
        main(["injection_800:800", "injection_400:400"])
    assert "share_400 = 0.2" in capsys.readouterr().out


def test_main_fails_on_a_wrong_lock_point(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    run_folder(tmp_path)
    write_probes(tmp_path / PROBE_FILE, [(800, probes_800(), (40, 97, 98.0))])
    with pytest.raises(SystemExit, match="800 MHz"):
        main(["injection_800:800"])
    assert "share_800 = " in capsys.readouterr().out


def test_missing_and_garbled_input_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_probes(tmp_path / PROBE_FILE, [(800, probes_800(), (40, 98, 98.0))])
    with pytest.raises(SystemExit):
        main(["none.txt:800"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(fb_p)\n0 1.0\n1e-12 nan?\n")
    with pytest.raises(SystemExit):
        main(["garbled.txt:800"])
    with pytest.raises(SystemExit):
        main(["garbled.txt"])
    with pytest.raises(SystemExit):
        main([])


def test_short_start_group_keeps_enough_edges():
    line, reference, opens, closes = ring(np.array([40e-12, -40e-12, 0.0]), -0.3)
    # a first window soon after the start leaves only four free edges before it
    line = line[12:]
    before, after, _, _ = injections(line, reference, opens, closes)
    assert before[0] == pytest.approx(40e-12, abs=1e-16)
    assert share(before, after)[0] == pytest.approx(-0.3, abs=1e-6)
