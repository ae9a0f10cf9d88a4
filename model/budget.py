"""Error budget of the ALKIS output expression, term by term, from one parameter file.

python3 -m model.budget PARAMS [--at 3.0=FILE --at 3.6=FILE]
"""

import argparse
import math
import sys
from dataclasses import dataclass

from alkis.figures import CF_NOMINAL_PF, FULL_SCALE_MV, SENSITIVITY_MV_PER_PF

NUMBERS = (
    "temp_c", "vdd", "vref", "vos_ref", "vos_agnd", "vos_agcd",
    "a_det1", "a_det2", "a_dse", "cf1", "cf2", "cin1", "cin2", "cp2", "c16",
    "dse_gain", "dse_offset", "q_az1", "q_az2", "dq_az1", "dq_az2", "q_sn1", "q_sn2",
)
OPTIONAL = ("noise_v",)
POSITIVE = ("vref", "a_det1", "a_det2", "a_dse", "cf1", "cf2", "cp2", "c16", "dse_gain")

CF_NOMINAL = CF_NOMINAL_PF * 1e-12
SENSITIVITY = SENSITIVITY_MV_PER_PF * 1e-3 / 1e-12  # V/F
POINTS = (0.0, 0.5e-12, 1.0e-12, 1.5e-12, 2.0e-12)

SENSITIVITY_LIMIT_PCT = 2.0
BASELINE_LIMIT_MV = 0.5
# The baseline row takes mean and 3s of 16 samples, whose s scatters by 18 %, so the random
# part is taken 1.29 times.
SPREAD_OF_16 = 1.29
# sg13_hv_nmos with its source at 1 V and body on vss, tt, 27 C, by linear extrapolation
# of a DC sweep at 50 mV drain-source
VT_SWITCH = 0.83


class ParameterError(ValueError):
    """A parameter file is missing, garbled or incomplete."""


def parse_parameters(text, source="parameters"):
    values = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        if len(line) != 2:
            raise ParameterError(f"{source} line {number} is not 'name value': {raw.strip()!r}")
        name, word = line
        if name in values:
            raise ParameterError(f"{source} gives {name} twice")
        if name == "corner":
            values[name] = word
            continue
        try:
            value = float(word)
        except ValueError:
            raise ParameterError(f"{source} line {number}: {name} = {word!r} is not a number") from None
        if not math.isfinite(value):
            raise ParameterError(f"{source} line {number}: {name} is {word}")
        values[name] = value
    missing = [name for name in ("corner",) + NUMBERS if name not in values]
    if missing:
        raise ParameterError(f"{source} has no {', '.join(missing)}")
    bad = [name for name in POSITIVE if not values[name] > 0]
    if bad:
        raise ParameterError(f"{source}: {', '.join(bad)} must be positive")
    return values


def read_parameters(path):
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise ParameterError(f"can't read {path}: {error}") from None
    return parse_parameters(text, str(path))


def write_parameters(values, path, header=""):
    with open(path, "w") as file:
        for line in header.splitlines():
            file.write(f"# {line}\n")
        file.write(f"corner {values['corner']}\n")
        for name in NUMBERS + OPTIONAL:
            if name in values:
                file.write(f"{name} {values[name]:.9g}\n")


def ideal(corner="ideal"):
    values = {name: 0.0 for name in NUMBERS + OPTIONAL}
    values.update(corner=corner, temp_c=27.0, vdd=3.3, vref=1.0, a_det1=math.inf, a_det2=math.inf,
                  a_dse=math.inf, cf1=CF_NOMINAL, cf2=CF_NOMINAL, cp2=150e-12, c16=CF_NOMINAL,
                  dse_gain=1.0)
    return values


# output expression

def transfer(values, side, cx, step):
    """Detector output minus agcd at the end of charge transfer, for an exc step of step volts."""
    cf, cin, gain = values[f"cf{side}"], values[f"cin{side}"], values[f"a_det{side}"]
    loop_error = (1 + (values["cp2"] + cx + cin) / cf) / gain
    return -(cx * step + values[f"q_az{side}"]) / (cf * (1 + loop_error) + values[f"dq_az{side}"])


