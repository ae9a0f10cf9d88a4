import unittest
from pathlib import Path

from alkis import area

CASE = Path(__file__).parent / "cases" / "area_netlist.spice"
# two plates of (10 + 1.2)^2, 4 x 0.5 of gate and three 2 um x 1 um diffusions, 0.5 x 20 of resistor
LEAF_UM2 = 2 * 11.2 ** 2 + 2.0 + 3 * 2.0 + 10.0


class AreaTest(unittest.TestCase):
    def test_leaf_and_parent(self):
        subcircuits = area.read_subcircuits(CASE.read_text())
        self.assertAlmostEqual(area.block_area("leaf", subcircuits), LEAF_UM2)
        self.assertAlmostEqual(area.block_area("parent", subcircuits), 2 * LEAF_UM2)

    def test_lengths(self):
        self.assertAlmostEqual(area.length_um("36.5u"), 36.5)
        self.assertAlmostEqual(area.length_um("0.45e-6"), 0.45)
        self.assertAlmostEqual(area.length_um("450n"), 0.45)

    def test_unknown_model_fails(self):
        subcircuits = area.read_subcircuits(".subckt odd a\nx1 a 0 nokit_fet w=1u l=1u\n.ends odd\n")
        with self.assertRaises(area.AreaError):
            area.block_area("odd", subcircuits)

    def test_garbled_length_fails(self):
        with self.assertRaises(area.AreaError):
            area.length_um("ten")

    def test_missing_block_fails(self):
        with self.assertRaises(area.AreaError):
            area.block_area("nothing", {})


if __name__ == "__main__":
    unittest.main()
