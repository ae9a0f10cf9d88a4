"""Figures of the model's frame records."""

import math
from dataclasses import dataclass

from alkis.figures import CF_NOMINAL_PF, FULL_SCALE_MV, SENSITIVITY_MV_PER_PF

# below this Cx the phase samples are too close to the grounds to tell the detectors apart
PHASE_CHECK_PF = 0.2


class RecordError(ValueError):
    """A record is missing, garbled, cut short or out of order."""


@dataclass
class Frame:
    frame: int
    cx: float
    vout: float
    samples: tuple
    bank: str


def read_record(text, source="record"):
    """Frames of a model_tb record, which must close with its '# end' line."""
    frames = []
    ended = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line == "# end":
            ended = True
            continue
        if not line or line.startswith("#"):
            continue
        if ended:
            raise RecordError(f"{source} line {number} comes after the end")
        fields = line.split()
        if len(fields) != 8 or fields[7] not in ("a", "b"):
            raise RecordError(f"{source} line {number} is not 'frame cx vout t1 t2 t3 t4 bank'")
        try:
            frame = int(fields[0])
            numbers = [float(word) for word in fields[1:7]]
        except ValueError:
            raise RecordError(f"{source} line {number} holds a word that is not a number") from None
        if not all(math.isfinite(value) for value in numbers):
            raise RecordError(f"{source} line {number} holds a value that is not finite")
        if frames and frame != frames[-1].frame + 1:
            raise RecordError(f"{source} line {number}: frame {frame} follows frame {frames[-1].frame}")
        frames.append(Frame(frame, numbers[0], numbers[1], tuple(numbers[2:]), fields[7]))
    if not ended:
        raise RecordError(f"{source} has no end line, so it was cut short")
    if not frames:
        raise RecordError(f"{source} holds no frame")
    return frames


def check_phases(frames):
    """Refuse a record whose phase samples do not belong to the detectors that own the phases.

    out2 falls with Cx and is sampled in T1 and T2, out1 rises and is sampled in T3 and T4.
    """
    for frame in frames:
        if frame.cx < PHASE_CHECK_PF * 1e-12:
            continue
        t1, t2, t3, t4 = frame.samples
        if max(t1, t2) >= min(t3, t4):
            raise RecordError(f"frame {frame.frame}: the samples of T1 and T2 are not below those of T3 and T4, "
                              "so phases are swapped")


def quarter_sum(samples):
    """The DSE's ideal combination of the four phase samples."""
    t1, t2, t3, t4 = samples
    return (t3 + t4 - t1 - t2) / 4


def line_fit(xs, ys):
    """Least-squares slope and intercept."""
    if len(xs) != len(ys) or len(xs) < 3:
        raise RecordError("a straight-line fit needs three or more points")
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise RecordError("a straight-line fit needs more than one Cx")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def sensitivity(cx_pf, vout_mv, c16_pf):
    """Fitted slope over the record, normalised to the lone 16 pF cap, and its error against 62.5 mV/pF."""
    if not c16_pf > 0:
        raise RecordError(f"the normaliser reads {c16_pf} pF")
    slope, intercept = line_fit(cx_pf, vout_mv)
    normalised = slope * c16_pf / CF_NOMINAL_PF
    return {"sens_mv_per_pf": normalised, "sens_err_pct": (normalised / SENSITIVITY_MV_PER_PF - 1) * 100,
            "intercept_mv": intercept}


def line_deviation(cx_pf, vout_mv, c16_pf):
    """Largest distance from the fitted line, in % of full scale, and the Cx where it is."""
    slope, intercept = line_fit(cx_pf, vout_mv)
    distances = [y - (slope * x + intercept) for x, y in zip(cx_pf, vout_mv)]
    where = max(range(len(distances)), key=lambda index: abs(distances[index]))
    scale = c16_pf / CF_NOMINAL_PF
    return {"inl_pct_fs": abs(distances[where]) * scale / FULL_SCALE_MV * 100, "inl_at_pf": cx_pf[where],
            "deviations_mv": [distance * scale for distance in distances]}


def worst(values, target=0.0):
    """The value farthest from target; ties keep the first."""
    values = list(values)
    if not values:
        raise RecordError("no figure to pick from")
    return max(values, key=lambda value: abs(value - target))


def by_bank(frames):
    banks = {}
    for frame in frames:
        banks.setdefault(frame.bank, []).append(frame)
    return banks


def transfer_figures(frames, c16_pf):
    """Sensitivity and deviation from a line of each bank, and the worse bank's figures."""
    check_phases(frames)
    figures = {}
    errors, deviations = [], []
    for bank, own in sorted(by_bank(frames).items()):
        cx_pf = [frame.cx * 1e12 for frame in own]
        vout_mv = [frame.vout * 1e3 for frame in own]
        fitted = sensitivity(cx_pf, vout_mv, c16_pf)
        line = line_deviation(cx_pf, vout_mv, c16_pf)
        figures[f"sens_err_{bank}_pct"] = fitted["sens_err_pct"]
        figures[f"inl_{bank}_pct_fs"] = line["inl_pct_fs"]
        errors.append(fitted["sens_err_pct"])
        deviations.append(line["inl_pct_fs"])
    if len(errors) != 2:
        raise RecordError("the record does not hold frames of both banks")
    figures["sens_err_pct"] = worst(errors)
    figures["inl_pct_fs"] = max(deviations)
    baselines = [frame.vout * 1e3 for frame in frames if frame.cx == 0]
    if baselines:
        figures["baseline_mv"] = worst(baselines)
    return figures


def drift_ff(temperatures, baselines_mv):
    """Baseline change over the temperatures, as capacitance at 62.5 mV/pF."""
    if len(temperatures) != len(baselines_mv) or len(temperatures) < 2:
        raise RecordError("a drift needs a baseline at two or more temperatures")
    return (max(baselines_mv) - min(baselines_mv)) / SENSITIVITY_MV_PER_PF * 1e3


def tempco(temperatures, vout_mv, low, high):
    """Fitted slope of the output against temperature between low and high, in mV/C."""
    pairs = [(t, v) for t, v in zip(temperatures, vout_mv) if low <= t <= high]
    if len(pairs) < 3:
        raise RecordError(f"a temperature coefficient from {low} to {high} C needs three or more temperatures there")
    slope, _ = line_fit([t for t, _ in pairs], [v for _, v in pairs])
    return slope


def spread(values):
    """Mean, standard deviation and peak-to-peak of a set of readings."""
    values = list(values)
    if len(values) < 2:
        raise RecordError("a spread needs two or more readings")
    mean = sum(values) / len(values)
    deviation = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"mean": mean, "std": deviation, "peak_to_peak": max(values) - min(values)}


def averages(values, count):
    """Means of consecutive blocks of count readings; a short block at the end is left out."""
    values = list(values)
    if count < 1 or len(values) < 2 * count:
        raise RecordError(f"averages of {count} need {2 * count} or more readings")
    return [sum(values[start:start + count]) / count for start in range(0, len(values) - count + 1, count)]
