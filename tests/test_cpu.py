import os
import time

import pytest

from hipspan.cpu import ancestor_cpu_s


def own_name():
    with open("/proc/self/comm") as handle:
        return handle.read().strip()


def test_own_cpu():
    start = time.process_time()
    while time.process_time() - start < 0.3:
        pass
    assert ancestor_cpu_s(own_name(), os.getpid()) >= 0.25


def test_parent_found():
    with open(f"/proc/{os.getppid()}/comm") as handle:
        parent = handle.read().strip()
    assert ancestor_cpu_s(parent) >= 0


def test_missing_process():
    with pytest.raises(LookupError):
        ancestor_cpu_s("no-such-simulator")
