import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hipspan import reset

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"


def make(target):
    return subprocess.run(["make", "-s", "-C", str(RTL), target], capture_output=True, text=True)


def rtl_copy(tmp_path, module=None, old=None, new=None):
    folder = tmp_path / "rtl"
    folder.mkdir()
    for source in RTL.glob("*.sv"):
        shutil.copy(source, folder)
    if module:
        path = folder / f"{module}.sv"
        text = path.read_text()
        assert text.count(old) == 1, f"{old!r} is not in {module} exactly once"
        path.write_text(text.replace(old, new))
    return folder


def bench(tmp_path, rtl):
    return subprocess.run([sys.executable, "-m", "hipspan.reset", "--rtl", str(rtl), "--work", str(tmp_path / "work")],
                          capture_output=True, text=True, cwd=ROOT)


def figure(output, name):
    lines = [line for line in output.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1, output
    return float(lines[0].split("=")[1])


def test_lint_is_clean():
    result = make("lint")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stdout + result.stderr


def test_synthesis_has_no_latch():
    result = make("synth")
    assert result.returncode == 0, result.stdout + result.stderr
    stat = (ROOT / "build" / "synth" / "hs_logic.stat").read_text()
    assert "$_DLATCH" not in stat and "$dlatch" not in stat


def test_reset_clean_logic(tmp_path):
    result = bench(tmp_path, RTL)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 0


# the trim register without its reset: four output bits and four read bits at address 3
def test_reset_finds_uninitialised_register(tmp_path):
    rtl = rtl_copy(tmp_path, "hs_regs", "            trim          <= 4'd8;\n", "")
    result = bench(tmp_path, rtl)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 8
    assert "unknown trim[0]" in result.stdout
    assert "unknown reg_rdata@3[3]" in result.stdout
    assert "unknown reg_rdata@2" not in result.stdout


def test_reset_fails_without_source(tmp_path):
    rtl = rtl_copy(tmp_path)
    (rtl / "hs_gain_cal.sv").unlink()
    result = bench(tmp_path, rtl)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_reset_fails_on_compile_error(tmp_path):
    rtl = rtl_copy(tmp_path, "hs_lock_detect", "endmodule", "")
    result = bench(tmp_path, rtl)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


@pytest.mark.parametrize("log", [
    "",
    "checked_bits 280\nchecked_cycles 400\n",
    "checked_bits 280\nchecked_cycles 400\nunknown_bits 2\nunknown fine[0] in cycle 0 after reset\n",
    "checked_bits 280\nchecked_cycles 400\nunknown_bits 0\nunknown_bits 0\n",
    "checked_bits 0\nchecked_cycles 400\nunknown_bits 0\n",
    "checked_bits 280\nchecked_cycles 400\nunknown_bits x\n",
])
def test_garbled_summary_fails(log):
    with pytest.raises(reset.BenchError):
        reset.parse(log)


def test_summary_known_answer():
    log = ("unknown lock[0] in cycle 3 after reset\nunknown fine[7] in cycle 0 after reset\n"
           "checked_bits 280\nchecked_cycles 400\nunknown_bits 2\n")
    unknown, bits, cycles, listed = reset.parse(log)
    assert (unknown, bits, cycles) == (2, 280, 400)
    assert listed[1].startswith("unknown fine[7]")


def resume_run(tmp_path, rtl, mode, hold=0):
    sources = [str(rtl / f"{module}.sv") for module in
               ("hs_filter", "hs_regs", "hs_band_search", "hs_gain_cal", "hs_lock_detect", "hs_sequencer", "hs_logic")]
    image = tmp_path / f"resume_{mode}_{hold}.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Ptb_resume.MODE={mode}", f"-Ptb_resume.HOLD={hold}", "-o", str(image),
                    "-s", "tb_resume",
                    str(ROOT / "tests" / "tb_resume.sv"), str(ROOT / "benches" / "cosim" / "hs_logic_preset.sv"),
                    *sources], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return figure(result.stdout, "resume_errors"), result.stdout


# mode 1 skips calibration after pull-in, mode 0 calibrates, hold keeps the manual codes
@pytest.mark.parametrize("mode, hold", [(1, 0), (0, 0), (1, 1)])
def test_resume_enters_pullin_at_manual_codes(tmp_path, mode, hold):
    errors, output = resume_run(tmp_path, RTL, mode, hold)
    assert errors == 0, output


def test_resume_bit_ignored_is_caught(tmp_path):
    rtl = rtl_copy(tmp_path, "hs_sequencer", "            resuming     <= resume;\n",
                   "            resuming     <= 1'b0;\n")
    errors, output = resume_run(tmp_path, rtl, 1)
    assert errors >= 4, output
    assert "FAIL state = 0" in output


def test_resume_step_sign_is_caught(tmp_path):
    rtl = rtl_copy(tmp_path, "hs_sequencer", "            raise = popcount == 5'd31;\n            lower = popcount == 5'd0;\n",
                   "            raise = popcount == 5'd0;\n            lower = popcount == 5'd31;\n")
    _, output = resume_run(tmp_path, rtl, 1)
    assert "FAIL fine after three early cycles = 103" in output
