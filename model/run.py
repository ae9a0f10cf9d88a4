"""Runs the real-number model behind the sequencer and prints its figures or writes a record.

python3 -m model.run figures PARAMS
python3 -m model.run linearity PARAMS --out DIR
python3 -m model.run temperature PARAMS... --out DIR
python3 -m model.run noise PARAMS --frames 10000 --seed 1 --out DIR
"""

import argparse
import os
import shlex
import subprocess
import sys
import tempfile
from pathlib import Path

from model import budget, measure
from model.budget import ParameterError
from model.measure import RecordError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "alkis_model.sv", ROOT / "model" / "model_tb.sv")
BUILD = ROOT / "build" / "model"
POINTS_PF = (0.0, 0.5, 1.0, 1.5, 2.0)


class ModelError(RuntimeError):
    """The model could not be built or run."""


def build(sources=SOURCES, image=BUILD / "model_tb.vvp"):
    """Compiles the testbench, again only when a source is newer than the image."""
    image = Path(image)
    if image.exists() and all(image.stat().st_mtime >= Path(source).stat().st_mtime for source in sources):
        return image
    image.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-o", str(image), *map(str, sources)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"can't run iverilog: {error}") from None
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def simulate(parameters, schedule, noise=False, seed=1, image=None):
    """The record of one run, as text, for a parameter file and one Cx a frame in F."""
    image = image or build()
    with tempfile.TemporaryDirectory() as folder:
        schedule_path = Path(folder) / "schedule.txt"
        record_path = Path(folder) / "record.txt"
        schedule_path.write_text("".join(f"{cx:.9e}\n" for cx in schedule))
        command = ["vvp", "-n", str(image), f"+params={parameters}", f"+schedule={schedule_path}",
                   f"+out={record_path}", f"+seed={seed}"] + (["+noise"] if noise else [])
        try:
            result = subprocess.run(command, capture_output=True, text=True)
        except OSError as error:
            raise ModelError(f"can't run vvp: {error}") from None
        problems = [line for line in (result.stdout + result.stderr).splitlines()
                    if "FATAL" in line or "alkis_model:" in line or "model_tb:" in line]
        if result.returncode != 0 or problems:
            raise ModelError("the model run failed:\n" + "\n".join(problems or [result.stdout, result.stderr]))
        if not record_path.exists():
            raise ModelError("the model run wrote no record")
        return record_path.read_text()


def run_frames(parameters, schedule, noise=False, seed=1, image=None):
    return measure.read_record(simulate(parameters, schedule, noise, seed, image), f"model record of {parameters}")


def two_banks(points_pf):
    """Each Cx twice in a row, so that both banks carry it."""
    return [cx * 1e-12 for cx in points_pf for _ in range(2)]


def model_figures(parameters, points_pf=POINTS_PF, image=None):
    design = budget.read_parameters(parameters)
    frames = run_frames(parameters, two_banks(points_pf), image=image)
    figures = measure.transfer_figures(frames, design["c16"] * 1e12)
    expected = budget.figures(design)
    figures["budget_sens_err_pct"] = expected["sens_err_pct"]
    figures["budget_baseline_mv"] = expected["baseline_mv"]
    return figures


# temperature

def interpolate(parameter_sets, temperature):
    """Every number of the parameters at temperature, linear between the two nearest sets."""
    ordered = sorted(parameter_sets, key=lambda values: values["temp_c"])
    # one process and supply, so corners named after their temperature (tt_m40c, tt_27c) go together
    processes = {values["corner"].split("_")[0] for values in ordered}
    supplies = {values["vdd"] for values in ordered}
    if len(processes) != 1 or len(supplies) != 1:
        raise ParameterError("the parameter files are of several processes or supplies: "
                             + ", ".join(sorted(values["corner"] for values in ordered)))
    temperatures = [values["temp_c"] for values in ordered]
    if len(set(temperatures)) != len(temperatures):
        raise ParameterError("two parameter files are at one temperature")
    if not temperatures[0] <= temperature <= temperatures[-1]:
        raise ParameterError(f"{temperature} C is outside the parameter files' {temperatures[0]:g} to {temperatures[-1]:g} C")
    for low, high in zip(ordered, ordered[1:]):
        if low["temp_c"] <= temperature <= high["temp_c"]:
            share = (temperature - low["temp_c"]) / (high["temp_c"] - low["temp_c"])
            values = {"corner": low["corner"]}
            for name in budget.NUMBERS + budget.OPTIONAL:
                if name in low and name in high:
                    values[name] = low[name] + share * (high[name] - low[name])
            values["temp_c"] = temperature
            return values
    return dict(ordered[0])


