import os
import tempfile
import unittest
from pathlib import Path

from model import budget, measure, run
from model.measure import RecordError
from model.run import ModelError

CASES = Path(__file__).resolve().parent / "cases"
DEVELOPMENT = CASES / "params_dev_tt27.txt"
POINTS_PF = (0.0, 0.5, 1.0, 1.5, 2.0)


class Model(unittest.TestCase):
    """The model runs in Icarus; without iverilog and vvp these tests fail rather than skip."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def parameters(self, values, name="parameters.txt"):
        path = Path(self.folder.name) / name
        budget.write_parameters(values, path)
        return path

    def ideal(self, **changes):
        values = budget.ideal()
        values.update(a_det1=1e30, a_det2=1e30, a_dse=1e30)
        values.update(changes)
        return self.parameters(values)

    def test_follows_the_budget_frame_by_frame(self):
        design = budget.read_parameters(DEVELOPMENT)
        frames = run.run_frames(DEVELOPMENT, run.two_banks(POINTS_PF))
        self.assertEqual(len(frames), 2 * len(POINTS_PF))
        for frame in frames:
            self.assertAlmostEqual(frame.vout, budget.output(design, frame.cx), delta=1e-9)
            for got, expected in zip(frame.samples, budget.phase_samples(design, frame.cx)):
                self.assertAlmostEqual(got, expected, delta=1e-9)

    def test_ideal_parameters_give_62_5_and_no_baseline(self):
        figures = run.model_figures(self.ideal())
        self.assertAlmostEqual(figures["sens_err_pct"], 0.0, places=5)
        self.assertAlmostEqual(figures["baseline_mv"], 0.0, places=9)

    def test_halved_cf_doubles_the_sensitivity(self):
        figures = run.model_figures(self.ideal(cf1=8e-12, cf2=8e-12))
        self.assertAlmostEqual(figures["sens_err_pct"], 100.0, places=4)

    def test_ref_offset_of_5_mv_gives_half_a_percent(self):
        figures = run.model_figures(self.ideal(vos_ref=5e-3))
        self.assertAlmostEqual(figures["sens_err_pct"], 0.5, places=5)

    def test_banks_alternate(self):
        frames = run.run_frames(DEVELOPMENT, [1e-12] * 4)
        self.assertEqual([frame.bank for frame in frames], ["a", "b", "a", "b"])

    def test_noise_is_repeatable_and_seeded(self):
        first = run.run_frames(DEVELOPMENT, [1e-12] * 50, noise=True, seed=3)
        again = run.run_frames(DEVELOPMENT, [1e-12] * 50, noise=True, seed=3)
        other = run.run_frames(DEVELOPMENT, [1e-12] * 50, noise=True, seed=4)
        self.assertEqual([frame.vout for frame in first], [frame.vout for frame in again])
        self.assertNotEqual([frame.vout for frame in first], [frame.vout for frame in other])
        self.assertGreater(measure.spread(frame.vout for frame in first)["std"], 10e-6)

    def test_sequencer_with_t2_and_t4_tracking_swapped_is_caught(self):
        source = (run.ROOT / "rtl" / "sequencer.sv").read_text()
        swapped = source.replace("assign trk  = {t4, t3, t2, t1};", "assign trk  = {t2, t3, t4, t1};")
        self.assertNotEqual(source, swapped)
        path = Path(self.folder.name) / "sequencer.sv"
        path.write_text(swapped)
        image = run.build((path,) + run.SOURCES[1:], Path(self.folder.name) / "swapped.vvp")
        frames = run.run_frames(DEVELOPMENT, run.two_banks(POINTS_PF), image=image)
        try:
            figures = measure.transfer_figures(frames, 16.03)
        except RecordError:
            return
        self.assertGreater(abs(figures["sens_err_pct"]), 10.0)

    def test_missing_parameter_file_fails(self):
        with self.assertRaises(ModelError):
            run.run_frames(CASES / "no_such_file.txt", [0.0, 1e-12])

    def test_garbled_parameter_file_fails(self):
        text = DEVELOPMENT.read_text().replace("cf2 16.03e-12", "cf2 16.03e-12pF")
        path = Path(self.folder.name) / "garbled.txt"
        path.write_text(text)
        with self.assertRaises(ModelError):
            run.run_frames(path, [0.0, 1e-12])

    def test_parameter_file_without_a_name_fails(self):
        text = "\n".join(line for line in DEVELOPMENT.read_text().splitlines() if not line.startswith("q_sn2"))
        path = Path(self.folder.name) / "short.txt"
        path.write_text(text)
        with self.assertRaises(ModelError):
            run.run_frames(path, [0.0, 1e-12])


class Interpolation(unittest.TestCase):
    def test_linear_between_the_nearest_files(self):
        sets = [budget.read_parameters(CASES / name) for name in
                ("params_dev_ttm40.txt", "params_dev_tt27.txt", "params_dev_tt105.txt")]
        middle = run.interpolate(sets, 66.0)
        self.assertAlmostEqual(middle["q_az1"], (sets[1]["q_az1"] + sets[2]["q_az1"]) / 2, places=25)
        self.assertEqual(run.interpolate(sets, 27.0)["a_det1"], sets[1]["a_det1"])

    def test_outside_the_files_fails(self):
        sets = [budget.read_parameters(CASES / "params_dev_tt27.txt"), budget.read_parameters(CASES / "params_dev_tt105.txt")]
        with self.assertRaises(budget.ParameterError):
            run.interpolate(sets, -40.0)

    def test_mixed_corners_fail(self):
        first = budget.read_parameters(CASES / "params_dev_tt27.txt")
        second = dict(budget.read_parameters(CASES / "params_dev_tt105.txt"), corner="ff")
        with self.assertRaises(budget.ParameterError):
            run.interpolate([first, second], 60.0)


if __name__ == "__main__":
    unittest.main()
