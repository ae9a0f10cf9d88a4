import os
import tempfile
import unittest

from benches import edges

HERE = os.path.dirname(os.path.abspath(__file__))


class Clocks(unittest.TestCase):
    def test_committed_file_is_the_generators(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "clocks.spice")
            edges.main(path)
            with open(path) as fresh, open(os.path.join(HERE, "..", "benches", "clocks.spice")) as kept:
                self.assertEqual(fresh.read(), kept.read())

    def test_edge_is_a_5_ns_ramp_in_20_pieces(self):
        points = edges.ramp("tphase", True)
        self.assertEqual(len(points), 20)
        self.assertEqual(points[-1], "{tphase+5n} {vddl}")
        self.assertEqual(points[9], "{tphase+2.5n} {0.50*vddl}")


if __name__ == "__main__":
    unittest.main()
