import unittest

from synth import spice_netlist

LIBRARY = spice_netlist.cell_ports(""".subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
.subckt sg13g2_nand2_1 Y A B
+ VDD VSS
.ends
""")


def design(cells, ports=None):
    ports = ports or {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}}
    return {"modules": {"top": {"ports": ports, "netnames": {"mid": {"bits": [4], "hide_name": 0}}, "cells": cells}}}


class CellPorts(unittest.TestCase):
    def test_continuation_lines(self):
        self.assertEqual(LIBRARY["sg13g2_nand2_1"], ["Y", "A", "B", "VDD", "VSS"])


class Write(unittest.TestCase):
    def test_pins_in_kit_order(self):
        text = spice_netlist.write(design({"u1": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [4]}},
                                           "u2": {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [3]}}}),
                                   LIBRARY, "top", "vddl", "vss")
        lines = text.splitlines()
        self.assertIn(".subckt top vddl vss a y", lines)
        self.assertIn("x1 mid a vddl vss sg13g2_inv_1", lines)
        self.assertIn("x2 y mid vddl vss sg13g2_inv_1", lines)
        self.assertEqual(lines[-1], ".ends top")

    def test_wire_loads_on_every_net_but_the_supplies(self):
        text = spice_netlist.write(design({"u1": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [3]}}}),
                                   LIBRARY, "top", "vddl", "vss", wire_ff=5)
        self.assertIn("xw1 a vss cparasitic c=5f", text)
        self.assertIn("xw2 y vss cparasitic c=5f", text)
        self.assertNotIn("vddl vss cparasitic", text)

    def test_bus_bits_get_an_index(self):
        ports = {"d": {"direction": "output", "bits": [5, 6]}}
        text = spice_netlist.write(design({"u1": {"type": "sg13g2_inv_1", "connections": {"A": [5], "Y": [6]}}}, ports),
                                   LIBRARY, "top", "vddl", "vss")
        self.assertIn(".subckt top vddl vss d0 d1", text)
        self.assertIn("x1 d1 d0 vddl vss sg13g2_inv_1", text)

    def test_unknown_cell_fails(self):
        with self.assertRaises(ValueError):
            spice_netlist.write(design({"u1": {"type": "sg13g2_dfrbp_9", "connections": {}}}), LIBRARY, "top", "vddl", "vss")

    def test_open_pin_fails(self):
        with self.assertRaises(ValueError):
            spice_netlist.write(design({"u1": {"type": "sg13g2_inv_1", "connections": {"A": [2]}}}), LIBRARY, "top", "vddl", "vss")

    def test_constant_fails(self):
        with self.assertRaises(ValueError):
            spice_netlist.write(design({"u1": {"type": "sg13g2_inv_1", "connections": {"A": ["1"], "Y": [3]}}}),
                                LIBRARY, "top", "vddl", "vss")


if __name__ == "__main__":
    unittest.main()
