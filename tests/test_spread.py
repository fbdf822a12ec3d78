import pytest

from hipspan.spread import FIGURES, main, read_figures, spread


def write_run(folder, name, values, extra=""):
    path = folder / name
    path.mkdir()
    lines = [f"{figure} = {value}" for figure, value in values.items()]
    (path / "run.log").write_text("Circuit: hipspan tail spread\n" + "\n".join(lines) + "\n" + extra)
    return path


def figures(tail_top):
    values = {figure: 1.0 for figure in FIGURES}
    values["tail_top_ua"] = tail_top
    return values


def test_mean_and_sample_sigma(tmp_path):
    for sample, tail in enumerate([600.0, 660.0, 540.0], start=1):
        write_run(tmp_path, f"tt_sample_{sample}", figures(tail))
    row = spread(tmp_path)["tail_top_ua"]
    assert row["mean"] == pytest.approx(600.0)
    # sample sigma of 60 uA, not the population sigma of 49 uA
    assert row["sigma"] == pytest.approx(60.0)
    assert row["relative"] == pytest.approx(0.10)
    assert row["samples"] == 3


@pytest.mark.parametrize("order", [[500.0, 700.0], [700.0, 500.0]])
def test_extremes_in_either_order(tmp_path, order):
    for sample, tail in enumerate(order, start=1):
        write_run(tmp_path, f"ss_sample_{sample}", figures(tail))
    row = spread(tmp_path)["tail_top_ua"]
    assert (row["min"], row["max"]) == (500.0, 700.0)


def test_samples_sorted_by_number(tmp_path):
    for sample in [10, 2, 1]:
        write_run(tmp_path, f"tt_sample_{sample}", figures(100.0 * sample))
    assert spread(tmp_path)["tail_top_ua"]["max"] == 1000.0


def test_run_without_figures_fails(tmp_path):
    write_run(tmp_path, "tt_sample_1", figures(600.0))
    path = tmp_path / "tt_sample_2"
    path.mkdir()
    (path / "run.log").write_text("tail: 1 operating points outside the supply, no figures\n")
    with pytest.raises(ValueError, match="tail_bottom_ua"):
        spread(tmp_path)
    assert main([str(tmp_path)]) == 1


def test_missing_log_fails(tmp_path):
    write_run(tmp_path, "tt_sample_1", figures(600.0))
    (tmp_path / "tt_sample_2").mkdir()
    assert main([str(tmp_path)]) == 1


@pytest.mark.parametrize("text", ["tail_top_ua = 5.7.1", "tail_top_ua = nan", "tail_top_ua = 600\ntail_top_ua = 610"])
def test_garbled_figure_fails(tmp_path, text):
    values = figures(600.0)
    del values["tail_top_ua"]
    path = write_run(tmp_path, "tt_sample_1", values, extra=text + "\n")
    with pytest.raises(ValueError):
        read_figures(path / "run.log")


def test_one_sample_is_not_a_spread(tmp_path):
    write_run(tmp_path, "tt_sample_1", figures(600.0))
    assert main([str(tmp_path)]) == 1


def test_missing_folder_fails(tmp_path):
    assert main([str(tmp_path / "absent")]) == 1