def temperature_sweep(paths, temperatures, cx_pf=(0.0, 1.0)):
    sets = [budget.read_parameters(path) for path in paths]
    rows = []
    with tempfile.TemporaryDirectory() as folder:
        for temperature in temperatures:
            values = interpolate(sets, temperature)
            path = Path(folder) / "parameters.txt"
            budget.write_parameters(values, path)
            frames = run_frames(path, two_banks(cx_pf))
            measure.check_phases(frames)
            readings = {}
            for cx in cx_pf:
                outputs = [frame.vout * 1e3 for frame in frames if abs(frame.cx - cx * 1e-12) < 1e-18]
                readings[cx] = measure.worst(outputs)
            rows.append((temperature, values["c16"], readings))
    return rows


# records

def _plot(path, title, xlabel, ylabel, series):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError:
        raise ModelError("the plot needs matplotlib, which this Python does not have") from None
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    for label, xs, ys in series:
        axes.plot(xs, ys, label=label, linewidth=1)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.3)
    if len(series) > 1:
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def _command(argv):
    return "python3 -m model.run " + " ".join(shlex.quote(word) for word in argv)


def _lines(pairs):
    return "".join(f"{name} = {value}\n" for name, value in pairs)


def record_linearity(parameters, out, argv):
    design = budget.read_parameters(parameters)
    points_pf = [step / 100 for step in range(201)]
    frames = run_frames(parameters, two_banks(points_pf))
    c16_pf = design["c16"] * 1e12
    figures = measure.transfer_figures(frames, c16_pf)
    rows = []
    plots = []
    for bank, own in sorted(measure.by_bank(frames).items()):
        cx_pf = [frame.cx * 1e12 for frame in own]
        vout_mv = [frame.vout * 1e3 for frame in own]
        line = measure.line_deviation(cx_pf, vout_mv, c16_pf)
        rows += [(bank, cx, vout, deviation) for cx, vout, deviation in zip(cx_pf, vout_mv, line["deviations_mv"])]
        plots.append((f"bank {bank}", cx_pf, [deviation * 1e3 for deviation in line["deviations_mv"]]))
    with open(out / "linearity.csv", "w") as file:
        file.write("bank,cx_pf,vout_mv,deviation_mv\n")
        file.writelines(f"{bank},{cx:.2f},{vout:.6f},{deviation:.6f}\n" for bank, cx, vout, deviation in rows)
    summary = [("command", _command(argv)), ("parameters", parameters), ("points", "0 to 2 pF in 10 fF steps, each in both banks")]
    summary += [(name, f"{value:.6g}") for name, value in figures.items()]
    (out / "linearity.txt").write_text(_lines(summary))
    _plot(out / "linearity.png", "model, deviation from the fitted line",
          "Cx (pF)", "deviation, normalised (uV)", plots)
    return summary


