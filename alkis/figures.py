"""Figures of the ALKIS benches, computed from the values that each deck prints.

Every deck prints raw readings as 'name = number'. The functions here turn them
into the figures that the limits name, and the command line prints those figures
for signoff: python3 -m alkis.figures BENCH [LOG], where LOG defaults to
$SIGNOFF_DIR/run.log.
"""

import math
import os
import re
import sys
from pathlib import Path

FULL_SCALE_MV = 125.0  # 2 pF at 62.5 mV/pF
SENSITIVITY_MV_PER_PF = 62.5
CF_NOMINAL_PF = 16.0
BANKS = ("a", "b")

_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class FigureError(ValueError):
    """A reading is missing, repeated with another value, or not a number."""


class Readings(dict):
    """Values by name. A name printed twice with two values is kept out, and asking for it fails."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.conflicts = set()


def readings(text):
    """The lines 'name = number' of a log. A failed measure or a value that is not finite fails."""
    found = Readings()
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match:
            continue
        name, word = match[1].lower(), match[2].rstrip(",")
        try:
            value = float(word)
        except ValueError:
            if word.lower() == "failed":
                raise FigureError(f"the measure {name} failed") from None
            continue
        if not math.isfinite(value):
            raise FigureError(f"{name} is {word}")
        if name in found and found[name] != value or name in found.conflicts:
            found.conflicts.add(name)
            found.pop(name, None)
            continue
        found[name] = value
    return found


def need(values, *names):
    twice = [name for name in names if name in getattr(values, "conflicts", ())]
    if twice:
        raise FigureError(f"{', '.join(twice)} printed twice with different values")
    missing = [name for name in names if name not in values]
    if missing:
        raise FigureError(f"no reading of {', '.join(missing)}")
    return [values[name] for name in names]


def percent_fs(volts):
    """A voltage at vout as a share of the 125 mV full scale, in percent."""
    return volts * 1e3 / FULL_SCALE_MV * 100


def worst(figures, target=0.0):
    """The figure farthest from target; ties keep the first."""
    if not figures:
        raise FigureError("no figure to pick from")
    return max(figures, key=lambda value: abs(value - target))


SENSE_PF = 100.0  # csense in benches/stimulus.spice


def cref_pf(values):
    """The lone 16 pF reference, from the charge that it shares with the sense capacitor in series."""
    sense, across = need(values, "cref16_vs", "cref16_vc")
    if not across > 0:
        raise FigureError(f"the reference capacitor holds {across} V, not a charged step")
    capacitance = SENSE_PF * sense / across
    if not 8.0 < capacitance < 32.0:
        raise FigureError(f"the reference capacitor reads {capacitance:.3f} pF, not near 16 pF")
    return capacitance


def normalised(span_mv, cref):
    """A span scaled to the corner's cap_cmim value, so that a right design reads 125 mV at every corner."""
    return span_mv * cref / CF_NOMINAL_PF


def convert(values):
    cref = cref_pf(values)
    spans = {}
    for bank in BANKS:
        low, high = need(values, f"vout0_{bank}", f"vout2_{bank}")
        spans[bank] = normalised((high - low) * 1e3, cref)
    figures = {f"span_{bank}_mv": spans[bank] for bank in BANKS}
    figures["span_mv"] = worst(list(spans.values()), FULL_SCALE_MV)
    for bank in BANKS:
        figures[f"vout_cx0_{bank}_mv"] = values[f"vout0_{bank}"] * 1e3
        figures[f"vout_cx2_{bank}_mv"] = values[f"vout2_{bank}"] * 1e3
    figures["cref_pf"] = cref
    if any(name.startswith("t_crit_") for name in values):
        figures |= gate_timing(values)
    if "agnd_az1" in values:
        az2, ct2, az1, ct1 = need(values, "agnd_az2", "agnd_ct2", "agnd_az1", "agnd_ct1")
        figures["agnd_dist_cd1_uv"] = (ct1 - az1) * 1e6
        figures["agnd_dist_cd2_uv"] = (ct2 - az2) * 1e6
    if "hold_t2" in values:
        figures |= hold(values)
    return figures


