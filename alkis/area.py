"""Area of the blocks that are not drawn, estimated from their devices.

Each block's figure is the sum of its devices' own areas: a MIM capacitor's plate plus its
0.6 um enclosure on every side, a transistor's gate width times its length plus 1 um of source
and drain for every finger, a resistor's body. Wiring, spacing, wells and guard rings are left
out, so a drawn block will be larger. The sequencer's figure is Yosys' cell area from Liberty.
"""

import os
import re
import sys
from functools import lru_cache
from pathlib import Path

MIM_ENCLOSURE_UM = 0.6
DIFFUSION_UM = 1.0

SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}


LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


class AreaError(ValueError):
    pass


@lru_cache(maxsize=1)
def cell_areas():
    """The standard cells' areas in um2, from the kit's Liberty."""
    path = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / LIBERTY
    try:
        text = path.read_text()
    except OSError as error:
        raise AreaError(f"can't read the standard-cell Liberty: {error}") from None
    return {name: float(area) for name, area in re.findall(r"cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{\s*area\s*:\s*([0-9.]+)", text)}


def length_um(word):
    """A SPICE length in um: 36.5u, 0.45e-6 or 1e-05."""
    match = re.fullmatch(r"([-+0-9.eE]+)([unmp]?)", word.strip())
    if not match:
        raise AreaError(f"not a length: {word!r}")
    value = float(match.group(1))
    if match.group(2):
        return value * SCALE[match.group(2)]
    return value * 1e6


def parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            name, value = word.split("=", 1)
            found[name.lower()] = value
    return found


def device_area(model, values):
    """um2 of one kit device, or None for a model that has no area of its own (wire loads)."""
    if model == "cparasitic":
        return None
    if model in ("cap_cmim", "cap_rfcmim"):
        width, length = length_um(values["w"]), length_um(values["l"])
        return (width + 2 * MIM_ENCLOSURE_UM) * (length + 2 * MIM_ENCLOSURE_UM)
    if model in ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"):
        fingers = int(float(values.get("ng", "1")))
        width, length = length_um(values["w"]), length_um(values["l"])
        return width * length + width / fingers * DIFFUSION_UM * (fingers + 1)
    if model.startswith("sg13g2_"):
        if model not in cell_areas():
            raise AreaError(f"{model} is not in the standard-cell Liberty")
        return cell_areas()[model]
    if model in ("rppd", "rhigh", "rsil"):
        return length_um(values["w"]) * length_um(values["l"])
    raise AreaError(f"no area rule for model {model}")


def read_subcircuits(text):
    """Each .subckt's instance lines, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    subcircuits, current = {}, None
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            subcircuits[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0].lower() == "x":
            subcircuits[current].append(words)
    return subcircuits


def block_area(name, subcircuits, known=None):
    """um2 of a subcircuit: its kit devices and, through them, its own subcircuits."""
    known = {} if known is None else known
    if name in known:
        return known[name]
    if name not in subcircuits:
        raise AreaError(f"no subcircuit {name}")
    total = 0.0
    for words in subcircuits[name]:
        plain = [word for word in words[1:] if "=" not in word]
        model = plain[-1]
        if model in subcircuits:
            total += block_area(model, subcircuits, known)
            continue
        area = device_area(model, parameters(words[1:]))
        if area is not None:
            total += area
    known[name] = total
    return total


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m alkis.area NETLIST... -- BLOCK...", file=sys.stderr)
        return 2
    split = argv.index("--") if "--" in argv else len(argv)
    files, blocks = argv[:split], argv[split + 1:]
    try:
        subcircuits = {}
        for path in files:
            subcircuits |= read_subcircuits(Path(path).read_text())
        for block in blocks:
            print(f"{block}_um2 = {block_area(block, subcircuits):.0f}")
    except (AreaError, OSError, KeyError, ValueError) as error:
        print(f"alkis.area: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
