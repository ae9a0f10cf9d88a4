"""Merges the fingers of the extracted core back into the kit's multi-finger devices.

python3 layout/merge_fingers.py EXTRACTED MERGED

Magic extracts every gate finger as a MOSFET of its own, so the core's 66 transistors arrive as
494, and the full-circuit transients spend most of their time evaluating them. Fingers that share
model, length, gate, bulk and the same pair of source and drain nets become one device with the
summed width, junction areas and perimeters and ng set to their count, the form of the schematic.
Shorted dummies (a MOSFET with all four terminals, or a capacitor with both plates, on one net)
are left out, as LVS leaves them out. Every other line, the parasitic capacitors among them, is
written unchanged.
"""
import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_NUMBER = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")


class NetlistError(ValueError):
    """A line that the merge can't read."""


def value(text):
    match = _NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SCALE[match[2]]


def parse_device(fields):
    """Terminals, model and parameters of an instance line split into words."""
    names = [word for word in fields[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in fields[1:] if "=" in word)
    return names[:-1], names[-1], params


def merge(lines):
    out = []
    groups = {}
    for line in lines:
        fields = line.split()
        if not fields or not fields[0][0] in "Xx":
            out.append(line)
            continue
        nets, model, params = parse_device(fields)
        if model in MOS_MODELS:
            if len(nets) != 4:
                raise NetlistError(f"a MOSFET needs four terminals: {line}")
            drain, gate, source, bulk = nets
            if drain == gate == source == bulk:
                continue
            key = (model, params.get("l"), gate, bulk, frozenset((drain, source)))
            if key in groups:
                group = groups[key]
                # a finger drawn the other way round has its drain on the group's source
                swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"} if drain != group["nets"][0] else {}
                for name in SUMMED:
                    group[swap.get(name, name)] += value(params.get(name, "0"))
                group["ng"] += int(value(params.get("ng", "1")))
                continue
            group = {name: value(params.get(name, "0")) for name in SUMMED}
            group.update(ng=int(value(params.get("ng", "1"))), first=fields[0], nets=nets, model=model, params=params)
            groups[key] = group
            out.append(group)
            continue
        if model == "cap_cmim" and len(nets) == 2 and nets[0] == nets[1]:
            continue
        out.append(line)
    return [entry if isinstance(entry, str) else device_line(entry) for entry in out]


def device_line(group):
    params = dict(group["params"])
    for name in SUMMED:
        if name in params or name == "w":
            params[name] = f"{group[name]:.6g}"
    params["ng"] = str(group["ng"])
    words = [group["first"], *group["nets"], group["model"]] + [f"{name}={text}" for name, text in params.items()]
    return " ".join(words)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as source:
            lines = source.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{argv[1]} holds no subcircuit")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as target:
        target.write("* fingers merged by layout/merge_fingers.py\n" + "\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
