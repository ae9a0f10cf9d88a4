"""Wall and CPU time of each bench's runs, from the run folders that signoff leaves.

signoff writes run.log.cmd (command.log.cmd for a command bench) as it starts a run and closes
run.log (command.log) when the run ends, so their times give the run's wall time. A run's CPU
time is that of the processes that worked in its folder, as alkis.cpumeter sampled them during
the build. A folder named faults holds one run for each planted fault, with all that the fault's
copy of the project ran below it.

    python3 -m alkis.citime METER FOLDER [FOLDER ...]
"""

import re
import sys
from collections import defaultdict
from pathlib import Path



class TimeError(ValueError):
    """A folder holds no run, or a run's log is not where signoff leaves it."""


def meter(path):
    """(folder, CPU s) of each process in a file that alkis.cpumeter wrote."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split("\t")[:2] != ["folder", "cpu_s"]:
        raise TimeError(f"{path} is not a file of alkis.cpumeter")
    found = []
    for number, line in enumerate(lines[1:], 2):
        parts = line.split("\t")
        try:
            found.append((Path(parts[0]), float(parts[1])))
        except (IndexError, ValueError):
            raise TimeError(f"{path}:{number}: can't read {line!r}") from None
    return found


def cpu_seconds(folder, processes):
    """CPU time of the processes that worked in folder or below it, or None if none did."""
    folder = Path(folder).resolve()
    found = [cpu for where, cpu in processes if where == folder or folder in where.parents]
    return sum(found) if found else None


def runs(root, processes):
    """(bench, corner, wall s, CPU s or None) of each run under a folder of signoff's 'spec' runs."""
    root = Path(root)
    found = []
    for command in sorted([*root.rglob("run.log.cmd"), *root.rglob("command.log.cmd")]):
        folder = command.parent
        log = command.with_suffix("")
        if not log.exists():
            raise TimeError(f"{folder} has no {log.name}: the run did not finish")
        parts = folder.relative_to(root).parts
        if len(parts) < 2:
            raise TimeError(f"{folder} is not a BENCH/CORNER run folder")
        wall = log.stat().st_mtime - command.stat().st_mtime
        # mismatch samples run in folders CORNER_sample_N
        corner = re.sub(r"_sample_\d+$", "", parts[1])
        found.append((parts[0], corner, wall, cpu_seconds(folder, processes)))
    if not found:
        raise TimeError(f"no runs under {root}")
    return found


def fault_runs(root, processes):
    """(fault, "", wall s, CPU s or None) of each planted fault's run under signoff's faults folder."""
    root = Path(root)
    found = []
    for folder in sorted(path for path in root.iterdir() if path.is_dir()):
        command, log = folder / "run.log.cmd", folder / "run.log"
        if not command.exists() or not log.exists():
            raise TimeError(f"{folder} has no run.log.cmd and run.log: the fault's run did not finish")
        found.append((folder.name, "", log.stat().st_mtime - command.stat().st_mtime, cpu_seconds(folder, processes)))
    if not found:
        raise TimeError(f"no fault runs under {root}")
    return found


def table(found, what="bench"):
    """A markdown table: bench (or fault) and corner, runs, wall a run, wall and CPU in all."""
    groups = defaultdict(list)
    for bench, corner, wall, cpu in found:
        groups[bench, corner].append((wall, cpu))
    lines = [f"| {what} | corner | runs | wall a run (s) | wall in all (s) | CPU in all (s) |",
             "|---|---|---|---|---|---|"]
    totals = [0.0, 0.0, 0]
    for (bench, corner), entries in sorted(groups.items(), key=lambda item: -sum(wall for wall, _ in item[1])):
        walls = [wall for wall, _ in entries]
        cpus = [cpu for _, cpu in entries if cpu is not None]
        missing = len(entries) - len(cpus)
        each = f"{min(walls):.0f}" if len(walls) == 1 else f"{min(walls):.0f} to {max(walls):.0f}"
        cpu = f"{sum(cpus):,.0f}" + (f" ({missing} runs not sampled)" if missing else "")
        lines.append(f"| {bench} | {corner} | {len(entries)} | {each} | {sum(walls):,.0f} | {cpu} |")
        totals[0] += sum(walls)
        totals[1] += sum(cpus)
        totals[2] += missing
    note = f" ({totals[2]} runs not sampled)" if totals[2] else ""
    lines.append(f"| all | | {len(found)} | | {totals[0]:,.0f} | {totals[1]:,.0f}{note} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m alkis.citime METER FOLDER [FOLDER ...]", file=sys.stderr)
        return 2
    try:
        processes = meter(argv[0])
        tabled = 0.0
        for folder in argv[1:]:
            planted = Path(folder).name == "faults"
            found = (fault_runs if planted else runs)(folder, processes)
            tabled += sum(cpu for _, _, _, cpu in found if cpu is not None)
            print(f"{folder}\n\n{table(found, 'fault' if planted else 'bench')}\n")
        sampled = sum(cpu for _, cpu in processes)
        print(f"CPU time sampled in all: {sampled:,.0f} s, of which {tabled:,.0f} s in the runs above and "
              f"{sampled - tabled:,.0f} s in the build, the tests and signoff's other checks")
    except (OSError, TimeError) as error:
        print(f"alkis.citime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
