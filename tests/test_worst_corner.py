import sys
import unittest
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bakgain import requirements
from bakgain.requirements import Condition

# This file runs under plain python3 too, because signoff's solver_best_corner fault runs it in a copy
# of the project before the test venv exists.


class WorstCorner(unittest.TestCase):
    def test_largest_key_in_both_orders(self):
        for values in ([1.0, 2.0], [2.0, 1.0]):
            self.assertEqual(requirements.worst(values, key=lambda value: value), 2.0)

    def test_hottest_binds_sampling_in_both_orders(self):
        cold, hot = Condition(1.2, 0.0), Condition(1.2, 85.0)
        for conditions in ([cold, hot], [hot, cold]):
            pick = requirements.worst(conditions, key=lambda condition: requirements.sampling_capacitance(0.4e-3, condition.temp))
            self.assertEqual(pick, hot)

    def test_slowest_in_both_orders(self):
        fast, slow = Condition(1.32, 0.0), Condition(1.08, 85.0)
        for conditions in ([fast, slow], [slow, fast]):
            self.assertEqual(requirements.slowest(conditions), slow)

    def test_slowest_takes_the_hotter_at_one_supply(self):
        cold, hot = Condition(1.08, 0.0), Condition(1.08, 85.0)
        for conditions in ([cold, hot], [hot, cold]):
            self.assertEqual(requirements.slowest(conditions), hot)

    def test_solver_judges_at_the_worst_in_both_orders(self):
        spec = requirements.load(ROOT / "specs" / "adc10.toml")
        for temperature in ((0.0, 85.0), (85.0, 0.0)):
            for supply in ((1.08, 1.32), (1.32, 1.08)):
                result = requirements.solve(replace(spec, temperature=temperature, supply=supply))
                self.assertEqual(result.sampling_condition.temp, 85.0)
                self.assertEqual(result.settling_condition, Condition(1.08, 85.0))

    def test_empty_set_fails(self):
        with self.assertRaises(requirements.RequirementError):
            requirements.worst([], key=lambda value: value)


if __name__ == "__main__":
    unittest.main()