def hold_step(values, side):
    cf, cin, gain = values[f"cf{side}"], values[f"cin{side}"], values[f"a_det{side}"]
    return -values[f"q_sn{side}"] / (cf * (1 + (1 + cin / cf) / gain))


def phase_samples(values, cx):
    """out - agnd at the ends of T1 to T4: out2 in transfer and hold, then out1 in transfer and hold."""
    step = values["vref"] + values["vos_ref"]
    ground = values["vos_agcd"] - values["vos_agnd"]
    out2 = transfer(values, 2, cx, step)
    out1 = transfer(values, 1, cx, -step)
    return (ground + out2, ground + out2 + hold_step(values, 2),
            ground + out1, ground + out1 + hold_step(values, 1))


def quarter_sum(values, samples):
    t1, t2, t3, t4 = samples
    return values["dse_gain"] * (t3 + t4 - t1 - t2) / 4 + values["dse_offset"]


def output(values, cx):
    """vout - agnd in V for Cx in F."""
    return quarter_sum(values, phase_samples(values, cx))


def fit(xs, ys):
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    return slope, mean_y - slope * mean_x


def figures(values, points=POINTS):
    """Normalised sensitivity error in %, the baseline in mV and the deviation from a line in % of full scale."""
    outputs = [output(values, cx) for cx in points]
    slope, intercept = fit(points, outputs)
    scale = values["c16"] / CF_NOMINAL
    deviation = max(abs(y - (slope * x + intercept)) for x, y in zip(points, outputs))
    return {
        "sens_err_pct": (slope * scale / SENSITIVITY - 1) * 100,
        "baseline_mv": outputs[0] * 1e3,
        "inl_pct_fs": deviation * scale * 1e3 / FULL_SCALE_MV * 100,
    }


# terms

@dataclass
class Term:
    name: str
    names: tuple
    sens_allowed_pct: float = None
    baseline_allowed_mv: float = None
    note: str = ""


def cf_pair_only(design, values):
    mean = (design["cf1"] + design["cf2"]) / 2
    values["cf1"] = CF_NOMINAL * design["cf1"] / mean
    values["cf2"] = CF_NOMINAL * design["cf2"] / mean


def cf_mean_only(design, values):
    mean = (design["cf1"] + design["cf2"]) / 2
    values.update(cf1=mean, cf2=mean, c16=design["c16"])


# Allowances follow the plan's budget. Cf against the normaliser has no share there, so it
# takes the 0.6 % that the plan left unallocated.
TERMS = (
    Term("detector gain, (1 + (Cp2+Cx+Cin)/Cf)/A", ("a_det1", "a_det2", "cin1", "cin2", "cp2"), 0.3),
    Term("REF buffer offset", ("vos_ref",), 0.5),
    Term("ground offsets agnd, agcd", ("vos_agnd", "vos_agcd"), 0.0, 0.0, "cancel in the difference"),
    Term("Cf1 against Cf2", cf_pair_only, 0.1),
    Term("Cf against the 16 pF normaliser", cf_mean_only, 0.6),
    Term("DSE gain", ("dse_gain",), 0.2),
    Term("DSE offset", ("dse_offset",), None, 0.05),
    Term("auto-zero switch charge, static", ("q_az1", "q_az2"), None, 0.05),
    Term("auto-zero switch charge, signal", ("dq_az1", "dq_az2"), 0.1),
    Term("det switch charge at hold", ("q_sn1", "q_sn2"), None, 0.03),
)
NOT_MODELLED = (
    Term("settling of detector and exc", (), 0.2, None, "not in the parameters"),
    Term("auto-zero residue", (), None, 0.0, "no detector offset in the parameters"),
)
# 3 sigma of the random baseline sources other than Cf match, from the plan's budget
OTHER_RANDOM_MV = (0.18, 0.10, 0.10, 0.10)


def with_term(design, term):
    values = ideal(design["corner"])
    if callable(term.names):
        term.names(design, values)
    else:
        for name in term.names:
            values[name] = design[name]
    return values


def terms(design):
    rows = []
    for term in TERMS:
        rows.append((term, figures(with_term(design, term))))
    return rows


# sizing

