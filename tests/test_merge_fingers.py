import unittest

from layout.merge_fingers import NetlistError, merge

NETLIST = [
    "* alkis_core, extracted by Magic",
    ".subckt core out in vss",
    "X0 out in vss vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=0.6u pre_layout=0",
    "X1 vss in out vss sg13_hv_nmos ad=3p pd=8u as=1p ps=4u w=10u l=0.6u pre_layout=0",
    "X2 vss vss vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.6u pre_layout=0",
    "X3 out in vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=1u pre_layout=0",
    "X4 vss vss cap_cmim l=36.5u w=36.5u",
    "X5 out vss cap_cmim l=36.5u w=36.5u",
    "C0 out vss 1.5e-15",
    ".ends",
]


def device(lines, name):
    (line,) = [line for line in lines if line.startswith(name + " ")]
    words = line.split()
    return words[1:5], dict(word.split("=") for word in words if "=" in word)


class MergeFingers(unittest.TestCase):
    def test_parallel_fingers_become_one_device(self):
        merged = merge(NETLIST)
        nets, params = device(merged, "X0")
        self.assertEqual(nets, ["out", "in", "vss", "vss"])
        self.assertAlmostEqual(float(params["w"]), 20e-6)
        self.assertEqual(params["ng"], "2")
        self.assertFalse(any(line.startswith("X1 ") for line in merged))

    def test_flipped_finger_adds_to_the_right_side(self):
        # X1 has its drain on vss, so its as (1 pF) belongs to out and its ad (3 pF) to vss
        _, params = device(merge(NETLIST), "X0")
        self.assertAlmostEqual(float(params["ad"]), 2e-12)
        self.assertAlmostEqual(float(params["as"]), 5e-12)

    def test_other_length_stays_apart(self):
        _, params = device(merge(NETLIST), "X3")
        self.assertEqual(params["ng"], "1")

    def test_shorted_dummies_are_left_out(self):
        merged = merge(NETLIST)
        self.assertFalse(any(line.startswith(("X2 ", "X4 ")) for line in merged))
        self.assertIn("X5 out vss cap_cmim l=36.5u w=36.5u", merged)

    def test_other_lines_unchanged(self):
        merged = merge(NETLIST)
        self.assertIn("C0 out vss 1.5e-15", merged)
        self.assertEqual(merged[0], "* alkis_core, extracted by Magic")

    def test_garbled_size_fails(self):
        with self.assertRaises(NetlistError):
            merge(NETLIST[:2] + ["X0 out in vss vss sg13_hv_nmos ad=1p w=ten l=0.6u"])

    def test_missing_terminal_fails(self):
        with self.assertRaises(NetlistError):
            merge(NETLIST[:2] + ["X0 out in vss sg13_hv_nmos w=1u l=0.6u"])


if __name__ == "__main__":
    unittest.main()
