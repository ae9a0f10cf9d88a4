"""Block runs at one corner that give the model its parameters.

The runs take reltol 3e-4 from the configuration. Against 3e-5, at tt on the same circuit, it
moved model_sensitivity by 0.007 % (limit 2 %) and, in the model bench with the whole front end
beside the block runs, model_agreement by 0.017 % (limit 0.5 %).
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from alkis.figures import NOISE_GAIN, FigureError, need, readings
from model import budget

ROOT = Path(__file__).resolve().parent.parent

# cells that signoff supplies in $SIGNOFF_NETLIST; a deck's own copies of them are dropped
CELL_NETLISTS = re.compile(r"build/xschem/\w+\.spice")

STRAY_PF = 150.0          # Cp2 of benches/electrodes.spice
DET_WIRE_PF = 0.2         # wire load on det in spice/alkis_frontend.spice
BIAS_UA = 10.0            # iout1 and iout2 of the bias cell, the detectors' op-amps
LEVEL_STEP = 0.125        # second level of the switch and DSE runs, V
LEVEL_AT, LEVEL_END = "13.5u", "13.51u"  # the step, in T1 of frame 4 after frame 3 has been sampled


class BlockError(RuntimeError):
    pass


def inline(path, seen=None):
    """A deck's text with its relative includes expanded and the signoff cells left out."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return ""
    seen.add(path)
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not match.group(1).startswith("/"):
            target = (path.parent / match.group(1)).resolve()
            if CELL_NETLISTS.search(str(target.relative_to(ROOT))):
                continue
            lines.append(f"* from {target.relative_to(ROOT)}")
            lines.append(inline(target, seen))
            continue
        lines.append(line)
    return "\n".join(lines)