def _solve(function, low, high, steps=200):
    """The root of an increasing function between low and high, by bisection."""
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def gain_needed(design, limit_pct=SENSITIVITY_LIMIT_PCT):
    """The least detector gain (both op-amps) that keeps the sensitivity error within limit_pct, or None."""

    def error(log_gain):
        values = dict(design, a_det1=10 ** log_gain, a_det2=10 ** log_gain)
        return figures(values)["sens_err_pct"]

    ceiling = error(15)
    if abs(ceiling) > limit_pct:
        return None
    return 10 ** _solve(lambda log_gain: error(log_gain) + limit_pct, 0.0, 15.0)


def baseline_slope_to_cf_match(design):
    """Baseline change in mV per unit of (Cf1 - Cf2)/Cf, at the design's mean Cf."""
    mean = (design["cf1"] + design["cf2"]) / 2
    delta = 1e-4

    def baseline(share):
        return figures(dict(design, cf1=mean * (1 + share / 2), cf2=mean * (1 - share / 2)))["baseline_mv"]

    return (baseline(delta) - baseline(-delta)) / (2 * delta)


def cf_match_needed(design, limit_mv=BASELINE_LIMIT_MV):
    """3 sigma of (Cf1 - Cf2)/Cf that the baseline allows: alone, and beside the other random terms."""
    mean_mv = abs(figures(design)["baseline_mv"])
    slope = abs(baseline_slope_to_cf_match(design))
    if slope == 0:
        return math.inf, math.inf
    alone = max(limit_mv - mean_mv, 0.0) / slope
    room = (limit_mv - mean_mv) / SPREAD_OF_16
    others = math.sqrt(sum(value ** 2 for value in OTHER_RANDOM_MV))
    beside = math.sqrt(room ** 2 - others ** 2) / slope if room > others else 0.0
    return alone, beside


def at_supply(design, vdd):
    """The design's switch charges scaled to another supply by the gate overdrive of the switches."""
    scale = (vdd - design["vref"] - VT_SWITCH) / (design["vdd"] - design["vref"] - VT_SWITCH)
    values = dict(design, vdd=vdd)
    for name in ("q_az1", "q_az2", "dq_az1", "dq_az2", "q_sn1", "q_sn2"):
        values[name] = design[name] * scale
    return values


def injection_allowed(values, limit_mv=BASELINE_LIMIT_MV):
    """The range of q_az1 - q_az2, common part held, that keeps the baseline within limit_mv."""
    common = (values["q_az1"] + values["q_az2"]) / 2

    def baseline(difference):
        return figures(dict(values, q_az1=common + difference / 2, q_az2=common - difference / 2))["baseline_mv"]

    at_zero = baseline(0.0)
    slope = (baseline(1e-15) - baseline(-1e-15)) / 2e-15
    bounds = sorted(((-limit_mv - at_zero) / slope, (limit_mv - at_zero) / slope))
    return bounds[0], bounds[1], values["q_az1"] - values["q_az2"]


# table

def _number(value, digits=3):
    return "" if value is None else f"{value:+.{digits}f}"


def _allowance(value):
    return "" if value is None else f"{value:.2f}"


def _within(value, allowed):
    if allowed is None or value is None:
        return ""
    return "yes" if abs(value) <= allowed + 1e-12 else "NO"


