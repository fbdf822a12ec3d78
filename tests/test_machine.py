"""Runs beside a bench's own: room on the machine, or the bench's own run once it is free."""
import threading
import time

from hipspan import machine


def test_a_run_beside_starts_once_there_is_room(tmp_path, monkeypatch):
    monkeypatch.setattr(machine, "GATE_FILE", str(tmp_path / "gate.lock"))
    monkeypatch.setattr(machine, "running", lambda: machine.MACHINE_RUNS - 1)
    own = threading.Lock()
    own.acquire()
    assert machine.start_run(lambda: "started", own) == ("started", False)


def test_a_run_beside_with_no_room_takes_the_own_run_when_it_ends(tmp_path, monkeypatch):
    monkeypatch.setattr(machine, "GATE_FILE", str(tmp_path / "gate.lock"))
    monkeypatch.setattr(machine, "running", lambda: machine.MACHINE_RUNS + 5)
    own = threading.Lock()
    own.acquire()
    threading.Timer(1.5, own.release).start()
    begun = time.monotonic()
    assert machine.start_run(lambda: "started", own) == ("started", True)
    assert time.monotonic() - begun >= 1.4
    own.release()