def hold(values):
    """How far vout - agnd moves while it holds one result, at the ends of the phases and at any time."""
    ends = need(values, "hold_t2", "hold_t3", "hold_t4", "hold_t1")
    highest, lowest = need(values, "hold_max", "hold_min")
    late_high = max(need(values, "late_max3", "late_max4", "late_max1"))
    late_low = min(need(values, "late_min3", "late_min4", "late_min1"))
    return {
        "vout_late_pct_fs": percent_fs(late_high - late_low),
        "vout_droop_uv": (ends[2] - ends[0]) * 1e6,
        "vout_hold_pct_fs": percent_fs(max(ends) - min(ends)),
        "vout_excursion_pct_fs": percent_fs(highest - lowest),
    }


TIMING_EDGE = 11e-6  # the phi2 edge of frame 3 at which the convert bench times the gates


def gate_timing(values, edge=TIMING_EDGE):
    """Gate events of the three switch groups, in ns from the clock edge."""

    def times(group, event):
        found = [value for name, value in values.items() if name.startswith(f"t_{group}_") and name.endswith(f"_{event}")]
        if not found:
            raise FigureError(f"no {group} gate reaches {event}")
        return [(value - edge) * 1e9 for value in found]

    starts = {name[len("t_crit_"):-len("_start")]: value for name, value in values.items()
              if name.startswith("t_crit_") and name.endswith("_start")}
    falls = [(need(values, f"t_crit_{gate}_low")[0] - start) * 1e9 for gate, start in starts.items()]
    return {
        "crit_start_ns": min(times("crit", "start")),
        "crit_fall_ns": max(falls),
        "crit_off_ns": max(times("crit", "off")),
        "open_start_ns": min(times("open", "start")),
        "open_off_ns": max(times("open", "off")),
        "close_start_ns": min(times("close", "start")),
        "close_on_ns": max(times("close", "on")),
        "group_gap_ns": min(min(times("open", "start")) - max(times("crit", "off")),
                            min(times("close", "start")) - max(times("open", "off"))),
        # room for the electrode switches of a later channel, which open and close in between
        "fourth_window_ns": min(times("close", "start")) - max(times("open", "off")),
    }


def line_fit(xs, ys):
    """Least-squares slope and intercept."""
    count = len(xs)
    if count < 3 or count != len(ys):
        raise FigureError("a straight-line fit needs three or more points")
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


TRANSFER_POINTS = (0.0, 0.5, 1.0, 1.5, 2.0)  # pF, read as vstep0 to vstep4


def transfer(values):
    cref = cref_pf(values)
    errors, inls = [], []
    figures = {}
    for bank in BANKS:
        xs = list(TRANSFER_POINTS)
        ys = [normalised(value * 1e3, cref) for value in need(values, *(f"vstep{step}_{bank}" for step in range(len(xs))))]
        slope, intercept = line_fit(xs, ys)
        error = (slope / SENSITIVITY_MV_PER_PF - 1) * 100
        inl = max(abs(y - (slope * x + intercept)) for x, y in zip(xs, ys)) / FULL_SCALE_MV * 100
        figures[f"sens_err_{bank}_pct"], figures[f"inl_{bank}_pct_fs"] = error, inl
        errors.append(error)
        inls.append(inl)
    figures["sens_err_pct"] = worst(errors)
    figures["inl_pct_fs"] = max(inls)
    return figures


def two_point(values):
    """Sensitivity error from the two ends of the range, for the core's own configuration."""
    spans = convert(values)
    errors = [(spans[f"span_{bank}_mv"] / FULL_SCALE_MV - 1) * 100 for bank in BANKS]
    figures = {f"sens_err_{bank}_pct": error for bank, error in zip(BANKS, errors)}
    figures["sens_err_pct"] = worst(errors)
    figures["cref_pf"] = spans["cref_pf"]
    return figures