def report(design, supplies=None, source=None):
    lines = []
    total = figures(design)
    rows = terms(design)
    lines.append(f"ALKIS error budget, corner {design['corner']}, {design['temp_c']:g} C, vdd {design['vdd']:g} V"
                 + (f", from {source}" if source else ""))
    lines.append("")
    header = f"{'term':42} {'sens err %':>10} {'allowed %':>9} {'ok':>3}   {'baseline mV':>11} {'allowed mV':>10} {'ok':>3}"
    lines.append(header)
    lines.append("-" * len(header))
    for term, result in rows:
        sens = result["sens_err_pct"]
        base = result["baseline_mv"]
        lines.append(f"{term.name:42} {_number(sens):>10} {_allowance(term.sens_allowed_pct):>9} "
                     f"{_within(sens, term.sens_allowed_pct):>3}   {_number(base, 4):>11} "
                     f"{_allowance(term.baseline_allowed_mv):>10} {_within(base, term.baseline_allowed_mv):>3}"
                     + (f"  {term.note}" if term.note else ""))
    for term in NOT_MODELLED:
        lines.append(f"{term.name:42} {'':>10} {_allowance(term.sens_allowed_pct):>9} {'':>3}   {'':>11} "
                     f"{_allowance(term.baseline_allowed_mv):>10} {'':>3}  {term.note}")
    lines.append("-" * len(header))
    lines.append(f"{'sum of the terms':42} {sum(r['sens_err_pct'] for _, r in rows):+10.3f} {'':>9} {'':>3}   "
                 f"{sum(r['baseline_mv'] for _, r in rows):+11.4f}")
    lines.append(f"{'all together (the row)':42} {total['sens_err_pct']:+10.3f} {SENSITIVITY_LIMIT_PCT:9.2f} "
                 f"{_within(total['sens_err_pct'], SENSITIVITY_LIMIT_PCT):>3}   {total['baseline_mv']:+11.4f} "
                 f"{BASELINE_LIMIT_MV:10.2f} {_within(total['baseline_mv'], BASELINE_LIMIT_MV):>3}")
    lines.append(f"deviation from a line {total['inl_pct_fs']:.5f} % of full scale")
    lines.append("")
    lines.append(f"grounds: agnd {design['vos_agnd'] * 1e3:+.3f} mV and agcd {design['vos_agcd'] * 1e3:+.3f} mV from vref, "
                 f"so the detectors' outputs sit {(design['vos_agcd'] - design['vos_agnd']) * 1e3:+.3f} mV from agnd")
    lines.append(f"DSE op-amp gain {design['a_dse']:.4g} (its error is inside dse_gain)")
    lines.append("")
    lines.append("sizing")
    gain = gain_needed(design)
    least = min(design["a_det1"], design["a_det2"])
    if gain is None:
        lines.append("  detector gain for the sensitivity row: none is enough, the other terms exceed 2 %")
    else:
        lines.append(f"  detector gain for the sensitivity row (2 %): {gain:.4g} ({20 * math.log10(gain):.1f} dB), "
                     f"design {least:.4g} ({20 * math.log10(least):.1f} dB)")
    share = gain_needed(with_term(design, TERMS[0]), TERMS[0].sens_allowed_pct)
    if share is not None:
        lines.append(f"  detector gain for its own 0.3 % share: {share:.4g} ({20 * math.log10(share):.1f} dB)")
    alone, beside = cf_match_needed(design)
    mismatch = (design["cf1"] - design["cf2"]) / ((design["cf1"] + design["cf2"]) / 2)
    lines.append(f"  Cf match for the baseline row (0.5 mV, mean + 3 sigma): 3 sigma of (Cf1-Cf2)/Cf up to "
                 f"{alone * 100:.3g} % alone, {beside * 100:.3g} % beside the other random terms "
                 f"(design {mismatch * 100:+.3f} %)")
    lines.append(f"  baseline per % of Cf mismatch: {baseline_slope_to_cf_match(design) / 100 * 1e3:+.3f} uV")
    supplies = supplies or {}
    for vdd in (3.0, 3.6):
        values = supplies.get(vdd)
        how = "from its own parameter file"
        if values is None:
            values = at_supply(design, vdd)
            how = f"charges scaled from {design['vdd']:g} V by the switch overdrive"
        low, high, difference = injection_allowed(values)
        lines.append(f"  q_az1 - q_az2 allowed at {vdd:g} V: {low * 1e15:+.2f} to {high * 1e15:+.2f} fC, "
                     f"design {difference * 1e15:+.3f} fC ({how})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.budget", description="ALKIS error budget")
    parser.add_argument("parameters")
    parser.add_argument("--at", action="append", default=[], metavar="VDD=FILE",
                        help="parameters at 3.0 or 3.6 V for the injection allowance")
    args = parser.parse_args(argv)
    try:
        design = read_parameters(args.parameters)
        supplies = {}
        for item in args.at:
            vdd, _, path = item.partition("=")
            supplies[float(vdd)] = read_parameters(path)
    except (ParameterError, ValueError) as error:
        print(f"model.budget: {error}", file=sys.stderr)
        return 1
    print(report(design, supplies, args.parameters))
    return 0


if __name__ == "__main__":
    sys.exit(main())
