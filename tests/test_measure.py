import unittest

from model import measure
from model.measure import RecordError


def record(points_pf, sensitivity=0.0625, baseline=0.0, swap=False, end=True):
    """A record of an ideal front end, each Cx in both banks; swap exchanges the T2 and T4 samples."""
    lines = ["# frame cx vout t1 t2 t3 t4 bank"]
    frame = 0
    for cx in points_pf:
        for bank in "ab":
            step = sensitivity * cx
            samples = [-step, -step, step, step]
            if swap:
                samples[1], samples[3] = samples[3], samples[1]
            vout = measure.quarter_sum(samples) + baseline
            lines.append(f"{frame} {cx * 1e-12:.6e} {vout:.9e} " + " ".join(f"{value:.9e}" for value in samples) + f" {bank}")
            frame += 1
    if end:
        lines.append("# end")
    return "\n".join(lines) + "\n"


POINTS = (0.0, 0.5, 1.0, 1.5, 2.0)


class Transfer(unittest.TestCase):
    def test_ideal_record_reads_62_5(self):
        figures = measure.transfer_figures(measure.read_record(record(POINTS)), 16.0)
        self.assertAlmostEqual(figures["sens_err_pct"], 0.0, places=6)
        self.assertAlmostEqual(figures["inl_pct_fs"], 0.0, places=6)
        self.assertEqual(figures["baseline_mv"], 0.0)

    def test_halved_sensitivity_shows(self):
        figures = measure.transfer_figures(measure.read_record(record(POINTS, sensitivity=0.03125)), 16.0)
        self.assertAlmostEqual(figures["sens_err_pct"], -50.0, places=5)

    def test_normalised_to_the_lone_cap(self):
        # cap_cmim 10 % high at this corner: Cf is 17.6 pF, and the figure is exact again
        figures = measure.transfer_figures(measure.read_record(record(POINTS, sensitivity=0.0625 / 1.1)), 17.6)
        self.assertAlmostEqual(figures["sens_err_pct"], 0.0, places=5)

    def test_swapped_t2_and_t4_is_refused(self):
        with self.assertRaises(RecordError):
            measure.transfer_figures(measure.read_record(record(POINTS, swap=True)), 16.0)

    def test_swapped_t2_and_t4_gives_no_signal(self):
        frames = measure.read_record(record(POINTS, swap=True))
        self.assertAlmostEqual(max(abs(measure.quarter_sum(frame.samples)) for frame in frames), 0.0, places=12)

    def test_baseline_at_zero(self):
        figures = measure.transfer_figures(measure.read_record(record(POINTS, baseline=1e-4)), 16.0)
        self.assertAlmostEqual(figures["baseline_mv"], 0.1, places=9)

    def test_bow_shows_as_deviation(self):
        cx = [0.0, 0.5, 1.0, 1.5, 2.0]
        vout = [0.0, 31.25, 62.5 + 0.25, 93.75, 125.0]
        line = measure.line_deviation(cx, vout, 16.0)
        self.assertAlmostEqual(line["inl_at_pf"], 1.0)
        # the bump lifts the fitted line by 0.05 mV, so 0.2 mV of 125 mV is left
        self.assertAlmostEqual(line["inl_pct_fs"], 0.16, places=9)


class Worst(unittest.TestCase):
    def test_worst_in_both_orders(self):
        self.assertEqual(measure.worst([-0.4, 1.2]), 1.2)
        self.assertEqual(measure.worst([1.2, -0.4]), 1.2)
        self.assertEqual(measure.worst([-1.5, 0.3]), -1.5)
        self.assertEqual(measure.worst([0.3, -1.5]), -1.5)

    def test_worst_of_nothing_fails(self):
        with self.assertRaises(RecordError):
            measure.worst([])

    def test_worse_bank_in_both_orders(self):
        def two_banks(first, second):
            lines = []
            frame = 0
            for cx in POINTS:
                for bank, sensitivity in (("a", first), ("b", second)):
                    step = sensitivity * cx
                    lines.append(f"{frame} {cx * 1e-12:.6e} {sensitivity * cx:.9e} {-step} {-step} {step} {step} {bank}")
                    frame += 1
            return measure.read_record("\n".join(lines) + "\n# end\n")

        self.assertAlmostEqual(measure.transfer_figures(two_banks(0.0625, 0.061), 16.0)["sens_err_pct"], -2.4, places=6)
        self.assertAlmostEqual(measure.transfer_figures(two_banks(0.061, 0.0625), 16.0)["sens_err_pct"], -2.4, places=6)

    def test_drift_from_unequal_baselines_in_both_orders(self):
        self.assertAlmostEqual(measure.drift_ff([-40, 27, 105], [0.01, 0.05, 0.0725]), 1.0, places=9)
        self.assertAlmostEqual(measure.drift_ff([-40, 27, 105], [0.0725, 0.05, 0.01]), 1.0, places=9)


class Statistics(unittest.TestCase):
    def test_tempco_of_a_known_slope(self):
        temps = list(range(-40, 106))
        vout = [62.5 + 0.045 * (t - 25) for t in temps]
        self.assertAlmostEqual(measure.tempco(temps, vout, 25, 100), 0.045, places=9)

    def test_spread_and_averages(self):
        values = [1.0, -1.0] * 50
        self.assertAlmostEqual(measure.spread(values)["peak_to_peak"], 2.0)
        blocks = measure.averages(values, 2)
        self.assertEqual(len(blocks), 50)
        self.assertAlmostEqual(measure.spread(blocks)["std"], 0.0)

    def test_averages_need_two_blocks(self):
        with self.assertRaises(RecordError):
            measure.averages([1.0] * 30, 25)


class Garbled(unittest.TestCase):
    def test_record_cut_short_fails(self):
        with self.assertRaises(RecordError):
            measure.read_record(record(POINTS, end=False))

    def test_empty_record_fails(self):
        with self.assertRaises(RecordError):
            measure.read_record("# end\n")

    def test_word_in_a_number_fails(self):
        text = record(POINTS).replace("6.250000000e-02", "6.25oooooooe-02", 1)
        with self.assertRaises(RecordError):
            measure.read_record(text)

    def test_missing_column_fails(self):
        lines = record(POINTS).splitlines()
        lines[3] = " ".join(lines[3].split()[:-2] + ["a"])
        with self.assertRaises(RecordError):
            measure.read_record("\n".join(lines))

    def test_skipped_frame_fails(self):
        lines = record(POINTS).splitlines()
        del lines[4]
        with self.assertRaises(RecordError):
            measure.read_record("\n".join(lines))

    def test_one_bank_only_fails(self):
        frames = [frame for frame in measure.read_record(record(POINTS)) if frame.bank == "a"]
        with self.assertRaises(RecordError):
            measure.transfer_figures(frames, 16.0)


if __name__ == "__main__":
    unittest.main()