CORE_FRAMES = (1, 2)


def core(values):
    """Sensitivity error of the core alone: the DSE's sum of a frame's four samples, at 0 and 2 pF."""
    cref = cref_pf(values)
    figures, errors = {}, []
    for frame in CORE_FRAMES:
        sums = []
        for step in (0, 2):
            names = [f"out{side}_{sample}_f{frame}_cx{step}" for side, sample in
                     ((1, "ct"), (1, "hold"), (2, "ct"), (2, "hold"))]
            one_ct, one_hold, two_ct, two_hold = need(values, *names)
            sums.append((one_ct + one_hold - two_ct - two_hold) / 4)
        span = normalised((sums[1] - sums[0]) * 1e3, cref)
        figures[f"span_f{frame}_mv"] = span
        errors.append((span / FULL_SCALE_MV - 1) * 100)
        figures[f"sens_err_f{frame}_pct"] = errors[-1]
    figures["sens_err_pct"] = worst(errors)
    figures["cref_pf"] = cref
    return figures


def baseline(values):
    readings_mv = [value * 1e3 for value in need(values, *(f"vout0_{bank}" for bank in BANKS))]
    figures = {f"baseline_{bank}_mv": value for bank, value in zip(BANKS, readings_mv)}
    figures["baseline_mv"] = worst(readings_mv)
    return figures


RIPPLE_PHASES = (0, 90, 180, 270)  # degrees, read as rippled0 to rippled270


def ripple(values):
    """Largest change of the result with a sine on vdd, per volt of its amplitude, in mV/V."""
    (amplitude,) = need(values, "ripple_v")
    if not amplitude > 0:
        raise FigureError(f"the ripple amplitude reads {amplitude} V")
    changes = []
    for bank in BANKS:
        (still,) = need(values, f"still_{bank}")
        changes += [(value - still) * 1e3 / amplitude
                    for value in need(values, *(f"rippled{degrees}_{bank}" for degrees in RIPPLE_PHASES))]
    return {"ripple_mv_per_v": abs(worst(changes))}


SUPPLIES = ("lo", "hi")  # vdd of 3.0 and 3.6 V in the supply bench


def supply(values):
    """Change of the baseline per volt of vdd, from one run at two supplies with one mismatch draw."""
    low, high = need(values, *(f"vdd_{level}" for level in SUPPLIES))
    if not high - low > 0.1:
        raise FigureError(f"the supplies read {low} and {high} V, too close for a slope")
    figures, slopes, levels = {}, [], {level: [] for level in SUPPLIES}
    for bank in BANKS:
        readings_mv = [value * 1e3 for value in need(values, *(f"vout0_{bank}_{level}" for level in SUPPLIES))]
        slope = (readings_mv[1] - readings_mv[0]) / (high - low)
        figures[f"supply_{bank}_mv_per_v"] = slope
        slopes.append(slope)
        for level, reading in zip(SUPPLIES, readings_mv):
            levels[level].append(reading)
    for level in SUPPLIES:
        figures[f"baseline_{level}_mv"] = worst(levels[level])
    figures["supply_mv_per_v"] = worst(slopes)
    return figures


DRIFT_TEMPERATURES = (-40, 27, 105)  # C, read as vtemp0 to vtemp2


def drift(values):
    changes = []
    figures = {}
    for bank in BANKS:
        levels = [value * 1e3 for value in need(values, *(f"vtemp{step}_{bank}" for step in range(len(DRIFT_TEMPERATURES))))]
        change = (max(levels) - min(levels)) / SENSITIVITY_MV_PER_PF * 1e3
        figures[f"baseline_drift_{bank}_ff"] = change
        changes.append(change)
    figures["baseline_drift_ff"] = max(changes)
    return figures


