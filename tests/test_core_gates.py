import unittest

from benches import core_gates
from tests.generated import assert_generated


class CoreGates(unittest.TestCase):
    def test_committed_file_is_the_generators(self):
        assert_generated(self, core_gates.main, "core_gates.spice")

    def test_cd1_reset_opens_at_t3_with_the_critical_slope(self):
        group, values = core_gates.levels("gfb1")
        start, duration = core_gates.CRITICAL_FALL
        points = core_gates.waveform(group, values)
        self.assertEqual(points[:3], [(0.0, 1), (3000.0 + start, 1), (3000.0 + start + duration, 0)])

    def test_closing_rise_comes_after_the_opening_fall(self):
        self.assertGreater(core_gates.CLOSING_RISE[0], sum(core_gates.OPENING_FALL))
        self.assertGreater(core_gates.OPENING_FALL[0], sum(core_gates.CRITICAL_FALL))

    def test_complements_of_one_shifter(self):
        for name, other in core_gates.COMPLEMENT.items():
            mine, theirs = core_gates.levels(name)[1], core_gates.levels(other)[1]
            self.assertEqual([1 - value for value in theirs], mine)

    def test_det_on_cd1_in_t2_and_t3(self):
        self.assertEqual(core_gates.levels("gsn1")[1][:5], [0, 0, 1, 1, 0])
        self.assertEqual(core_gates.levels("gsn2")[1][:5], [1, 1, 0, 0, 1])


if __name__ == "__main__":
    unittest.main()
