import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "known_loops.sp"
DECKS = [ROOT / "benches" / "loop.sp", ROOT / "benches" / "dse_loop.sp"]
LINE = re.compile(r"\s*let (tv|iv|ti|loopgain) =")

# loop gain g Z/(Z + rout) of each case in known_loops.sp at 159.1549 kHz (1/(2 pi 1k 1n))
EXPECTED = {1: 5.0, 2: 8.0, 3: 10 / (1 + 1j)}


def expression(deck):
    """The deck's loop-gain lines, with the detector index dropped from its probe names."""
    lines = [line.replace("{$detector}", "") for line in deck.read_text().splitlines() if LINE.match(line)]
    return [line.strip() for line in lines]


def loop_gains(lines):
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder, "known.sp")
        text = CASE.read_text()
        deck.write_text(text.replace("* expression\n", "".join(f"  {line}\n" for line in lines)))
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice exited {run.returncode}: {run.stderr[-400:]}")
    values = {}
    for name, case, number in re.findall(r"^t_(real|imag)_(\d) = (\S+)", run.stdout, re.M):
        values.setdefault(int(case), {})[name] = float(number)
    return {case: complex(value["real"], value["imag"]) for case, value in values.items()}


class DoubleInjection(unittest.TestCase):
    def test_both_decks_share_one_expression(self):
        loop, dse = (expression(deck) for deck in DECKS)
        self.assertEqual(len(loop), 4)
        self.assertEqual(loop, dse)

    def test_known_loops(self):
        found = loop_gains(expression(DECKS[0]))
        self.assertEqual(sorted(found), sorted(EXPECTED))
        for case, value in EXPECTED.items():
            with self.subTest(case=case):
                self.assertLess(abs(found[case] - value), 1e-4 * abs(value), f"T = {found[case]}")


if __name__ == "__main__":
    unittest.main()
