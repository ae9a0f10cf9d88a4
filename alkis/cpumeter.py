"""CPU time of every process that runs in a folder, sampled from /proc while a build runs.

ngspice prints its analysis times as wall time, so a run's CPU time is taken from the kernel
instead. Once a second this reads utime and stime of each process whose working folder lies
under ROOT, and on SIGTERM or SIGINT it writes one line a process: its working folder, its
command and its CPU seconds at the last reading. A process that lives less than a second may
be missed, and the last second of each process is not counted.

    python3 -m alkis.cpumeter ROOT OUT &     # then kill -TERM it when the build is done
"""

import os
import signal
import sys
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")


def reading(pid):
    """(start ticks, folder, command, CPU seconds) of a process, or None if it is gone."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
        folder = os.readlink(f"/proc/{pid}/cwd")
        command = " ".join(Path(f"/proc/{pid}/cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace").split())
    except OSError:
        return None
    fields = stat.rsplit(")", 1)[1].split()
    utime, stime, start = int(fields[11]), int(fields[12]), int(fields[19])
    return start, folder, command, (utime + stime) / TICK


def sample(root, seen):
    for entry in os.listdir("/proc"):
        if entry.isdigit():
            found = reading(entry)
            if found and (found[1] == root or found[1].startswith(root + os.sep)):
                start, folder, command, cpu = found
                seen[entry, start] = (folder, command, cpu)


def write(out, seen):
    lines = [f"{folder}\t{cpu:.2f}\t{command}" for folder, command, cpu in seen.values()]
    Path(out).write_text("folder\tcpu_s\tcommand\n" + "\n".join(sorted(lines)) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m alkis.cpumeter ROOT OUT", file=sys.stderr)
        return 2
    root, out = os.path.realpath(argv[0]), argv[1]
    seen = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(True))
    signal.signal(signal.SIGINT, lambda *_: stop.append(True))
    while not stop:
        sample(root, seen)
        time.sleep(1)
    sample(root, seen)
    write(out, seen)
    return 0


if __name__ == "__main__":
    sys.exit(main())
