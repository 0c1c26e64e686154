"""Tests of the matching judgement in benches/match.py: the windows, the larger deviation of the two ranges
in both orders, each range's signed deviations, an unmeasurable sample, and the result lines read from a
deck's log."""

import importlib.util
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "match.py"
spec = importlib.util.spec_from_file_location("match", SCRIPT)
match = importlib.util.module_from_spec(spec)
spec.loader.exec_module(match)

NOMINAL = {"1MHz": (1, 1, 1.05, 1.0e6, 4.0), "2MHz": (1, 1, 1.10, 2.0e6, 4.0)}


def sample(f0_1m=0.0, q_1m=0.0, f0_2m=0.0, q_2m=0.0, measured=(1, 1)):
    """A sample deviating by the given percentages from NOMINAL."""
    out = {}
    for (name, f0_pct, q_pct), mok in zip((("1MHz", f0_1m, q_1m), ("2MHz", f0_2m, q_2m)), measured):
        _, _, vc, f0, q = NOMINAL[name]
        out[name] = (1, mok, vc, f0 * (1 + f0_pct / 100), q * (1 + q_pct / 100)) if mok else (1, 0, vc, 0, 0)
    return out


class Judge(unittest.TestCase):
    def test_inside_and_just_outside_the_windows(self):
        self.assertTrue(match.judge(NOMINAL, sample(2.9, 9.9, -2.9, -9.9))[0])
        self.assertFalse(match.judge(NOMINAL, sample(f0_1m=3.1))[0])
        self.assertFalse(match.judge(NOMINAL, sample(f0_2m=-3.1))[0])
        self.assertFalse(match.judge(NOMINAL, sample(q_1m=10.1))[0])
        self.assertFalse(match.judge(NOMINAL, sample(q_2m=-10.1))[0])

    def test_deviations_are_percent_of_the_nominal(self):
        inside, f0_dev, q_dev, _ = match.judge(NOMINAL, sample(1.5, -6.0, 0.5, 2.0))
        self.assertTrue(inside)
        self.assertAlmostEqual(f0_dev, 1.5, places=6)
        self.assertAlmostEqual(q_dev, 6.0, places=6)

    def test_larger_deviation_in_both_orders(self):
        for values in ((1.0, 2.0, 4.0, 8.0), (4.0, 8.0, 1.0, 2.0)):
            inside, f0_dev, q_dev, _ = match.judge(NOMINAL, sample(*values))
            self.assertFalse(inside)
            self.assertAlmostEqual(f0_dev, 4.0, places=6)
            self.assertAlmostEqual(q_dev, 8.0, places=6)

    def test_unmeasurable_range_is_outside(self):
        for measured in ((0, 1), (1, 0)):
            inside, f0_dev, q_dev, lines = match.judge(NOMINAL, sample(measured=measured))
            self.assertFalse(inside)
            self.assertIsNone(f0_dev)
            self.assertTrue(any("no peak" in line for line in lines))


class Figures(unittest.TestCase):
    @staticmethod
    def read(lines):
        return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}

    def test_signed_deviations_per_range(self):
        found = self.read(match.figures(NOMINAL, sample(1.5, -6.0, -0.5, 2.0)))
        self.assertAlmostEqual(found["f0_dev_1m_pct"], 1.5, places=6)
        self.assertAlmostEqual(found["q_dev_1m_pct"], -6.0, places=6)
        self.assertAlmostEqual(found["f0_dev_2m_pct"], -0.5, places=6)
        self.assertAlmostEqual(found["q_dev_2m_pct"], 2.0, places=6)
        self.assertEqual(found["in_window"], 1)
        self.assertAlmostEqual(found["f0_dev_pct"], 1.5, places=6)
        self.assertAlmostEqual(found["q_dev_pct"], 6.0, places=6)

    def test_ranges_are_not_swapped(self):
        found = self.read(match.figures(NOMINAL, sample(f0_2m=-2.5, q_1m=7.0)))
        self.assertAlmostEqual(found["f0_dev_1m_pct"], 0.0, places=6)
        self.assertAlmostEqual(found["f0_dev_2m_pct"], -2.5, places=6)
        self.assertAlmostEqual(found["q_dev_1m_pct"], 7.0, places=6)
        self.assertAlmostEqual(found["q_dev_2m_pct"], 0.0, places=6)

    def test_unmeasurable_range_prints_none_of_its_figures(self):
        found = self.read(match.figures(NOMINAL, sample(1.0, 2.0, measured=(1, 0))))
        self.assertEqual(found["in_window"], 0)
        self.assertAlmostEqual(found["f0_dev_1m_pct"], 1.0, places=6)
        self.assertAlmostEqual(found["q_dev_1m_pct"], 2.0, places=6)
        for name in ("f0_dev_2m_pct", "q_dev_2m_pct", "f0_dev_pct", "q_dev_pct"):
            self.assertNotIn(name, found)


class Parse(unittest.TestCase):
    LOG = "noise\nmatch_result 1MHz 1 1 1.05 1000000 4.0\nmore\nmatch_result 2MHz 1 1 1.10 2000000 4.1\n"

    def test_reads_both_ranges(self):
        found = match.parse(self.LOG, "case")
        self.assertEqual(found["2MHz"], (1.0, 1.0, 1.10, 2.0e6, 4.1))

    def test_missing_repeated_and_garbled_lines_fail(self):
        for log in (self.LOG.split("more")[0], self.LOG + "match_result 2MHz 1 1 1.1 2e6 4\n",
                    self.LOG.replace("4.1", "nan_or_word"), ""):
            with self.assertRaises(match.Crash):
                match.parse(log, "case")


if __name__ == "__main__":
    unittest.main()
