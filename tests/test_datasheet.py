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
        self.assertEqual(datasheet.value_text(found["sensitivity"]), "-0.47 to -0.3")

    def test_garbled_value_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            self.values("row,where,value,unit,netlist\nsensitivity,tt,abc,%,schematic\n")

    def test_empty_file_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            self.values("row,where,value,unit,netlist\n")

    def test_missing_file_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values("/nonexistent/values.csv")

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
