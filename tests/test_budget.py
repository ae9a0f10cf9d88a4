import math
import os
import tempfile
import unittest

from model import budget
from model.budget import ParameterError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
DEVELOPMENT = os.path.join(CASES, "params_dev_tt27.txt")


def text_of(values):
    lines = [f"corner {values['corner']}"]
    lines += [f"{name} {values[name]!r}" for name in budget.NUMBERS]
    return "\n".join(lines) + "\n"


class Expression(unittest.TestCase):
    def test_ideal_is_exactly_62_5_mv_per_pf_and_no_baseline(self):
        values = budget.ideal()
        self.assertAlmostEqual(budget.output(values, 1e-12), 62.5e-3, delta=1e-15)
        self.assertEqual(budget.output(values, 0.0), 0.0)
        figures = budget.figures(values)
        self.assertAlmostEqual(figures["sens_err_pct"], 0.0, places=10)
        self.assertEqual(figures["baseline_mv"], 0.0)

    def test_halved_cf_doubles_the_sensitivity(self):
        values = budget.ideal()
        values.update(cf1=8e-12, cf2=8e-12)
        self.assertAlmostEqual(budget.figures(values)["sens_err_pct"], 100.0, places=9)

    def test_normaliser_follows_a_cap_that_is_high_at_its_corner(self):
        values = budget.ideal()
        values.update(cf1=17.6e-12, cf2=17.6e-12, c16=17.6e-12)
        self.assertAlmostEqual(budget.figures(values)["sens_err_pct"], 0.0, places=9)

    def test_ref_offset_of_5_mv_gives_half_a_percent(self):
        values = dict(budget.ideal(), vos_ref=5e-3)
        self.assertAlmostEqual(budget.figures(values)["sens_err_pct"], 0.5, places=9)

    def test_ground_offsets_cancel(self):
        values = dict(budget.ideal(), vos_agnd=3e-3, vos_agcd=-2e-3)
        figures = budget.figures(values)
        self.assertAlmostEqual(figures["baseline_mv"], 0.0, places=12)
        self.assertAlmostEqual(figures["sens_err_pct"], 0.0, places=9)

    def test_finite_gain_lowers_the_output(self):
        values = dict(budget.ideal(), a_det1=1e4, a_det2=1e4, cp2=150e-12)
        expected = -(1 + (150e-12 + 1e-12) / 16e-12) / 1e4
        self.assertAlmostEqual(budget.output(values, 1e-12) / 62.5e-3 - 1, expected / (1 - expected), places=7)

    def test_common_static_charge_cancels_and_a_difference_shows(self):
        values = dict(budget.ideal(), q_az1=-20e-15, q_az2=-20e-15)
        self.assertAlmostEqual(budget.output(values, 0.0), 0.0, places=15)
        values["q_az1"] = -21.6e-15
        # half the difference of the pair over Cf: 0.8 fC / 16 pF = 50 uV
        self.assertAlmostEqual(budget.output(values, 0.0), 50e-6, places=12)

    def test_det_switch_charge_enters_once_of_four(self):
        values = dict(budget.ideal(), q_sn1=-6.4e-15)
        self.assertAlmostEqual(budget.output(values, 0.0), 6.4e-15 / 16e-12 / 4, places=12)


class Sizing(unittest.TestCase):
    def test_gain_needed_meets_the_row_exactly(self):
        design = budget.read_parameters(DEVELOPMENT)
        gain = budget.gain_needed(design)
        at_gain = dict(design, a_det1=gain, a_det2=gain)
        self.assertAlmostEqual(abs(budget.figures(at_gain)["sens_err_pct"]), 2.0, places=6)

    def test_no_gain_is_enough_when_the_rest_exceeds_the_row(self):
        design = dict(budget.read_parameters(DEVELOPMENT), vos_ref=30e-3)
        self.assertIsNone(budget.gain_needed(design))

    def test_injection_allowance_brackets_the_limit(self):
        design = budget.read_parameters(DEVELOPMENT)
        low, high, _ = budget.injection_allowed(design)
        common = (design["q_az1"] + design["q_az2"]) / 2
        for difference in (low, high):
            values = dict(design, q_az1=common + difference / 2, q_az2=common - difference / 2)
            self.assertAlmostEqual(abs(budget.figures(values)["baseline_mv"]), 0.5, places=6)

    def test_higher_supply_scales_the_charge_up(self):
        design = budget.read_parameters(DEVELOPMENT)
        self.assertGreater(abs(budget.at_supply(design, 3.6)["q_az1"]), abs(budget.at_supply(design, 3.0)["q_az1"]))

    def test_report_prints_every_term(self):
        report = budget.report(budget.read_parameters(DEVELOPMENT))
        for term in budget.TERMS:
            self.assertIn(term.name, report)


class ParameterFile(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "parameters.txt")
        with open(path, "w") as file:
            file.write(text)
        return path

    def test_reads_the_development_file(self):
        values = budget.read_parameters(DEVELOPMENT)
        self.assertEqual(values["corner"], "tt")
        self.assertEqual(values["cf1"], 16.04e-12)

    def test_round_trip(self):
        values = budget.ideal()
        values["a_det1"] = values["a_det2"] = values["a_dse"] = 1e4
        path = self.write(text_of(values))
        self.assertEqual(budget.read_parameters(path)["a_det1"], 1e4)

    def test_missing_file_fails(self):
        with self.assertRaises(ParameterError):
            budget.read_parameters(os.path.join(CASES, "no_such_file.txt"))

    def test_missing_name_fails(self):
        text = text_of(dict(budget.ideal(), a_det1=1e4, a_det2=1e4, a_dse=1e4))
        text = "\n".join(line for line in text.splitlines() if not line.startswith("cf2 "))
        with self.assertRaises(ParameterError):
            budget.read_parameters(self.write(text))

    def test_garbled_value_fails(self):
        text = text_of(dict(budget.ideal(), a_det1=1e4, a_det2=1e4, a_dse=1e4)).replace("cp2 1.5e-10", "cp2 1.5e-10x")
        with self.assertRaises(ParameterError):
            budget.read_parameters(self.write(text))

    def test_garbled_line_fails(self):
        text = text_of(dict(budget.ideal(), a_det1=1e4, a_det2=1e4, a_dse=1e4)) + "q_az1 = -1e-15\n"
        with self.assertRaises(ParameterError):
            budget.read_parameters(self.write(text))

    def test_name_twice_fails(self):
        text = text_of(dict(budget.ideal(), a_det1=1e4, a_det2=1e4, a_dse=1e4)) + "vref 1.0\n"
        with self.assertRaises(ParameterError):
            budget.read_parameters(self.write(text))

    def test_empty_file_fails(self):
        with self.assertRaises(ParameterError):
            budget.read_parameters(self.write("# nothing\n"))

    def test_command_line_fails_on_a_missing_file(self):
        self.assertEqual(budget.main([os.path.join(CASES, "no_such_file.txt")]), 1)


if __name__ == "__main__":
    unittest.main()