def record_temperature(paths, out, argv, step=1.0, low=-40.0, high=105.0):
    count = int(round((high - low) / step))
    temperatures = [low + index * step for index in range(count + 1)]
    rows = temperature_sweep(paths, temperatures)
    with open(out / "temperature.csv", "w") as file:
        file.write("temp_c,c16_pf,vout_cx0_mv,vout_cx1_mv\n")
        file.writelines(f"{t:g},{c16 * 1e12:.6f},{r[0.0]:.6f},{r[1.0]:.6f}\n" for t, c16, r in rows)
    temps = [t for t, _, _ in rows]
    baselines = [r[0.0] for _, _, r in rows]
    at_one = [r[1.0] for _, _, r in rows]
    summary = [("command", _command(argv)), ("parameters", " ".join(map(str, paths))),
               ("temperatures", f"{low:g} to {high:g} C in {step:g} C steps, Cx = 0 and 1 pF"),
               ("baseline_drift_ff", f"{measure.drift_ff(temps, baselines):.4g}"),
               ("baseline_min_mv", f"{min(baselines):.5g}"), ("baseline_max_mv", f"{max(baselines):.5g}"),
               ("tempco_1pf_25_100_mv_per_c", f"{measure.tempco(temps, at_one, 25, 100):.4g}"),
               ("tempco_1pf_full_mv_per_c", f"{measure.tempco(temps, at_one, low, high):.4g}"),
               ("vout_1pf_span_mv", f"{max(at_one) - min(at_one):.5g}")]
    (out / "temperature.txt").write_text(_lines(summary))
    middle = at_one[len(at_one) // 2]
    _plot(out / "temperature.png", f"model, output against temperature, {len(paths)} parameter sets interpolated",
          "temperature (C)",
          "change from mid-range (mV)",
          [("Cx = 0", temps, [value - baselines[len(baselines) // 2] for value in baselines]),
           ("Cx = 1 pF", temps, [value - middle for value in at_one])])
    return summary


def record_noise(parameters, out, argv, frames_count=10000, seed=1, block=25):
    design = budget.read_parameters(parameters)
    if not design.get("noise_v", 0) > 0:
        raise ParameterError(f"{parameters} gives no noise_v, so a noise record would read zero")
    frames = run_frames(parameters, [1e-12] * frames_count, noise=True, seed=seed)
    measure.check_phases(frames)
    vout_mv = [frame.vout * 1e3 for frame in frames]
    single = measure.spread(vout_mv)
    averaged = measure.spread(measure.averages(vout_mv, block))
    scale = design["c16"] * 1e12 / budget.CF_NOMINAL_PF / budget.SENSITIVITY_MV_PER_PF * 1e3
    with open(out / "noise.csv", "w") as file:
        file.write("frame,vout_mv\n")
        file.writelines(f"{frame.frame},{frame.vout * 1e3:.6f}\n" for frame in frames)
    summary = [("command", _command(argv)), ("parameters", parameters),
               ("frames", f"{frames_count} at Cx = 1 pF, seed {seed}, noise_v {design['noise_v']:.4g} V a sample"),
               ("mean_mv", f"{single['mean']:.6g}"),
               ("single_std_uv", f"{single['std'] * 1e3:.4g}"), ("single_std_ff", f"{single['std'] * scale:.4g}"),
               ("single_pp_uv", f"{single['peak_to_peak'] * 1e3:.4g}"),
               (f"avg{block}_std_uv", f"{averaged['std'] * 1e3:.4g}"), (f"avg{block}_std_ff", f"{averaged['std'] * scale:.4g}"),
               (f"avg{block}_pp_uv", f"{averaged['peak_to_peak'] * 1e3:.4g}")]
    (out / "noise.txt").write_text(_lines(summary))
    mean = single["mean"]
    blocks = measure.averages(vout_mv, block)
    _plot(out / "noise.png", f"model, vout at 1 pF, {frames_count} frames", "frame",
          "vout - mean (uV)",
          [("single frames", [frame.frame for frame in frames], [(value - mean) * 1e3 for value in vout_mv]),
           (f"{block}-frame averages", [index * block + block / 2 for index in range(len(blocks))],
            [(value - mean) * 1e3 for value in blocks])])
    return summary


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m model.run")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("figures").add_argument("parameters")
    linearity = commands.add_parser("linearity")
    linearity.add_argument("parameters")
    temperature = commands.add_parser("temperature")
    temperature.add_argument("parameters", nargs="+")
    temperature.add_argument("--step", type=float, default=1.0)
    noise = commands.add_parser("noise")
    noise.add_argument("parameters")
    noise.add_argument("--frames", type=int, default=10000)
    noise.add_argument("--seed", type=int, default=1)
    for sub in (linearity, temperature, noise):
        sub.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "figures":
            for name, value in model_figures(args.parameters).items():
                print(f"{name} = {value:.6g}")
            return 0
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        if args.command == "linearity":
            summary = record_linearity(args.parameters, out, argv)
        elif args.command == "temperature":
            summary = record_temperature(args.parameters, out, argv, args.step)
        else:
            summary = record_noise(args.parameters, out, argv, args.frames, args.seed)
        sys.stdout.write(_lines(summary))
    except (ParameterError, RecordError, ModelError) as error:
        print(f"model.run: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
