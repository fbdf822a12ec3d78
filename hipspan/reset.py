"""Reset bench of the logic: output bits and read data left unknown after reset, in Icarus."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODULES = ["hs_filter", "hs_regs", "hs_band_search", "hs_gain_cal", "hs_lock_detect", "hs_sequencer", "hs_logic"]
TESTBENCH = ROOT / "benches" / "reset" / "tb_reset.sv"


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def parse(log):
    """Reads the testbench's summary; returns (unknown bits, checked bits, checked cycles, unknown lines)."""
    figures = {}
    for name in ("unknown_bits", "checked_bits", "checked_cycles"):
        found = re.findall(rf"^{name} (\d+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the testbench printed {len(found)} lines of {name}")
        figures[name] = int(found[0])
    listed = re.findall(r"^unknown \S+\[\d+\] in cycle \d+ after reset$", log, re.MULTILINE)
    if len(listed) != figures["unknown_bits"]:
        raise BenchError(f"{len(listed)} unknown bits listed against a total of {figures['unknown_bits']}")
    if figures["checked_bits"] <= 0 or figures["checked_cycles"] <= 0:
        raise BenchError("the testbench checked nothing")
    return figures["unknown_bits"], figures["checked_bits"], figures["checked_cycles"], listed


def run(rtl, work):
    work.mkdir(parents=True, exist_ok=True)
    sources = [rtl / f"{module}.sv" for module in MODULES]
    missing = [str(path) for path in sources + [TESTBENCH] if not path.is_file()]
    if missing:
        raise BenchError("missing source: " + ", ".join(missing))

    image = work / "tb_reset.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), "-s", "tb_reset", str(TESTBENCH)]
                              + [str(path) for path in sources], capture_output=True, text=True)
    (work / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed:\n" + compiled.stderr)

    simulated = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, cwd=work)
    (work / "run.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError("vvp failed:\n" + simulated.stdout[-2000:] + simulated.stderr)
    return parse(simulated.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder holding the logic's sources")
    parser.add_argument("--work", type=Path, help="folder for the build and logs")
    args = parser.parse_args(argv)
    work = args.work or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))

    start = time.process_time()
    try:
        unknown, bits, cycles, listed = run(args.rtl.resolve(), work.resolve())
    except BenchError as error:
        print(f"reset bench: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    for line in listed:
        print(line)
    print(f"reset bench: {bits} output bits checked over {cycles} cycles after reset (RTL, Icarus)")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {time.process_time() - start + children.ru_utime + children.ru_stime:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
