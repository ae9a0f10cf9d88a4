"""Writes the generated sections of doc/datasheet.md and the results table of README.md from a sign-off run.

python3 -m alkis.datasheet RUN_LABEL BUILD_FOLDER           (BUILD_FOLDER holds signoff/alkis and signoff/alkis_core)
python3 -m alkis.datasheet ripple RUN_LABEL RIPPLE_FOLDER   (the folder of make ripple's run)
"""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

from alkis import area
from model import budget

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")

EXTRACTED = "transistors, extracted core"
SCHEMATIC = "transistors, schematic"

# row: (what the figure comes from, the bench that made it)
ROWS = {
    "function_tt": (EXTRACTED, "convert"),
    "function": (EXTRACTED, "convert"),
    "sensitivity": (EXTRACTED, "transfer"),
    "sensitivity_extracted": ("transistors, extracted core as Magic gives it", "transfer (alkis_core.toml)"),
    "linearity": (EXTRACTED, "transfer"),
    "baseline": (EXTRACTED, "baseline, 16 samples"),
    "supply": (EXTRACTED, "supply"),
    "drift": (EXTRACTED, "drift"),
    "drift_mismatch": (EXTRACTED, "drift, 4 samples"),
    "settling": (EXTRACTED, "settling"),
    "detector_pm": (EXTRACTED, "loop"),
    "startup": (SCHEMATIC, "startup"),
    "power": (EXTRACTED, "power"),
    "noise": ("estimate from .noise, extracted core", "noise"),
    "ref_buffer_pm": (SCHEMATIC, "buffer_loop"),
    "agnd_buffer_pm": (SCHEMATIC, "buffer_loop"),
    "dse_pm": (SCHEMATIC, "dse_loop"),
    "vout_hold": (EXTRACTED, "convert"),
    "group_gap": (EXTRACTED, "convert"),
    "powerup": (EXTRACTED, "powerup"),
    "model_agreement": ("model against transistors, extracted core", "model"),
    "model_sensitivity": ("model, parameters from block runs", "model_blocks"),
    "logic_bench": ("RTL and gate-level netlist in Icarus", "logic"),
    "logic_reset": ("RTL and gate-level netlist in Icarus", "logic"),
    "flow_routing": ("routed sequencer, OpenROAD", "flow"),
    "flow_setup_slow": ("routed sequencer, OpenROAD", "flow"),
    "flow_hold_slow": ("routed sequencer, OpenROAD", "flow"),
    "flow_setup_fast": ("routed sequencer, OpenROAD", "flow"),
    "flow_hold_fast": ("routed sequencer, OpenROAD", "flow"),
    "core_area": ("layout", "layout"),
}


class DatasheetError(RuntimeError):
    pass


def read_values(path):
    """Rows of a sign-off run's values.csv, each row's values grouped by where they were taken."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"no {path}")
    found = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{path}: unreadable line {record}") from None
            found.setdefault(record["row"], []).append((record["where"], value, record.get("unit", "")))
    if not found:
        raise DatasheetError(f"{path} holds no value")
    return found


# the specification's words for a row held on the output normalised to the corner's cap_cmim value
NORMALISED = "normalised to the corner's cap_cmim value"


def read_limits(*paths):
    """Each spec row's bounds, unit, whether it is a stretch row and whether its description says
    it is normalised, from the configurations."""
    limits = {}
    for path in paths:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
        for row in rows:
            limits[row["name"]] = (row.get("min"), row.get("max"), row.get("unit", ""), row.get("stretch", False),
                                   NORMALISED in row.get("about", ""))
    return limits


def limit_text(low, high, unit, stretch):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}{unit}"
    elif low is not None:
        text = f"at least {low:g}{unit}"
    elif high is not None:
        text = f"at most {high:g}{unit}"
    else:
        text = "reported"
    return text + (" (stretch)" if stretch else "")


# rows whose bench no corner bears on, or that hold one figure of the layout
NO_CORNER = ("logic_bench", "logic_reset", "flow_routing", "flow_setup_slow", "flow_hold_slow",
             "flow_setup_fast", "flow_hold_fast", "core_area")


def number(value):
    return f"{value:,.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


def figure_text(row, entries):
    """Each corner's figure, or the window of a statistic such as mean -+ 3 sigma."""
    groups = {}
    for where, value, _ in entries:
        groups.setdefault(where.split(",")[0], []).append(value)
    unit = entries[0][2]
    unit = f" {unit}" if unit else ""
    parts = []
    for where, values in groups.items():
        shown = " to ".join(number(value) for value in sorted(values))
        parts.append(shown if row in NO_CORNER else f"{where} {shown}")
    return "; ".join(parts) + unit


