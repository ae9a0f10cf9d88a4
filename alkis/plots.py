"""The datasheet's curves from a sign-off run's logs: transfer with its deviation from a line, and the baseline over mismatch.

python3 -m alkis.plots RUN_FOLDER OUT_FOLDER    (RUN_FOLDER is build/signoff/alkis of a whole run; needs matplotlib)
"""

import sys
from pathlib import Path

from alkis.figures import (BANKS, TRANSFER_POINTS, FigureError, cref_pf, line_fit, need, normalised,
                           readings)

CORNERS = ("tt", "ss_cold", "ff_hot")


def transfer_points(log):
    """Cx in pF and the normalised vout - agnd in mV of both banks, from one transfer run."""
    values = readings(Path(log).read_text())
    cref = cref_pf(values)
    found = {}
    for bank in BANKS:
        names = [f"vstep{step}_{bank}" for step in range(len(TRANSFER_POINTS))]
        found[bank] = [normalised(value * 1e3, cref) for value in need(values, *names)]
    return list(TRANSFER_POINTS), found


def deviations(xs, ys):
    slope, intercept = line_fit(xs, ys)
    return [y - (slope * x + intercept) for x, y in zip(xs, ys)]


def baseline_samples(root, corner):
    """vout - agnd at Cx = 0 in mV of every mismatch sample of one corner, both banks."""
    logs = sorted(Path(root).glob(f"spec/baseline/{corner}_sample_*/run.log"))
    if not logs:
        raise FigureError(f"no baseline sample at {corner} under {root}")
    samples = []
    for log in logs:
        values = readings(log.read_text())
        samples.extend(value * 1e3 for value in need(values, *(f"vout0_{bank}" for bank in BANKS)))
    return samples


def find_run(root, bench, corner):
    """The folder of one bench at one corner in a sign-off run."""
    folder = Path(root) / "spec" / bench / corner
    if not folder.is_dir():
        raise FigureError(f"no {bench} run at {corner} under {root}")
    return folder


def plot_transfer(root, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner in CORNERS:
        xs, banks = transfer_points(find_run(root, "transfer", corner) / "run.log")
        for bank, ys in banks.items():
            label = f"{corner}, bank {bank}"
            top.plot(xs, ys, marker="o", label=label)
            bottom.plot(xs, [value * 1e3 for value in deviations(xs, ys)], marker="o", label=label)
    top.plot([0, 2], [0, 125], color="gray", linestyle=":", label="62.5 mV/pF")
    top.set_ylabel("vout - agnd (mV)")
    top.legend(fontsize=7)
    top.grid(True, alpha=0.3)
    bottom.set_ylabel("deviation from line (uV)")
    bottom.set_xlabel("Cx (pF)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle("Transfer, extracted core, normalised to the corner's cap_cmim", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def plot_baseline(root, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.5))
    for position, corner in enumerate(CORNERS):
        samples = baseline_samples(root, corner)
        axes.plot([position] * len(samples), samples, linestyle="none", marker="o", alpha=0.6)
    axes.axhline(0.5, color="red", linestyle="--")
    axes.axhline(-0.5, color="red", linestyle="--")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("vout - agnd at Cx = 0 (mV)")
    axes.set_title("Baseline, 16 mismatch samples a corner, both banks, no trim", fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    root, out = Path(argv[0]), Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_transfer(root, out / "transfer.png")
        plot_baseline(root, out / "baseline.png")
    except (FigureError, OSError) as error:
        print(f"alkis.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
