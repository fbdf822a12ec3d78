import os
import subprocess
import sys

import pytest


def run_loop(value, tmp_path):
    environment = dict(os.environ, HIPSPAN_N=value, SIGNOFF_DIR=str(tmp_path))
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    return subprocess.run([sys.executable, "-m", "hipspan.loop"], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("value, says", [("20", "outside the ratios 8 to 16"), ("7", "outside the ratios 8 to 16"),
                                         ("17", "outside"), ("12.5", "not a whole number"), ("", "not a whole")])
def test_loop_refuses_a_ratio_outside_the_range_before_any_run(value, says, tmp_path):
    result = run_loop(value, tmp_path)
    assert result.returncode != 0
    assert says in result.stderr
    # refused before any deck is written
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("value", ["8", "16"])
def test_loop_takes_the_ends_of_the_range(value, tmp_path):
    # a ratio in range gets past the check and stops at the missing signoff environment instead
    result = run_loop(value, tmp_path)
    assert result.returncode != 0
    assert "run it through signoff sim" in result.stderr
