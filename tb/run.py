#!/usr/bin/env python3
"""Logic bench and reset test of the sequencer, on the RTL and the gate-level netlist."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "logic"
PARAMETERS = ROOT / "tests" / "cases" / "model_ideal.txt"
TIME_LIMIT = 600

# what a whole run of each bench must report
BENCH_COUNTS = {"frames": 30, "phase_checks": 240, "vout_checks": 80}
RESET_COUNTS = {"cases": 11, "cases_not_from_unknown": 0}


class BenchError(Exception):
    pass


def kit_models():
    """The kit's cell models, less the ifnone paths that Icarus rejects."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    cells, primitives = folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"
    for path in (cells, primitives):
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    # An ifnone line with an edge-sensitive path is illegal Verilog, and Icarus stops on it.
    # Every path delay of the kit is zero, so we drop each ifnone with the path below it.
    kept, skip = [], False
    for line in cells.read_text().splitlines():
        if skip:
            skip = False
        elif line.strip() == "ifnone":
            skip = True
        else:
            kept.append(line)
    copy = WORK / "sg13g2_stdcell.v"
    copy.write_text("\n".join(kept) + "\n")
    return [copy, primitives]


def compile_bench(name, sources):
    image = WORK / f"{name}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
                            capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {name}:\n{result.stdout}{result.stderr}")
    if result.stderr.strip():
        print(result.stderr.strip(), file=sys.stderr)
    return image


def simulate(name, image, arguments=()):
    try:
        result = subprocess.run(["vvp", "-n", str(image)] + list(arguments), capture_output=True,
                                text=True, cwd=ROOT, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran out of its {TIME_LIMIT} s")
    (WORK / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name} stopped with status {result.returncode}:\n{result.stdout}{result.stderr}")
    if result.stderr.strip():
        raise BenchError(f"{name} wrote to stderr:\n{result.stderr}")
    return result.stdout


def read_figures(name, text, total, counts, message):
    """Every line is a message line, a figure or Icarus' own $finish line, or the run fails."""
    figures, messages = {}, []
    for line in text.splitlines():
        figure = re.fullmatch(r"(\w+) = (\d+)", line)
        if figure:
            if figure.group(1) in figures:
                raise BenchError(f"{name} printed {figure.group(1)} twice")
            figures[figure.group(1)] = int(figure.group(2))
        elif re.match(message, line):
            messages.append(line)
        elif not re.fullmatch(r"\S+:\d+: \$finish called at \d+ \(\d+\w+\)", line):
            raise BenchError(f"{name} printed a line that is not understood: {line!r}")
    for key, wanted in counts.items():
        if figures.get(key) != wanted:
            raise BenchError(f"{name} reports {key} = {figures.get(key)}, a whole run gives {wanted}")
    if total not in figures:
        raise BenchError(f"{name} printed no {total}")
    if figures[total] != len(messages):
        raise BenchError(f"{name} reports {total} = {figures[total]} with {len(messages)} message lines")
    for line in messages:
        print(f"{name}: {line}")
    return figures[total]


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("make", "yosys", "iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")
        made = subprocess.run(["make", "-s", "build/sequencer.v"], cwd=ROOT)
        if made.returncode != 0:
            raise BenchError("synthesis of the sequencer failed")
        if not PARAMETERS.is_file():
            raise BenchError(f"{PARAMETERS} is missing")
        cells = kit_models()
        netlists = {"rtl": [ROOT / "rtl" / "sequencer.sv"],
                    "gates": [ROOT / "build" / "sequencer.v"] + cells}
        failures = unknown = 0
        for kind, netlist in netlists.items():
            bench = compile_bench(f"bench_{kind}",
                                  [ROOT / "tb" / "sequencer_tb.sv", ROOT / "model" / "alkis_model.sv"] + netlist)
            reset = compile_bench(f"reset_{kind}", [ROOT / "tb" / "reset_test.sv"] + netlist)
            failures += read_figures(f"bench_{kind}",
                                     simulate(f"bench_{kind}", bench, [f"+params={PARAMETERS}"]),
                                     "failures", BENCH_COUNTS, r"FAIL ")
            unknown += read_figures(f"reset_{kind}", simulate(f"reset_{kind}", reset),
                                    "unknown_outputs", RESET_COUNTS, r"unknown output: ")
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
