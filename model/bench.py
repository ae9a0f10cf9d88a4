"""The model's command benches: block runs at the corner, the model, and the transistors' span.

python3 -m model.bench alone        block runs and the model, no full-circuit transient
python3 -m model.bench agreement    the same, then the whole front end at 0 and 2 pF beside the model
"""

import sys

from alkis import figures as transistor_figures
from alkis.figures import BANKS, FigureError
from model import blocks, budget, measure, run
from model.blocks import BlockError
from model.budget import ParameterError
from model.measure import RecordError
from model.run import ModelError


def ratio_pct(model_pct, transistor_pct):
    """How far the model's sensitivity lies from the transistors', in percent of theirs."""
    return ((1 + model_pct / 100) / (1 + transistor_pct / 100) - 1) * 100


def agreement(model, transistors):
    """Per bank and worst difference of two sets of two-point sensitivity errors."""
    found = {}
    for bank in BANKS:
        name = f"sens_err_{bank}_pct"
        if name not in model or name not in transistors:
            raise RecordError(f"no {name} from both the model and the transistors")
        found[f"sens_diff_{bank}_pct"] = ratio_pct(model[f"sens_err_{bank}_pct"], transistors[f"sens_err_{bank}_pct"])
    found["sens_diff_pct"] = measure.worst([found[f"sens_diff_{bank}_pct"] for bank in BANKS])
    return found


def two_point(frames, c16_pf):
    """The model's span from 0 to 2 pF for each bank, as the transistors' convert bench reads it."""
    measure.check_phases(frames)
    found = {}
    for bank, own in sorted(measure.by_bank(frames).items()):
        ends = {round(frame.cx * 1e12, 6): frame.vout for frame in own}
        if set(ends) != {0.0, 2.0}:
            raise RecordError(f"bank {bank} of the model's record holds Cx of {sorted(ends)} pF, not 0 and 2")
        span_mv = transistor_figures.normalised((ends[2.0] - ends[0.0]) * 1e3, c16_pf)
        found[f"sens_err_{bank}_pct"] = (span_mv / transistor_figures.FULL_SCALE_MV - 1) * 100
    if len(found) != 2:
        raise RecordError("the model's record does not hold both banks")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("alone", "agreement"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    printed = {}
    try:
        corner = blocks.Corner.from_environment()
        found, transistors = blocks.parameters(corner, blocks.span if argv[0] == "agreement" else None)
        parameters = corner.folder / "params.txt"
        blocks.write(found, parameters)
        design = budget.read_parameters(parameters)
        image = run.build(image=corner.folder / "model_tb.vvp")

        # the model over the range, and at the two ends as the transistors are read
        model = run.model_figures(parameters, image=image)
        printed |= {name: value for name, value in found.items() if not isinstance(value, str)}
        printed |= model
        if argv[0] == "agreement":
            ends = two_point(run.run_frames(parameters, run.two_banks((0.0, 2.0)), image=image), design["c16"] * 1e12)
            span = transistor_figures.two_point(transistors)
            printed |= {f"model_{name}": value for name, value in ends.items() if name.startswith("sens_err")}
            printed |= {f"transistors_{name}": value for name, value in span.items()}
            printed |= agreement(ends, span)
    except (BlockError, FigureError, ParameterError, RecordError, ModelError, OSError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
