import tempfile
import unittest
from pathlib import Path

from alkis import plots
from alkis.figures import FigureError

# the reference reads 16 pF: 100 pF x 0.16 V / 1 V
REFERENCE = "cref16_vs = 0.16\ncref16_vc = 1.0\n"


def transfer_log(slope_mv_per_pf, bow_mv=0.0):
    lines = [REFERENCE]
    for step, cx in enumerate((0.0, 0.5, 1.0, 1.5, 2.0)):
        value = (slope_mv_per_pf * cx + bow_mv * cx * (2 - cx)) * 1e-3
        lines += [f"vstep{step}_a = {value}\n", f"vstep{step}_b = {value}\n"]
    return "".join(lines)


class Plots(unittest.TestCase):
    def write(self, folder, name, text):
        path = Path(folder) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path

    def test_transfer_points_and_straight_line(self):
        with tempfile.TemporaryDirectory() as folder:
            xs, banks = plots.transfer_points(self.write(folder, "run.log", transfer_log(62.5)))
        self.assertAlmostEqual(banks["a"][-1], 125.0)
        self.assertTrue(all(abs(value) < 1e-9 for value in plots.deviations(xs, banks["a"])))

    def test_halved_slope_shows(self):
        with tempfile.TemporaryDirectory() as folder:
            _, banks = plots.transfer_points(self.write(folder, "run.log", transfer_log(31.25)))
        self.assertAlmostEqual(banks["b"][-1], 62.5)

    def test_bow_shows_as_deviation(self):
        with tempfile.TemporaryDirectory() as folder:
            xs, banks = plots.transfer_points(self.write(folder, "run.log", transfer_log(62.5, bow_mv=1.0)))
        self.assertGreater(max(abs(value) for value in plots.deviations(xs, banks["a"])), 0.3)

    def test_missing_point_fails(self):
        text = transfer_log(62.5).replace("vstep4_b", "vstepx_b")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FigureError):
                plots.transfer_points(self.write(folder, "run.log", text))

    def test_baseline_samples_of_every_run(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "spec/baseline/tt_sample_1/run.log", "vout0_a = 1e-4\nvout0_b = -2e-4\n")
            self.write(folder, "spec/baseline/tt_sample_2/run.log", "vout0_a = 3e-4\nvout0_b = 0\n")
            self.write(folder, "spec/baseline/ff_hot_sample_1/run.log", "vout0_a = 9e-4\nvout0_b = 9e-4\n")
            samples = plots.baseline_samples(folder, "tt")
        self.assertEqual(sorted(samples), [-0.2, 0.0, 0.1, 0.3])

    def test_no_baseline_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FigureError):
                plots.baseline_samples(folder, "tt")


if __name__ == "__main__":
    unittest.main()