def results_table(values, limits):
    lines = ["| row | limit | figure | from | bench |", "|---|---|---|---|---|"]
    for row, entries in values.items():
        source, bench = ROWS.get(row, ("", ""))
        low, high, unit, stretch, normalised = limits.get(row, (None, None, "", False, False))
        shown = figure_text(row, entries) + (f", {NORMALISED}" if normalised else "")
        lines.append(f"| {row} | {limit_text(low, high, unit, stretch)} | {shown} | {source} | {bench} |")
    return "\n".join(lines)


def parameter_text(name, value):
    """A block-run parameter in the unit a designer reads it in."""
    if name.startswith(("cf", "cin", "cp", "c16")):
        return f"{name} {value * 1e12:.4f} pF"
    if name.startswith(("q_", "dq_")):
        return f"{name} {value * 1e15:+.3f} fC" + ("/V" if name.startswith("dq_") else "")
    if name.startswith(("vos_", "dse_offset")):
        return f"{name} {value * 1e3:+.4f} mV"
    if name.startswith("a_"):
        return f"{name} {value:,.0f}"
    return f"{name} {value:.6g}"


def budget_section(parameters, low_supply=None, high_supply=None):
    design = budget.read_parameters(parameters)
    supplies = {}
    if low_supply:
        supplies[3.0] = budget.read_parameters(low_supply)
    if high_supply:
        supplies[3.6] = budget.read_parameters(high_supply)
    lines = ["| term | from the block runs | sensitivity error (%) | allowed (%) | baseline (mV) | allowed (mV) |",
             "|---|---|---|---|---|---|"]
    for term, result in budget.terms(design):
        names = term.names if not callable(term.names) else ("cf1", "cf2", "c16")
        shown = ", ".join(parameter_text(name, design[name]) for name in names)
        allowed_sens = "" if term.sens_allowed_pct is None else f"{term.sens_allowed_pct:g}"
        allowed_base = "" if term.baseline_allowed_mv is None else f"{term.baseline_allowed_mv:g}"
        lines.append(f"| {term.name} | {shown} | {result['sens_err_pct']:+.3f} | {allowed_sens} | "
                     f"{result['baseline_mv']:+.4f} | {allowed_base} |")
    total = budget.figures(design)
    lines.append(f"| all terms together | | {total['sens_err_pct']:+.3f} | 2 | {total['baseline_mv']:+.4f} | 0.5 |")
    report = budget.report(design, supplies)
    sizing = report.split("\nsizing\n", 1)[1] if "\nsizing\n" in report else ""
    return "\n".join(lines), sizing


def comparison(values):
    """Sensitivity error of the transistors and of the model, and their agreement, at each corner."""
    def at(row, corner):
        found = [value for where, value, _ in values.get(row, []) if where == corner]
        return f"{found[0]:+.3f}" if found else "not run"

    lines = ["| corner | transistors, transfer (%) | model from block runs (%) | model against transistors, two-point (%) |",
             "|---|---|---|---|"]
    for corner in CORNERS:
        lines.append(f"| {corner} | {at('sensitivity', corner)} | {at('model_sensitivity', corner)} | "
                     f"{at('model_agreement', corner)} |")
    return "\n".join(lines)


def shifter_count(cell):
    """Instances of one shifter cell in the front end."""
    text = (ROOT / "spice/alkis_frontend.spice").read_text()
    return sum(1 for line in text.splitlines() if line.split()[-1:] == [cell] and line.startswith("x"))


