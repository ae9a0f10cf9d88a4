import tempfile
import unittest
from pathlib import Path

from alkis import datasheet


class Datasheet(unittest.TestCase):
    def values(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.csv"
            path.write_text(text)
            return datasheet.read_values(path)

    def test_rows_grouped_by_corner(self):
        found = self.values("row,where,value,unit,netlist\nsensitivity,tt,-0.3,%,schematic\n"
                            "sensitivity,ss_cold,-0.47,%,schematic\n")
        self.assertEqual(found["sensitivity"], [("tt", -0.3, "%"), ("ss_cold", -0.47, "%")])
        self.assertEqual(datasheet.figure_text("sensitivity", found["sensitivity"]), "tt -0.3; ss_cold -0.47 %")

    def test_statistic_window_per_corner(self):
        entries = [("tt, 3sigma of 16 samples", -0.15, "mV"), ("tt, 3sigma of 16 samples", 0.001, "mV")]
        self.assertEqual(datasheet.figure_text("baseline", entries), "tt -0.15 to 0.001 mV")

    def test_normalised_rows_say_so(self):
        found = self.values("row,where,value,unit,netlist\nsensitivity,tt,-0.3,%,schematic\n"
                            "linearity,tt,0.005,% of full scale,schematic\n")
        limits = {"sensitivity": (-2, 2, "%", False, True), "linearity": (None, 0.2, "% of full scale", False, False)}
        table = datasheet.results_table(found, limits).splitlines()
        self.assertIn("| tt -0.3 %, normalised to the corner's cap_cmim value |", table[2])
        self.assertNotIn("normalised", table[3])

    def test_normalised_rows_are_the_configurations(self):
        limits = datasheet.read_limits(*(datasheet.ROOT / "signoff" / name for name in
                                         ("alkis.limits.toml", "alkis.toml", "alkis_core.limits.toml")))
        names = {name for name, limit in limits.items() if limit[4]}
        self.assertEqual(names, {"function_tt", "function", "sensitivity", "sensitivity_extracted", "model_sensitivity"})

    def test_garbled_value_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            self.values("row,where,value,unit,netlist\nsensitivity,tt,abc,%,schematic\n")

    def test_empty_file_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            self.values("row,where,value,unit,netlist\n")

    def test_missing_file_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values("/nonexistent/values.csv")

    def test_faults_from_a_report(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "report.json"
            path.write_text('{"checks": {"faults": {"items": [{"name": "halved_cf", "status": "pass", "text": "caught"}]}}}')
            self.assertIn("| halved_cf |", datasheet.faults_table(path))
            path.write_text('{"checks": {}}')
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.faults_table(path)

    def test_limit_text(self):
        self.assertEqual(datasheet.limit_text(-2.0, 2.0, "%", False), "-2 to 2 %")
        self.assertEqual(datasheet.limit_text(None, 8.0, "mW", False), "at most 8 mW")
        self.assertEqual(datasheet.limit_text(None, 2.0, "fF rms", True), "at most 2 fF rms (stretch)")

    def test_fill_needs_its_markers(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sheet.md"
            path.write_text("head\n<!-- area begin -->\nold\n<!-- area end -->\ntail\n")
            datasheet.fill(path, "area", "new")
            self.assertIn("new", path.read_text())
            self.assertNotIn("old", path.read_text())
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.fill(path, "budget", "x")


if __name__ == "__main__":
    unittest.main()


class Sections(unittest.TestCase):
    TIMING = {"crit_start_ns": 5.68, "crit_off_ns": 13.6, "open_start_ns": 21.95, "open_off_ns": 26.68,
              "close_start_ns": 47.2, "close_on_ns": 53, "group_gap_ns": 8.35, "fourth_window_ns": 20.52}

    def test_timing_at_every_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            for corner in datasheet.CORNERS:
                run = Path(folder, "convert", corner)
                run.mkdir(parents=True)
                (run / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in self.TIMING.items()))
            table = datasheet.timing_table(folder)
            self.assertIn("| ss_cold | 5.68 | 13.60 | 21.95 | 26.68 | 47.20 | 53.00 | 8.35 | 20.52 |", table)
            Path(folder, "convert", "ff_hot", "post.log").write_text("crit_start_ns = 5\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.timing_table(folder)

    def test_ripple_takes_the_frequency_that_the_sweep_set(self):
        with tempfile.TemporaryDirectory() as folder:
            for name, setting, change in (("a", "1meg", 2.5), ("b", "10k", 0.25)):
                run = Path(folder, "ripple", name)
                run.mkdir(parents=True)
                (run / "run.sp").write_text(f".param tphase=1u fripple=1k\n.param fripple={setting}\n")
                (run / "post.log").write_text(f"ripple_mv_per_v = {change}\n")
            table = datasheet.ripple_table(folder)
            self.assertLess(table.index("| 10 kHz | 0.25 |"), table.index("| 1 MHz | 2.5 |"))
            (Path(folder, "ripple", "a", "post.log")).write_text("other = 1\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.ripple_table(folder)

    def test_ripple_without_runs_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.ripple_table(folder)
