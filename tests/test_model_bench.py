import unittest

from model import bench
from model.measure import Frame, RecordError

C16_PF = 16.0


def frame(number, cx_pf, vout_mv, bank):
    step = vout_mv / 2
    return Frame(number, cx_pf * 1e-12, vout_mv * 1e-3, (-step * 1e-3, -step * 1e-3, step * 1e-3, step * 1e-3), bank)


def record(span_a_mv, span_b_mv, offset_mv=0.05):
    return [frame(1, 0.0, offset_mv, "a"), frame(2, 0.0, offset_mv, "b"),
            frame(3, 2.0, offset_mv + span_a_mv, "a"), frame(4, 2.0, offset_mv + span_b_mv, "b")]


class TwoPoint(unittest.TestCase):
    def test_on_target(self):
        found = bench.two_point(record(125.0, 125.0), C16_PF)
        self.assertAlmostEqual(found["sens_err_a_pct"], 0.0)
        self.assertAlmostEqual(found["sens_err_b_pct"], 0.0)

    def test_halved_sensitivity(self):
        self.assertAlmostEqual(bench.two_point(record(62.5, 125.0), C16_PF)["sens_err_a_pct"], -50.0)

    def test_normalised_to_the_reference(self):
        self.assertAlmostEqual(bench.two_point(record(125.0, 125.0), 16.16)["sens_err_a_pct"], 1.0)

    def test_missing_end_fails(self):
        with self.assertRaises(RecordError):
            bench.two_point(record(125.0, 125.0)[:3], C16_PF)

    def test_swapped_phases_fail(self):
        swapped = [Frame(f.frame, f.cx, f.vout, (f.samples[0], f.samples[3], f.samples[2], f.samples[1]), f.bank)
                   for f in record(125.0, 125.0)]
        with self.assertRaises(RecordError):
            bench.two_point(swapped, C16_PF)


class Agreement(unittest.TestCase):
    def test_equal_sensitivities_agree(self):
        found = bench.agreement({"sens_err_a_pct": -0.4, "sens_err_b_pct": -0.3},
                                {"sens_err_a_pct": -0.4, "sens_err_b_pct": -0.3})
        self.assertAlmostEqual(found["sens_diff_pct"], 0.0)

    def test_halved_model_shows(self):
        found = bench.agreement({"sens_err_a_pct": -50.0, "sens_err_b_pct": 0.0},
                                {"sens_err_a_pct": 0.0, "sens_err_b_pct": 0.0})
        self.assertAlmostEqual(found["sens_diff_pct"], -50.0)

    def test_worse_bank_in_either_order(self):
        model = {"sens_err_a_pct": 0.2, "sens_err_b_pct": 0.0}
        transistors = {"sens_err_a_pct": 0.0, "sens_err_b_pct": 0.0}
        self.assertAlmostEqual(bench.agreement(model, transistors)["sens_diff_pct"], 0.2)
        model = {"sens_err_a_pct": 0.0, "sens_err_b_pct": -0.3}
        self.assertAlmostEqual(bench.agreement(model, transistors)["sens_diff_pct"], -0.3)

    def test_missing_bank_fails(self):
        with self.assertRaises(RecordError):
            bench.agreement({"sens_err_a_pct": 0.0}, {"sens_err_a_pct": 0.0, "sens_err_b_pct": 0.0})


if __name__ == "__main__":
    unittest.main()
