import subprocess

import numpy as np
import pytest

from hipspan.wave import read_figures, read_wrdata

DECK = """wave reader check
v1 a 0 pulse(0 1.8 1n 100p 100p 2n 5n)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 6n
wrdata {path} v(a) v(b) i(v1)
meas tran vmax max v(a)
meas tran tcross when v(a)=0.9 rise=1
meas tran tdelay trig v(a) val=0.9 rise=1 targ v(a) val=0.9 fall=1
echo "hold_code = 17"
.endc
.end
"""

GOOD = """ time            v(a)            v(b)           
 0.00000000e+00  0.00000000e+00  0.00000000e+00 
 1.00000000e-10  9.00000000e-01  1.00000000e-01 
 2.00000000e-10  1.80000000e+00  4.00000000e-01 
"""


@pytest.fixture(scope="module")
def ngspice_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    deck = folder / "check.sp"
    data = folder / "check.txt"
    deck.write_text(DECK.format(path=data))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return data, done.stdout


def write(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return path


# files written by ngspice

def test_ngspice_wrdata(ngspice_run):
    time, vectors = read_wrdata(ngspice_run[0], ["v(a)", "v(b)", "i(v1)"])
    assert time[0] == 0 and time[-1] == pytest.approx(6e-9)
    assert np.all(np.diff(time) > 0)

    a, b, current = vectors["v(a)"], vectors["v(b)"], vectors["i(v1)"]
    assert np.all(a[time < 1e-9] == 0)
    assert np.allclose(a[(time > 1.1e-9) & (time < 3.1e-9)], 1.8)
    assert 0 < b.max() < 1.8

    # the source current is negative while v1 drives the resistor
    assert np.allclose(current, -(a - b) / 1e3, atol=1e-9)
    assert current.min() < -1e-3


def test_ngspice_wrdata_subset_and_case(ngspice_run):
    time, vectors = read_wrdata(ngspice_run[0], ["V(B)"])
    assert list(vectors) == ["V(B)"]
    assert len(vectors["V(B)"]) == len(time)


def test_ngspice_wrdata_missing_name(ngspice_run):
    with pytest.raises(ValueError, match="no vector"):
        read_wrdata(ngspice_run[0], ["v(a)", "v(c)"])


def test_ngspice_figures(ngspice_run):
    figures = read_figures(ngspice_run[1])
    assert figures["vmax"] == pytest.approx(1.8, abs=1e-9)
    assert figures["tcross"] == pytest.approx(1.05e-9, rel=1e-6)
    assert figures["tdelay"] == pytest.approx(2.1e-9, rel=1e-6)
    assert figures["hold_code"] == 17


# wrdata text

def test_literal_file(tmp_path):
    time, vectors = read_wrdata(write(tmp_path, GOOD), ["v(b)", "v(a)"])
    assert np.array_equal(time, [0, 1e-10, 2e-10])
    assert np.array_equal(vectors["v(a)"], [0, 0.9, 1.8])
    assert np.array_equal(vectors["v(b)"], [0, 0.1, 0.4])


def test_single_name_as_string(tmp_path):
    _, vectors = read_wrdata(write(tmp_path, GOOD), "v(b)")
    assert np.array_equal(vectors["v(b)"], [0, 0.1, 0.4])


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(a) v(b)\n", "no rows"),
    (GOOD.replace(" 9.00000000e-01", ""), "2 fields"),
    (GOOD.replace("9.00000000e-01", "9.0000000oe-01"), "not all numbers"),
    (GOOD.replace("4.00000000e-01", "nan"), "is nan"),
    (GOOD.replace("2.00000000e-10", "1.00000000e-10", 1), "does not follow"),
    (GOOD.replace("2.00000000e-10", "5.00000000e-11", 1), "does not follow"),
    (GOOD.replace(" time ", " v(x) "), "not one time column"),
    (GOOD.replace("v(b)", "time"), "not one time column"),
])
def test_garbled_file(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(write(tmp_path, text), ["v(a)"])


def test_no_names(tmp_path):
    with pytest.raises(ValueError, match="no vector names"):
        read_wrdata(write(tmp_path, GOOD), [])


def test_repeated_column(tmp_path):
    with pytest.raises(ValueError, match="2 times"):
        read_wrdata(write(tmp_path, GOOD.replace("v(b)", "v(a)")), ["v(a)"])


# figures

LOG = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 85
tdel                =  6.941810e-10 targ=  1.744181e-09 trig=  1.050000e-09
Converter_Gain = 0.42
tran1.offset = -3.5e-12
x = 4.500000e+00
Total elapsed time (seconds) = 0.018
"""


def test_figures():
    figures = read_figures(LOG)
    assert figures == {"tdel": pytest.approx(6.941810e-10), "converter_gain": 0.42,
                       "offset": -3.5e-12, "x": 4.5}


def test_repeated_figure_keeps_last():
    assert read_figures("code = 3\ncode = 4\n") == {"code": 4}


@pytest.mark.parametrize("text", [
    "lock_typical = failed\n",
    "power =\n",
    "power = nan\n",
    "power = 1e999\n",
    "power = 3.2 mW\n",
    "power = 3..2\n",
])
def test_figure_without_number(text):
    with pytest.raises(ValueError, match="no number"):
        read_figures(LOG + text)


def test_failed_measure():
    text = LOG + "Error: measure  bad  when(WHEN) : out of interval\n meas tran bad when v(b)=5 rise=1 failed!\n"
    with pytest.raises(ValueError, match="measure bad failed"):
        read_figures(text)


@pytest.mark.parametrize("text", ["", "   \n", "No. of Data Rows : 85\n", None])
def test_no_figures(text):
    with pytest.raises(ValueError):
        read_figures(text)
