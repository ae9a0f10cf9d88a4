import unittest

from benches import edges
from tests.generated import assert_generated


class Clocks(unittest.TestCase):
    def test_committed_file_is_the_generators(self):
        assert_generated(self, edges.main, "clocks.spice")

    def test_edge_is_a_5_ns_ramp_in_20_pieces(self):
        points = edges.ramp("tphase", True)
        self.assertEqual(len(points), 20)
        self.assertEqual(points[-1], "{tphase+5n} {vddl}")
        self.assertEqual(points[9], "{tphase+2.5n} {0.50*vddl}")


if __name__ == "__main__":
    unittest.main()
