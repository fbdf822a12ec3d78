"""The loop bench's ngspice runs: one a chain as its own job, and EXTRA_SLOTS beside them on the machine."""
import concurrent.futures
import os
import stat
import threading
import time
import types

from hipspan import loop

# a stand-in ngspice that writes a finished log after a short wait, and the highest count seen running
FAKE = """#!/bin/sh
log="$3"
mkdir "$FAKE_RUNS/$$"
sleep 0.3
rmdir "$FAKE_RUNS/$$"
echo done > "$log"
"""


def test_chains_share_the_extra_slots_and_each_keeps_its_own_run(tmp_path, monkeypatch):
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
    setup = types.SimpleNamespace(folder=tmp_path)
    highest = []
    stop = threading.Event()

    def watch():
        while not stop.is_set():
            highest.append(len(list(runs.iterdir())))
            time.sleep(0.02)

    watcher = threading.Thread(target=watch)
    watcher.start()
    # one process stands for one chain here, so twelve runs side by side keep 1 + EXTRA_SLOTS running
    with concurrent.futures.ThreadPoolExecutor(max_workers=12) as pool:
        texts = list(pool.map(lambda index: loop.run_ngspice(setup, "run_%d" % index, "deck")[0], range(12)))
    stop.set()
    watcher.join()
    assert all("done" in text for text in texts)
    assert max(highest) == 1 + loop.EXTRA_SLOTS
    assert len(loop.CPU_SPENT) >= 12