def area_section(core_area_um2, synth_log):
    shifters = ("level_shifter", "level_shifter_single", "level_shifter_critical", "level_shifter_critical_single")
    netlists = [ROOT / "build/xschem" / f"{cell}.spice" for cell in
                ("ota_miller", "ota_buffer", "bias", *shifters, "cf_pair", "alkis_core")]
    netlists += [ROOT / "spice/dse.spice", ROOT / "spice/excitation.spice", ROOT / "spice/decoupling.spice"]
    subcircuits = {}
    for path in netlists:
        subcircuits |= area.read_subcircuits(path.read_text())
    match = re.search(r"Chip area for module '\\sequencer': ([0-9.]+)", Path(synth_log).read_text())
    if not match:
        raise DatasheetError(f"no chip area in {synth_log}")
    rows = [
        ("alkis_core (both detectors and cf_pair)", 1, core_area_um2, "drawn, bounding box of the layout"),
        ("dse", 1, area.block_area("dse", subcircuits), "device sum"),
        ("ota_buffer (REF, agnd, agcd)", 3, area.block_area("ota_buffer", subcircuits), "device sum"),
        ("decoupling_agnd", 1, area.block_area("decoupling_agnd", subcircuits), "device sum"),
        ("decoupling_agcd", 1, area.block_area("decoupling_agcd", subcircuits), "device sum"),
        *((cell, shifter_count(cell), area.block_area(cell, subcircuits), "device sum") for cell in shifters),
        ("bias", 1, area.block_area("bias", subcircuits), "device sum"),
        ("excitation", 1, area.block_area("excitation", subcircuits), "device sum"),
        ("sequencer", 1, float(match.group(1)), "standard-cell area from Liberty"),
    ]
    lines = ["| block | instances | um2 each | um2 in all | how |", "|---|---|---|---|---|"]
    total = 0.0
    for name, count, each, how in rows:
        total += count * each
        lines.append(f"| {name} | {count} | {each:,.0f} | {count * each:,.0f} | {how} |")
    lines.append(f"| front end | | | {total:,.0f} | drawn core plus the device sums |")
    device_sum = area.block_area("alkis_core", subcircuits)
    return "\n".join(lines), device_sum


FAULTS = {
    "no_startup": "start-up devices removed from `bias.sch`",
    "bank_b_sample_open": "one bank B capacitor of the DSE off out2",
    "halved_cf": "the DSE's CF built from two units instead of four",
    "bank_b_sample_frame": "bank B's sampling switches follow the frame toggle uninverted",
    "det_via_missing": "one det Via3 of CD2 left out of the layout (`alkis_core.toml`)",
}


