"""Tests of the ac bench's figures, in ngspice: benches/ac.sp runs as it is on a stand-in for kalma_gyrator
(tests/cases/ac_standin.sp), an ideal resonator whose tuning, Q and band noise have closed forms."""

import math
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ac.sp"
TOP = ".include $ROOT/cells/kalma_gyrator.spice\n"    # the bench's top cell; the stand-in replaces it
STANDIN = ROOT / "tests" / "cases" / "ac_standin.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
FOUR_KT = 4 * 1.380649e-23 * 300.15       # the bench runs at 27 C
GM_PER_VOLT = 6.981317e-4
CT = 100.5e-12                             # the stand-in's 100 pF and the bench's 0.5 pF load
CG = 100e-12
RQ = 6266.2
SOURCE = 100
GPS = 1e-5                                 # the stand-in's supply coupling, A/V, doubled in the 2 MHz range


def run(rng_gain=2):
    netlist = STANDIN.read_text().replace(".param RNG_GAIN = 2", f".param RNG_GAIN = {rng_gain:g}")
    deck = "* ac bench on a stand-in\n.param vdd = 1.8\n" + netlist + BENCH.read_text().replace(TOP, "")
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "run.sp").write_text(deck)
        for name in ("tune.inc",):
            (Path(folder) / name).write_text((ROOT / "benches" / name).read_text())
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    if done.returncode or "noise_1m_uv" not in figures:
        raise RuntimeError(f"ngspice exited {done.returncode}:\n{done.stdout[-3000:]}")
    return figures


def tuned(f0, rng_gain=2, high=False):
    """vctl, Q at the vin pin, and input-referred band noise (uV) of the stand-in tuned to f0.
    The noise is 4kT (Rq + 100) over the pin's -3 dB band, shaped by the source-side Q."""
    gm = 2 * math.pi * f0 * math.sqrt(CT * CG)
    vctl = gm / (GM_PER_VOLT * (rng_gain if high else 1))
    q_pin = RQ * 2 * math.pi * f0 * CT
    q_source = (RQ + SOURCE) * 2 * math.pi * f0 * CT
    power = FOUR_KT * (RQ + SOURCE) * f0 / q_source * math.atan(q_source / q_pin)
    return vctl, q_pin, 1e6 * math.sqrt(power)


class Figures(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.figures = run()

    def test_tuning(self):
        self.assertAlmostEqual(self.figures["vc_1m"], tuned(1e6)[0], delta=1e-3)
        self.assertAlmostEqual(self.figures["vc_2m"], tuned(2e6, high=True)[0], delta=1e-3)
        for name in ("f0_err_1m_pct", "f0_err_2m_pct"):
            self.assertAlmostEqual(self.figures[name], 0, delta=0.1)

    def test_q(self):
        self.assertAlmostEqual(self.figures["q_1m"], tuned(1e6)[1], delta=0.005 * tuned(1e6)[1])
        self.assertAlmostEqual(self.figures["q_2m"], tuned(2e6, high=True)[1], delta=0.005 * tuned(2e6, high=True)[1])
        q8 = 2 * RQ * 2 * math.pi * 2e6 * CT
        self.assertAlmostEqual(self.figures["q8_2m"], q8, delta=0.005 * q8)
        self.assertAlmostEqual(self.figures["gain_2m_db"], 0, delta=0.02)

    def test_band_noise(self):
        for name, f0, high in (("noise_1m_uv", 1e6, False), ("noise_2m_uv", 2e6, True)):
            expected = tuned(f0, high=high)[2]
            self.assertAlmostEqual(self.figures[name], expected, delta=0.02 * expected)

    def test_supply_rejection(self):
        # gain from vin 1 over gain from vdd GPS (Rq + 100 Ohm), 6 dB less in the 2 MHz range
        for name, gps in (("psrr_1m_db", GPS), ("psrr_2m_db", 2 * GPS)):
            expected = -20 * math.log10(gps * (RQ + SOURCE))
            self.assertAlmostEqual(self.figures[name], expected, delta=0.05)
        self.assertGreater(self.figures["psrr_1m_db"], 20)


class OutOfRange(unittest.TestCase):
    def test_unreachable_range_prints_failing_figures(self):
        # rng no longer doubles gm: 2 MHz needs vctl = 1.8 V, outside 0.3..1.5 V
        figures = run(rng_gain=1)
        self.assertAlmostEqual(figures["vc_1m"], tuned(1e6)[0], delta=1e-3)
        self.assertEqual(figures["vc_2m"], 0)
        self.assertEqual(figures["f0_err_2m_pct"], 100)
        self.assertEqual(figures["q_2m"], 0)
        self.assertGreaterEqual(figures["noise_2m_uv"], 9999)
        self.assertEqual(figures["psrr_2m_db"], -999)


if __name__ == "__main__":
    unittest.main()