class Corner:
    """The header, cells and folder of one corner, from signoff's environment."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header).read_text()
        self.netlist = Path(netlist).read_text()
        self.folder.mkdir(parents=True, exist_ok=True)

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise BlockError(f"not run by signoff: {', '.join(missing)} unset")
        return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    def run(self, name, circuit, control):
        """Run one deck with ngspice in the corner's folder and return what it printed."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(
            f"ALKIS model block run: {name}\n{self.header}\n{self.netlist}\n{circuit}\n"
            f".control\nset num_threads=1\nset numdgt=10\n{control}\n.endc\n.end\n"
        )
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BlockError(f"{name}: ngspice exit status {result.returncode}, see {log}")
        errors = [line for line in log.read_text().splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
        if errors:
            raise BlockError(f"{name}: {errors[0].strip()}")
        return readings(log.read_text())


# supplies, reference and bias with its started state, as in the front end
SUPPLIES = """
.options rshunt=1e12
vdd vdd 0 {vdd}
vrefsrc vref_s 0 {vref}
rrefsrc vref_s vref 1k
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 bias
.nodeset v(xbias.vn)=0.714 v(xbias.vc)=1.533 v(xbias.vp)=2.268
"""


def amplifiers(corner):
    """Buffer offsets at DC and the op-amps' open-loop gain at 1 Hz, each on its own bias output."""
    circuit = SUPPLIES + """
* buffers on their loads
xref vdd 0 vref ref ib4 ota_buffer
xagnd vdd 0 vref agnd ib5 ota_buffer
xagcd vdd 0 vref agcd ib6 ota_buffer
xdec agnd 0 decoupling_agnd
xdeccd agcd 0 decoupling_agcd

* op-amps at unity gain, a series source in the loop: A = |v(out)/v(inn)| at 1 Hz
vin1 inn1 out1 dc 0 ac 1
xdet1 vdd 0 agcd inn1 out1 ib1 0 ota_miller
vin2 inn2 out2 dc 0 ac 1
xdet2 vdd 0 agcd inn2 out2 ib2 0 ota_miller
vin3 inn3 out3 dc 0 ac 1
xdse vdd 0 agnd inn3 out3 ib3 vdd ota_miller
.nodeset v(out1)={vref} v(out2)={vref} v(out3)={vref}
""" + inline(ROOT / "spice/decoupling.spice")
    control = """
op
let vos_ref = v(ref) - v(vref)
let vos_agnd = v(agnd) - v(vref)
let vos_agcd = v(agcd) - v(vref)
let out_det1 = v(out1)
let out_dse = v(out3)
print vos_ref vos_agnd vos_agcd out_det1 out_dse
ac lin 1 1 1
let a_det1 = mag(v(out1))/mag(v(inn1))
let a_det2 = mag(v(out2))/mag(v(inn2))
let a_dse = mag(v(out3))/mag(v(inn3))
print a_det1 a_det2 a_dse
"""
    values = corner.run("amplifiers", circuit, control)
    names = ("vos_ref", "vos_agnd", "vos_agcd", "a_det1", "a_det2", "a_dse")
    return dict(zip(names, need(values, *names)))


def capacitors(corner):
    """Cf of each detector as extracted, the rest of each input node, det's own share, and a lone 16 pF."""
    circuit = f"""
.options rshunt=1e12
.param sn1=1 sn2=0 co1=1 co2=0 drive1=1 drive2=0 drivedet=0
vdd vdd 0 {{vdd}}
vag agcd 0 {{vref}}
iib1 ib1 0 {BIAS_UA}u
iib2 ib2 0 {BIAS_UA}u
vsn1 gsn1 0 {{sn1*vdd}}
vsn2 gsn2 0 {{sn2*vdd}}
vco1 gco1 0 {{co1*vdd}}
vco2 gco2 0 {{co2*vdd}}

* Cf's output plate driven through its co switch, det held, so i(vdet) is the charge path of a transfer
vo1 outf1 0 dc {{vref}} ac {{drive1}}
vo2 outf2 0 dc {{vref}} ac {{drive2}}
vdet det 0 dc {{vref}} ac {{drivedet}}
xcore vdd 0 agcd det ib1 ib2 0 0 gco1 gsn1 0 0 gco2 gsn2 out1 outf1 out2 outf2 cfa1 cfa2 alkis_core

* the unit geometry, eight in parallel
v16 c16 0 dc 0 ac 1
""" + "\n".join(f"xc16_{unit} c16 0 cap_cmim w=36.5u l=36.5u" for unit in range(1, 9))
    # each reading: the switches and drives that change from the one before
    steps = (
        ("cf1", {}),
        ("cf2", {"sn1": 0, "sn2": 1, "co1": 0, "co2": 1, "drive1": 0, "drive2": 1}),
        ("node2", {"drive2": 0, "drivedet": 1}),
        ("node1", {"sn1": 1, "sn2": 0, "co1": 1, "co2": 0}),
        ("det_off", {"sn1": 0}),
    )
    control = ["let w = 2*pi*1e4"]
    for name, changes in steps:
        control += [f"alterparam {parameter}={value}" for parameter, value in changes.items()]
        control += ["reset"] if changes else []
        control += ["ac lin 1 1e4 1e4", f"let {name} = abs(imag(i(vdet)))/w", f"print {name}"]
    control += ["let c16 = abs(imag(i(v16)))/w", "print c16"]
    control = "\n".join(control)
    values = corner.run("capacitors", circuit, control)
    cf1, cf2, c16, node1, node2, det_off = need(values, "cf1", "cf2", "c16", "node1", "node2", "det_off")
    return {
        "cf1": cf1,
        "cf2": cf2,
        "cin1": node1 - cf1 - det_off,
        "cin2": node2 - cf2 - det_off,
        "cp2": (STRAY_PF + DET_WIRE_PF) * 1e-12 + det_off,
        "c16": c16,
    }


# sequencer and clocks of the full-circuit benches, on the kit's standard cells
STDCELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SEQUENCER = f"""
.include {STDCELLS}
vddl vddl 0 {{vddl}}
.param tphase=1u
rphi1 phi1_s phi1 50
rphi2 phi2_s phi2 50
rrst rst_s rst_n 50
xseq vddl 0 phi1 phi2 rst_n fb1 fb2 sn eh dz drive trk1 trk2 trk3 trk4 sel tra trb
+ smpa1 smpa2 smpa3 smpa4 smpb1 smpb2 smpb3 smpb4 sequencer
"""


def switches(corner, vref):
    """Output steps of each detector at the ends of auto-zero and of transfer, its ground at two levels.

    The detectors run their own phases on the electrodes with Cx = 0. In frame 3, CD2 auto-zeroes
    in T4 of frame 2, transfers in T1 and holds in T2, and CD1 auto-zeroes in T2, transfers in T3 and
    holds in T4. The ground steps up in T1 of frame 4, and frame 5 is read again.
    """
    circuit = SEQUENCER + inline(ROOT / "build/sequencer.spice") + inline(ROOT / "benches/clocks.spice") + f"""
vdd vdd 0 {{vdd}}
vag agcd 0 pwl(0 {{vref}} {LEVEL_AT} {{vref}} {LEVEL_END} {{vref+{LEVEL_STEP}}})
iib1 ib1 0 {BIAS_UA}u
iib2 ib2 0 {BIAS_UA}u
xlfb1 vddl vdd 0 fb1 gfb1 level_shifter_critical_single
xlfb2 vddl vdd 0 fb2 gfb2 level_shifter_critical_single
xlaz1 vddl vdd 0 trk2 gca1 gco1 level_shifter
xlaz2 vddl vdd 0 dz gca2 gco2 level_shifter
xlsn vddl vdd 0 sn gsn1 gsn2 level_shifter
xcore vdd 0 agcd det ib1 ib2 gfb1 gca1 gco1 gsn1 gfb2 gca2 gco2 gsn2 out1 out1 out2 out2 cfa1 cfa2 alkis_core
xel exc det electrodes cx=0
vexc exc 0 0
* the sampling capacitors that track each output
cl1 out1 0 2p
cl2 out2 0 2p
""" + inline(ROOT / "benches/electrodes.spice")
    control = ["optran 1 1 1 10n 20u 0", "save v(out1) v(out2)", "tran 10n 21u 0 10n"]
    for level, start in ((0, 8), (1, 16)):
        for name, detector, at in (("az2", 2, 0.99), ("ct2", 2, 1.99), ("hd2", 2, 2.99),
                                   ("az1", 1, 2.99), ("ct1", 1, 3.99), ("hd1", 1, 4.99)):
            control.append(f"meas tran {name}_{level} find v(out{detector}) at={start + at:g}u")
    values = corner.run("switches", circuit, "\n".join(control))
    steps = {}
    for detector in (1, 2):
        for level in (0, 1):
            az, ct, hd = need(values, f"az{detector}_{level}", f"ct{detector}_{level}", f"hd{detector}_{level}")
            steps[f"az{detector}_{level}"] = ct - az
            steps[f"sn{detector}_{level}"] = hd - ct
    return steps


def charges(steps, cf1, cf2):
    """Switch charges from the output steps: a charge q on the input moves the output by -q/Cf."""
    found = {}
    for detector, cf in ((1, cf1), (2, cf2)):
        low, high = -cf * steps[f"az{detector}_0"], -cf * steps[f"az{detector}_1"]
        found[f"q_az{detector}"] = low
        found[f"dq_az{detector}"] = (high - low) / LEVEL_STEP
        found[f"q_sn{detector}"] = -cf * steps[f"sn{detector}_0"]
    return found


def dse(corner):
    """The DSE's gain and offset, its inputs held at two levels about the ground, from rst_n."""
    shifters = inline(ROOT / "spice/alkis_frontend.spice")
    keep = [line for line in shifters.splitlines() if re.match(r"x(ldz|lout|ls[ab]\d|laz[12]|lt\d|lsel|ltr[ab])\s", line)]
    if len(keep) != 18:
        raise BlockError(f"dse: found {len(keep)} of the DSE's 18 level shifters in spice/alkis_frontend.spice")
    circuit = SEQUENCER + inline(ROOT / "build/sequencer.spice") + inline(ROOT / "benches/clocks.spice") + """
xagnd vdd 0 vref agnd ib5 ota_buffer
xdec agnd 0 decoupling_agnd
* KLU as the linear solver, as in the full-circuit benches
.options klu
""" + SUPPLIES + "\n".join(line.replace(" vss ", " 0 ") for line in keep) + f"""
* the detectors' outputs, each level about the ground and behind 50 ohm
.param level=0
vo1 out1_s agnd {{level}}
ro1 out1_s out1 50
vo2 out2_s agnd {{-level}}
ro2 out2_s out2 50
xdse vdd 0 agnd out1 out2 vout dao dao ib3 gdz gout goutb gca2 gco2 gt1 gca1 gt3 gt4 gsela gselb gtra gtrb
+ gsa1 gsa2 gsa3 gsa4 gsb1 gsb2 gsb3 gsb4 dse
cload vout 0 10p
rload vout 0 1T
""" + inline(ROOT / "spice/dse.spice") + inline(ROOT / "spice/decoupling.spice")
    # Both levels are read in frames 1 and 2, each in a run of its own from rst_n, as the
    # full-circuit benches read vout.
    control = """
optran 1 1 1 10n 20u 0
save v(vout) v(agnd)
foreach level 0 1
  if $level = 1
    alterparam level=%g
    reset
  end
  tran 20n 12u 0 20n
  let vdiff = v(vout) - v(agnd)
  meas tran vout_a_$level find vdiff at=7.99u
  meas tran vout_b_$level find vdiff at=11.99u
end
""" % LEVEL_STEP
    values = corner.run("dse", circuit, control)
    low = need(values, "vout_a_0", "vout_b_0")
    high = need(values, "vout_a_1", "vout_b_1")
    gains = [(h - l) / LEVEL_STEP for h, l in zip(high, low)]
    return {"dse_gain": sum(gains) / 2, "dse_offset": sum(low) / 2}


def bench_deck(name):
    """A bench deck of benches/ as circuit and control, without its title line and signoff's cells."""
    circuit = inline(ROOT / "benches" / f"{name}.sp").split("\n", 1)[1].split(".control", 1)
    if len(circuit) != 2:
        raise BlockError(f"benches/{name}.sp has no .control section")
    return circuit[0], circuit[1].rsplit(".endc", 1)[0]


def noise(corner):
    """rms noise of one charge transfer at a detector output, from the noise bench's .noise runs."""
    values = corner.run("noise", *bench_deck("noise"))
    out_ct, cfa_az = need(values, "out_ct", "cfa_az")
    return {"noise_v": math.sqrt(out_ct ** 2 + (NOISE_GAIN * cfa_az) ** 2)}


def span(corner):
    """The transistors' span from Cx = 0 to 2 pF: the convert bench on the whole front end."""
    circuit, control = bench_deck("convert")
    return corner.run("span", f".include {STDCELLS}\n{circuit}", control)


def parameters(corner, also=None):
    """Every parameter of the corner. The block runs go side by side, one ngspice thread each, with
    also(corner) beside them when given; its result comes back as the second value."""
    environment = os.environ
    found = {
        "corner": environment.get("SIGNOFF_CORNER", "unnamed"),
        "temp_c": float(environment.get("SIGNOFF_TEMP", "nan")),
        "vdd": float(environment.get("SIGNOFF_VDD", "nan")),
        "vref": float(environment.get("SIGNOFF_VREF", "nan")),
    }
    for name in ("temp_c", "vdd", "vref"):
        if math.isnan(found[name]):
            raise BlockError(f"the corner gives no {name}")
    with ThreadPoolExecutor(max_workers=6) as pool:
        runs = {
            "amplifiers": pool.submit(amplifiers, corner),
            "capacitors": pool.submit(capacitors, corner),
            "switches": pool.submit(switches, corner, found["vref"]),
            "dse": pool.submit(dse, corner),
            "noise": pool.submit(noise, corner),
        }
        extra = pool.submit(also, corner) if also else None
        results = {name: run.result() for name, run in runs.items()}
        extra = extra.result() if extra else None
    found |= results["amplifiers"]
    found |= results["capacitors"]
    found |= charges(results["switches"], found["cf1"], found["cf2"])
    found |= results["dse"]
    found |= results["noise"]
    return found, extra


def write(found, path):
    unknown = set(found) - {"corner", *budget.NUMBERS, *budget.OPTIONAL}
    if unknown:
        raise BlockError(f"parameters that the model does not read: {', '.join(sorted(unknown))}")
    budget.write_parameters(found, path, header="model parameters from the block runs of model/blocks.py")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=None, help="parameter file (default: params.txt in SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        found, _ = parameters(corner)
        write(found, arguments.out or corner.folder / "params.txt")
    except (BlockError, FigureError, OSError) as error:
        print(f"model.blocks: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if not isinstance(value, str):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
