"""CPU seconds of the nearest ngspice above this process, for a deck to print through shell."""
import os
import sys


def _stat(pid):
    with open(f"/proc/{pid}/stat") as handle:
        text = handle.read()
    # the command name is in parentheses and may hold spaces
    name = text[text.index("(") + 1:text.rindex(")")]
    return name, text[text.rindex(")") + 2:].split()


def ancestor_cpu_s(name, pid=None):
    """User plus system CPU seconds of the nearest process called name at or above pid."""
    pid = os.getpid() if pid is None else pid
    tick = os.sysconf("SC_CLK_TCK")
    while pid > 1:
        comm, fields = _stat(pid)
        if comm == name:
            return (int(fields[11]) + int(fields[12])) / tick
        pid = int(fields[1])
    raise LookupError(f"no process called {name} above this one")


def main():
    try:
        seconds = ancestor_cpu_s("ngspice")
    except LookupError as error:
        print(f"cpu: {error}")
        return 1
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
