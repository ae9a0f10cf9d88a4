"""Wall and CPU time of each bench's runs, from the run folders that signoff leaves.

signoff writes run.log.cmd as it starts a run and closes run.log when the run ends, so their
times give the run's wall time. Every deck prints ngspice's own 'Total analysis time' after
each analysis (`rusage time`), and a run's CPU time is the sum of those lines in every log of
its folder, which takes in the ngspice runs of the command benches too.

    python3 -m alkis.citime FOLDER [FOLDER ...]
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


class TimeError(ValueError):
    """A folder holds no run, or a run's log is not where signoff leaves it."""


def cpu_seconds(folder):
    """ngspice's analysis time summed over every log under folder, or None where none was printed."""
    found = [float(value) for log in sorted(Path(folder).rglob("*.log"))
             for value in ANALYSIS.findall(log.read_text(errors="replace"))]
    return sum(found) if found else None


def runs(root):
    """(bench, corner, wall s, CPU s or None) of each run under a folder of signoff's 'spec' runs."""
    root = Path(root)
    found = []
    for command in sorted(root.rglob("run.log.cmd")):
        folder = command.parent
        log = folder / "run.log"
        if not log.exists():
            raise TimeError(f"{folder} has no run.log: the run did not finish")
        parts = folder.relative_to(root).parts
        if len(parts) < 2:
            raise TimeError(f"{folder} is not a BENCH/CORNER run folder")
        wall = log.stat().st_mtime - command.stat().st_mtime
        found.append((parts[0], parts[1], wall, cpu_seconds(folder)))
    if not found:
        raise TimeError(f"no runs under {root}")
    return found


def table(found):
    """A markdown table: bench and corner, runs, wall a run, wall and CPU in all."""
    groups = defaultdict(list)
    for bench, corner, wall, cpu in found:
        groups[bench, corner].append((wall, cpu))
    lines = ["| bench | corner | runs | wall a run (s) | wall in all (s) | CPU in all (s) |",
             "|---|---|---|---|---|---|"]
    totals = [0.0, 0.0, 0]
    for (bench, corner), entries in sorted(groups.items(), key=lambda item: -sum(wall for wall, _ in item[1])):
        walls = [wall for wall, _ in entries]
        cpus = [cpu for _, cpu in entries if cpu is not None]
        missing = len(entries) - len(cpus)
        each = f"{min(walls):.0f}" if len(walls) == 1 else f"{min(walls):.0f} to {max(walls):.0f}"
        cpu = f"{sum(cpus):,.0f}" + (f" ({missing} runs printed none)" if missing else "")
        lines.append(f"| {bench} | {corner} | {len(entries)} | {each} | {sum(walls):,.0f} | {cpu} |")
        totals[0] += sum(walls)
        totals[1] += sum(cpus)
        totals[2] += missing
    note = f" ({totals[2]} runs printed none)" if totals[2] else ""
    lines.append(f"| all | | {len(found)} | | {totals[0]:,.0f} | {totals[1]:,.0f}{note} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m alkis.citime FOLDER [FOLDER ...]", file=sys.stderr)
        return 2
    try:
        for folder in argv:
            print(f"{folder}\n\n{table(runs(folder))}\n")
    except (OSError, TimeError) as error:
        print(f"alkis.citime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