def settling(values):
    """Error at the end of each phase against the run with 10 us phases, as a share of the full-scale step."""
    names = sorted(name[len("fast_"):] for name in values if name.startswith("fast_"))
    need(values, *(name for name in getattr(values, "conflicts", ()) if name.startswith(("fast_", "slow_"))))
    if not names:
        raise FigureError("no phase readings (fast_*)")
    errors = {}
    for name in names:
        fast, slow = need(values, f"fast_{name}", f"slow_{name}")
        errors[name] = percent_fs(abs(fast - slow))
    figures = {f"settle_{name}_pct": error for name, error in errors.items()}
    figures["settle_err_pct"] = max(errors.values())
    return figures


def least_margin(values, prefix, figure):
    names = sorted(name for name in values if name.startswith(prefix))
    if not names:
        raise FigureError(f"no phase margin readings ({prefix}*)")
    need(values, *names, *(name for name in getattr(values, "conflicts", ()) if name.startswith(prefix)))
    return {figure: min(values[name] for name in names)}


NOISE_GAIN = 1 + (150.0 + 2.0) / CF_NOMINAL_PF  # stored auto-zero noise seen at out in charge transfer
FRAMES_AVERAGED = 25  # 250 kHz frames in a 5 kHz output bandwidth
CS_OVER_CF = 0.25


def noise(values):
    """Input-referred noise in fF rms in 5 kHz, an estimate from integrated .noise figures in V rms.

    Each detector sample carries its charge-transfer noise and its stored auto-zero noise times
    the noise gain. The CT and hold samples of a detector are one sample twice, so vout takes half
    the difference of the two detectors, plus four sampling capacitors times (Cs/CF) and the DSE.
    """
    out_ct, cfa_az, cs_track, vout_dse = need(values, "out_ct", "cfa_az", "cs_track", "vout_dse")
    detector = out_ct ** 2 + (NOISE_GAIN * cfa_az) ** 2
    frame = detector / 2 + 4 * (CS_OVER_CF * cs_track) ** 2 + vout_dse ** 2
    averaged = math.sqrt(frame / FRAMES_AVERAGED)
    return {"noise_frame_uv": math.sqrt(frame) * 1e6, "noise_ff": averaged / (SENSITIVITY_MV_PER_PF * 1e-3) * 1e3}


def powerup(values):
    """The first full result after a late reset against the fourth, as a share of full scale."""
    frames = need(values, "vout_frame1", "vout_frame2", "vout_frame3", "vout_frame4")
    peaks = need(values, "iref_peak", "idet_peak")
    return {
        "first_result_err_pct": percent_fs(abs(frames[1] - frames[3])),
        "iref_peak_ma": peaks[0] * 1e3,
        "idet_peak_ma": peaks[1] * 1e3,
    }


def tenframes(values):
    """Spread of vout over frames 2 to 10, which a start that left the circuit unsettled would widen."""
    frames = need(values, *(f"vout_frame{frame}" for frame in range(2, 11)))
    return {"frame_spread_uv": (max(frames) - min(frames)) * 1e6,
            "late_spread_uv": (max(frames[1:]) - min(frames[1:])) * 1e6}


BENCHES = {
    "convert": convert,
    "transfer": transfer,
    "core": core,
    "ripple": ripple,
    "baseline": baseline,
    "supply": supply,
    "drift": drift,
    "settling": settling,
    "loop": lambda values: least_margin(values, "pm_loop_", "pm_deg"),
    "dse_loop": lambda values: least_margin(values, "pm_loop_", "pm_deg"),
    "noise": noise,
    "powerup": powerup,
    "tenframes": tenframes,
    "buffer_loop": lambda values: least_margin(values, "pm_loop_ref_", "pm_ref_deg") | least_margin(values, "pm_loop_agnd_", "pm_agnd_deg"),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m alkis.figures {{{','.join(BENCHES)}}} [LOG]", file=sys.stderr)
        return 2
    if len(argv) > 1:
        log = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("alkis.figures: no log named and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](readings(log.read_text()))
    except (OSError, FigureError) as error:
        print(f"alkis.figures: {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