def faults_table(*reports):
    """Each planted fault and what caught it, from the runs' report.json."""
    lines = ["| planted fault | what it does | result |", "|---|---|---|"]
    for path in reports:
        try:
            report = json.loads(Path(path).read_text())
            items = report["checks"]["faults"]["items"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise DatasheetError(f"no faults in {path}: {error}") from None
        for item in items:
            lines.append(f"| {item['name']} | {FAULTS.get(item['name'], '')} | {item['status']}: {item['text']} |")
    return "\n".join(lines)


def read_figures(path):
    """name = number lines of a post script's log."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"no {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{path}: unreadable line {line!r}") from None
    return found


# (figure of convert, column)
TIMING = (("crit_start_ns", "critical group starts (ns)"), ("crit_off_ns", "critical group off (ns)"),
          ("open_start_ns", "opening group starts (ns)"), ("open_off_ns", "opening group off (ns)"),
          ("close_start_ns", "closing group starts (ns)"), ("close_on_ns", "closing group on (ns)"),
          ("group_gap_ns", "least gap (ns)"), ("fourth_window_ns", "free for a fourth group (ns)"))


def timing_table(spec):
    """The switch groups' timing that convert prints at each corner."""
    lines = ["| corner | " + " | ".join(column for _, column in TIMING) + " |",
             "|---|" + "---|" * len(TIMING)]
    for corner in CORNERS:
        figures = read_figures(Path(spec) / "convert" / corner / "post.log")
        missing = [name for name, _ in TIMING if name not in figures]
        if missing:
            raise DatasheetError(f"convert at {corner} printed no {', '.join(missing)}")
        lines.append(f"| {corner} | " + " | ".join(f"{figures[name]:.2f}" for name, _ in TIMING) + " |")
    return "\n".join(lines)


def ripple_table(folder):
    """Change of the result per volt of ripple at each frequency of make ripple's run."""
    rows = []
    for log in sorted(Path(folder).rglob("post.log")):
        deck = log.parent / "run.sp"
        # the last setting in the deck is the one that --at gave
        settings = list(re.finditer(r"fripple\s*=\s*([0-9.]+)(k|meg)?\b", deck.read_text() if deck.exists() else "", re.I))
        if not settings:
            raise DatasheetError(f"{deck} sets no fripple")
        match = settings[-1]
        hertz = float(match.group(1)) * {None: 1, "k": 1e3, "meg": 1e6}[match.group(2) and match.group(2).lower()]
        figures = read_figures(log)
        if "ripple_mv_per_v" not in figures:
            raise DatasheetError(f"{log} has no ripple_mv_per_v")
        rows.append((hertz, figures["ripple_mv_per_v"]))
    if not rows:
        raise DatasheetError(f"no ripple runs under {folder}")
    lines = ["| ripple on vdd | change of the result (mV per V of ripple) |", "|---|---|"]
    for hertz, change in sorted(rows):
        shown = f"{hertz / 1e6:g} MHz" if hertz >= 1e6 else f"{hertz / 1e3:g} kHz"
        lines.append(f"| {shown} | {change:.3g} |")
    return "\n".join(lines)


def fill(path, section, text):
    path = Path(path)
    content = path.read_text()
    begin, end = f"<!-- {section} begin -->", f"<!-- {section} end -->"
    if begin not in content or end not in content:
        raise DatasheetError(f"{path} has no {section} section")
    head, rest = content.split(begin, 1)
    _, tail = rest.split(end, 1)
    note = f"<!-- written by python3 -m alkis.datasheet; do not edit -->"
    path.write_text(f"{head}{begin}\n{note}\n{text}\n{end}{tail}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 3 and argv[0] == "ripple":
        try:
            fill(ROOT / "doc/datasheet.md", "ripple", f"From {argv[1]}.\n\n{ripple_table(argv[2])}")
        except (DatasheetError, OSError) as error:
            print(f"alkis.datasheet: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    label, build = argv[0], Path(argv[1])
    try:
        values = read_values(build / "signoff/alkis/spec/values.csv")
        values |= read_values(build / "signoff/alkis_core/spec/values.csv")
        limits = read_limits(ROOT / "signoff/alkis.limits.toml", ROOT / "signoff/alkis.toml",
                             ROOT / "signoff/alkis_core.limits.toml")
        table = results_table(values, limits)
        fill(ROOT / "README.md", "results", f"From {label}.\n\n{table}")
        fill(ROOT / "doc/datasheet.md", "results", f"From {label}.\n\n{table}")
        fill(ROOT / "doc/datasheet.md", "timing", f"`convert` at each corner in {label}, on the extracted core.\n\n"
             f"{timing_table(build / 'signoff/alkis/spec')}")
        faults = faults_table(build / "signoff/alkis/report.json", build / "signoff/alkis_core/report.json")
        fill(ROOT / "README.md", "faults", faults)

        runs = build / "signoff/alkis/spec/model"
        parameters = {corner: runs / corner / "params.txt" for corner in CORNERS}
        terms, sizing = budget_section(parameters["tt"], parameters["ss_cold"], parameters["ff_hot"])
        fill(ROOT / "doc/datasheet.md", "budget", f"Block runs of the `model` bench at tt in {label}.\n\n{terms}\n\n"
             f"The whole expression against the transistors, in the same run:\n\n{comparison(values)}\n\n"
             f"Sizing from the same parameters, with the ss_cold (3.0 V) and ff_hot (3.6 V) block runs for the "
             f"injection allowance:\n\n```\n{sizing.rstrip()}\n```")

        core = values.get("core_area")
        if not core:
            raise DatasheetError("the run has no core_area")
        areas, device_sum = area_section(core[0][1], ROOT / "build/sequencer.synth.log")
        fill(ROOT / "doc/datasheet.md", "area", f"{areas}\n\nThe drawn core is {core[0][1] / device_sum:.1f} times "
             f"the sum of its own devices ({device_sum:,.0f} um2), so the blocks that are not drawn yet will grow "
             f"by a similar factor.")
    except (DatasheetError, budget.ParameterError, area.AreaError, OSError) as error:
        print(f"alkis.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
