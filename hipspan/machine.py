"""ngspice runs that a bench starts beside its own: they wait for a count of runs on the machine.

Eight copies of the stdc deck side by side took 1.23 to 1.33 times its CPU alone, and sixteen copies of the
model bench's line deck 1.6 times, so runs beyond the cores cost CPU as well as wall time (design note "CI
run time"). A bench's own run, which signoff counts as its job, never waits; a run beside it starts while
fewer than MACHINE_RUNS ngspice processes run on the machine, or as the bench's own run once that is free.
The count and the start of the run are made under one file lock, so that two benches never both take the
last place.
"""
import fcntl
import os
import time
from pathlib import Path

# the cores and two more, so that the loop chains' runs beside their own still start while signoff's other
# jobs hold the cores (design note "CI run time")
MACHINE_RUNS = (os.cpu_count() or 1) + 2
GATE_FILE = str(Path(os.environ.get("TMPDIR", "/tmp")) / "hipspan_ngspice_gate.lock")


def running():
    """ngspice processes running on the machine."""
    count = 0
    for pid in os.listdir("/proc"):
        if not pid.isdigit():
            continue
        try:
            if Path("/proc", pid, "comm").read_text().strip() != "ngspice":
                continue
            state = Path("/proc", pid, "stat").read_text().rsplit(")", 1)[1].split()[0]
        except (OSError, IndexError):
            continue
        if state not in ("Z", "X"):
            count += 1
    return count


class Gate:
    """The machine's gate, held from the count to the start of one run."""

    def __init__(self):
        self.handle = None

    def enter(self):
        """Takes the gate and returns the room on the machine, the runs that may start; where there is none
        the gate is left at once."""
        self.handle = open(GATE_FILE, "w")
        fcntl.flock(self.handle, fcntl.LOCK_EX)
        room = MACHINE_RUNS - running()
        if room <= 0:
            self.leave()
        return max(0, room)

    def leave(self):
        if self.handle is not None:
            self.handle.close()
            self.handle = None


def start_run(start, own):
    """Starts a run as the bench's own where the lock own is free, and else beside it once the machine has
    room, whichever comes first, so that a bench whose runs beside wait still runs one at a time. Returns
    what start returned and whether the run holds own, which the caller releases when the run ends."""
    while True:
        if own.acquire(blocking=False):
            return start(), True
        gate = Gate()
        if gate.enter():
            try:
                return start(), False
            finally:
                gate.leave()
        time.sleep(1)
