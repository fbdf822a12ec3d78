"""The loop bench's ngspice runs: one a chain as its own job, and EXTRA_SLOTS beside them on the machine."""
import concurrent.futures
import os
import stat
import subprocess
import threading
import time
import types
from pathlib import Path

from hipspan import loop, machine

# a stand-in ngspice that writes a finished log after a short wait, and the highest count seen running
FAKE = """#!/bin/sh
log="$3"
mkdir "$FAKE_RUNS/$$"
sleep 4
rmdir "$FAKE_RUNS/$$"
echo done > "$log"
"""


def stand_ins(fake):
    """Processes of the stand-in, seen from the moment that it is started."""
    count = 0
    for pid in os.listdir("/proc"):
        try:
            if pid.isdigit() and str(fake).encode() in (Path("/proc") / pid / "cmdline").read_bytes():
                count += 1
        except OSError:
            pass
    return count


def stand_in(tmp_path, monkeypatch):
    """The stand-in ngspice on PATH, and the slot, waiting and gate files in tmp_path."""
    binary = tmp_path / "bin"
    binary.mkdir()
    fake = binary / "ngspice"
    fake.write_text(FAKE)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    runs = tmp_path / "runs"
    runs.mkdir()
    monkeypatch.setenv("PATH", "%s:%s" % (binary, os.environ["PATH"]))
    monkeypatch.setenv("FAKE_RUNS", str(runs))
    monkeypatch.setattr(loop, "SLOT_FILE", str(tmp_path / "slot_%d.lock"))
    monkeypatch.setattr(loop, "WAIT_FOLDER", tmp_path / "waiting")
    monkeypatch.setattr(machine, "GATE_FILE", str(tmp_path / "gate.lock"))
    return fake, runs


def run_watched(tmp_path, runs, pool, count):
    """count runs of one chain through the pool, and the counts of stand-ins seen running meanwhile."""
    setup = types.SimpleNamespace(folder=tmp_path)
    highest = []
    stop = threading.Event()

    def watch():
        while not stop.is_set():
            highest.append(len(list(runs.iterdir())))
            time.sleep(0.02)

    watcher = threading.Thread(target=watch)
    watcher.start()
    texts = list(pool.map(lambda index: loop.run_ngspice(setup, "run_%d" % index, "deck")[0], range(count)))
    stop.set()
    watcher.join()
    return texts, highest


def test_chains_share_the_extra_slots_and_each_keeps_its_own_run(tmp_path, monkeypatch):
    fake, runs = stand_in(tmp_path, monkeypatch)
    # the machine's count is the stand-in's runs alone, whatever else runs here
    monkeypatch.setattr(machine, "running", lambda: len(list(runs.iterdir())))
    # one process stands for one chain here, so twelve runs side by side keep 1 + EXTRA_SLOTS running
    with concurrent.futures.ThreadPoolExecutor(max_workers=12) as pool:
        texts, highest = run_watched(tmp_path, runs, pool, 12)
    assert all("done" in text for text in texts)
    assert max(highest) == 1 + loop.EXTRA_SLOTS
    assert len(loop.CPU_SPENT) >= 12
    # every run is released and no waiting file is left
    assert loop.held_runs_now() == 0
    assert list((tmp_path / "waiting").iterdir()) == []


def test_free_slots_go_first_to_the_chain_that_holds_the_fewest_runs(tmp_path, monkeypatch):
    waiting = tmp_path / "waiting"
    waiting.mkdir()
    monkeypatch.setattr(loop, "WAIT_FOLDER", waiting)
    alive = os.getpid()
    # a chain holding three came first, a chain holding one came later, and a chain that has ended
    (waiting / ("03_%020d_%d_1" % (100, alive))).touch()
    (waiting / ("01_%020d_%d_2" % (200, alive))).touch()
    (waiting / ("00_%020d_%d_3" % (50, 4194304 + 1))).touch()
    assert loop.waiters() == ["01_%020d_%d_2" % (200, alive), "03_%020d_%d_1" % (100, alive)]
    assert not (waiting / ("00_%020d_%d_3" % (50, 4194304 + 1))).exists()
    (waiting / ("01_%020d_%d_4" % (150, alive))).touch()
    assert loop.waiters()[0] == "01_%020d_%d_4" % (150, alive)


def test_runs_beside_wait_for_room_on_the_machine(tmp_path, monkeypatch):
    fake, runs = stand_in(tmp_path, monkeypatch)
    # three other runs on the machine and room for five: the chain's own run and one beside it
    monkeypatch.setattr(machine, "MACHINE_RUNS", 5)
    monkeypatch.setattr(machine, "running", lambda: 3 + stand_ins(fake))
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        texts, highest = run_watched(tmp_path, runs, pool, 4)
    assert all("done" in text for text in texts)
    assert max(highest) == 2


def test_the_machine_count_sees_an_ngspice_process(tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\nsleep 5\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    before = machine.running()
    process = subprocess.Popen([str(fake)])
    try:
        time.sleep(0.5)
        assert machine.running() == before + 1
    finally:
        process.kill()
        process.wait()
