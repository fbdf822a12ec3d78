import numpy as np
import pytest

from hipspan import stdc

SKEWS = np.arange(-20, 21, 2)


def write_codes(path, codes_400, codes_800, signs_400, signs_800):
    lines = ["# skew_ps code_400 code_800 sign_400 sign_800"]
    lines += ["%d %d %d %d %d" % row for row in zip(SKEWS, codes_400, codes_800, signs_400, signs_800)]
    path.write_text("\n".join(lines) + "\n")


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
    codes_400 = 15 + (SKEWS - 4) // 2
    codes_800 = np.clip(15 + SKEWS + 6, 0, 31)
    write_codes(tmp_path / "codes.txt", codes_400, codes_800, SKEWS > -3, SKEWS > 9)
    assert stdc.main([str(tmp_path / "codes.txt")]) == 0
    found = figures(capsys.readouterr().out)
    assert found[(400, "offset_ps")] == pytest.approx(5.0)
    assert found[(800, "offset_ps")] == pytest.approx(-5.5)
    assert found[(400, "gain_code_per_ps")] == pytest.approx(0.5)
    assert found[(800, "gain_code_per_ps")] == pytest.approx((codes_800[-1] - codes_800[0]) / 40)
    assert found[(400, "sign_errors")] == 0
    assert found[(800, "sign_errors")] == 0
    assert found[(400, "sign_threshold_ps")] == pytest.approx(-3.0)
    assert found[(800, "sign_threshold_ps")] == pytest.approx(9.0)
    assert found[(400, "reversals")] == 0


def test_code_off_the_sweep(tmp_path, capsys):
    codes = np.full(len(SKEWS), 3)
    write_codes(tmp_path / "codes.txt", codes, codes + 20, SKEWS > 0, SKEWS > 0)
    assert stdc.main([str(tmp_path / "codes.txt")]) == 1
    found = figures(capsys.readouterr().out)
    assert (400, "offset_ps") not in found
    assert (800, "offset_ps") not in found
    assert found[(400, "sign_errors")] == 0


def test_missing_file(tmp_path, capsys):
    assert stdc.main([str(tmp_path / "none.txt")]) == 1
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "# skew_ps code_400 code_800 sign_400 sign_800\n-20 3 4 0\n2 5 6 0 1\n",
                                  "# skew_ps code_400 code_800 sign_400 sign_800\n-20 3 x 0 0\n2 5 6 0 1\n",
                                  "# skew_ps code_800 code_400 sign_400 sign_800\n-20 3 4 0 0\n2 5 6 0 1\n"])
def test_garbled_file(tmp_path, capsys, text):
    (tmp_path / "codes.txt").write_text(text)
    assert stdc.main([str(tmp_path / "codes.txt")]) == 1
    assert " = " not in capsys.readouterr().out
