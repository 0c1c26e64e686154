"""Tests of the tuning bench, in ngspice: benches/tuning.sp runs as it is on the ac bench's stand-in for
kalma_gyrator (tests/cases/ac_standin.sp), an ideal resonator whose f0 is proportional to vctl, so that the
slope at the tuned point is f0 / vctl and the range's ends are 0.3 and 1.5 V times it."""

import math
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tuning.sp"
TOP = ".include $ROOT/cells/kalma_gyrator.spice\n"    # the bench's top cell; the stand-in replaces it
STANDIN = ROOT / "tests" / "cases" / "ac_standin.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
GM_PER_VOLT = 6.981317e-4
CT = 100.5e-12                             # the stand-in's 100 pF and the bench's 0.5 pF load
CG = 100e-12
STEPS = [round(0.3 + 0.1 * step, 1) for step in range(13)]


def mhz_per_volt(gain):
    return GM_PER_VOLT * gain / (2 * math.pi * math.sqrt(CT * CG)) / 1e6


def run():
    deck = "* tuning bench on a stand-in\n.param vdd = 1.8\n" + STANDIN.read_text() + BENCH.read_text().replace(TOP, "")
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "run.sp").write_text(deck)
        (Path(folder) / "tune.inc").write_text((ROOT / "benches" / "tune.inc").read_text())
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
        files = {}
        for key in ("1m", "2m"):
            path = Path(folder) / f"tuning_{key}.txt"
            files[key] = path.read_text() if path.exists() else ""
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    if done.returncode or "f0_hi_2m_mhz" not in figures:
        raise RuntimeError(f"ngspice exited {done.returncode}:\n{done.stdout[-3000:]}")
    return figures, files


class Figures(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.figures, cls.files = run()

    def test_tuned_points(self):
        self.assertAlmostEqual(self.figures["vc_1m"], 1 / mhz_per_volt(1), delta=1e-3)
        self.assertAlmostEqual(self.figures["vc_2m"], 2 / mhz_per_volt(2), delta=1e-3)

    def test_slopes(self):
        for key, gain in (("1m", 1), ("2m", 2)):
            self.assertAlmostEqual(self.figures[f"slope_{key}_mhz_per_v"] / mhz_per_volt(gain), 1, delta=3e-3)

    def test_range_ends(self):
        self.assertAlmostEqual(self.figures["f0_hi_1m_mhz"] / (1.5 * mhz_per_volt(1)), 1, delta=1e-3)
        self.assertAlmostEqual(self.figures["f0_hi_2m_mhz"] / (1.5 * mhz_per_volt(2)), 1, delta=1e-3)
        self.assertAlmostEqual(self.figures["f0_lo_2m_mhz"] / (0.3 * mhz_per_volt(2)), 1, delta=1e-3)
        # at 0.3 V in the 1 MHz range (f0 0.33 MHz, Q 1.3) the lower -3 dB point is below the sweep: unmeasured
        self.assertEqual(self.figures["f0_lo_1m_mhz"], 0)

    def test_files(self):
        for key, gain in (("1m", 1), ("2m", 2)):
            lines = [line.split() for line in self.files[key].splitlines() if line.strip()]
            self.assertEqual(lines[0], ["vctl_v", "f0_hz", "q", "gain_db"])
            rows = [[float(word) for word in words] for words in lines[1:]]
            self.assertEqual([row[0] for row in rows], STEPS)
            for vctl, f0, q, _ in rows:
                if f0 > 0:
                    self.assertAlmostEqual(f0 / (vctl * mhz_per_volt(gain) * 1e6), 1, delta=1e-3)
                    self.assertGreater(q, 0)
                else:
                    self.assertEqual((key, vctl), ("1m", 0.3))


if __name__ == "__main__":
    unittest.main()
