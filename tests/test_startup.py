"""Tests of the startup bench's figures, in ngspice: benches/startup.sp runs as it is on a stand-in for
kalma_gyrator and for the kit's nfet_01v8 (tests/cases/startup_standin.sp), whose bias line, supply
current and output have closed forms: the lesser core copy of the two ramps, the largest idle current of
the states, and the servo's settling time."""

import math

import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "startup.sp"
TOP = ".include $ROOT/cells/kalma_gyrator.spice\n"    # the bench's top cell; the stand-in replaces it
STANDIN = ROOT / "tests" / "cases" / "startup_standin.sp"
FIGURE = re.compile(r"^(ibias_ua|idd_ma|settle_us) = (\S+)\s*$", re.M)
VDD = 1.8
K, VT = 50e-6, 0.4
STATES = [(vctl, high) for vctl in (0.3, 0.9, 1.5) for high in (True, False)]


def run(**params):
    netlist = STANDIN.read_text()
    for name, value in params.items():
        netlist, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value:g}", netlist, flags=re.M)
        assert count == 1, name
    deck = f"* startup bench on a stand-in\n.param vdd = {VDD}\n" + netlist + BENCH.read_text().replace(TOP, "")
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "run.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    if done.returncode or len(figures) != 3:
        raise RuntimeError(f"ngspice exited {done.returncode}:\n{done.stdout[-3000:]}")
    return figures


def copy_ua(ratio):
    return 1e6 * K * max(ratio * VDD - VT, 0) ** 2


def idd_ma(g0, g1, g2):
    return 1e3 * max(VDD * (g0 + g1 * vctl + g2 * high) for vctl, high in STATES)


RAMP_US, BAND, NEVER = 10.0, 0.01, 10000.0


def settle_us(amplitude, tau_us, t0_us=10.0, offset=0.0):
    """Time after the ramp at which vcm + offset + amplitude exp(-(t - t0)/tau) enters the 10 mV band."""
    return t0_us + tau_us * math.log(abs(amplitude) / (BAND - offset * math.copysign(1, amplitude))) - RAMP_US


class Startup(unittest.TestCase):
    def test_core_copy(self):
        figures = run(NB_EARLY=0.4, NB_LATE=0.4)
        self.assertAlmostEqual(figures["ibias_ua"], copy_ua(0.4), delta=0.01 * copy_ua(0.4))

    def test_lesser_ramp_in_both_orders(self):
        for early, late in ((0.4, 0.35), (0.35, 0.4)):
            figures = run(NB_EARLY=early, NB_LATE=late)
            self.assertAlmostEqual(figures["ibias_ua"], copy_ua(0.35), delta=0.01 * copy_ua(0.35))

    def test_failed_start_up_reads_nothing(self):
        figures = run(NB_EARLY=0.4, NB_LATE=0)
        self.assertLess(figures["ibias_ua"], 1e-3)

    def test_largest_idle_current_in_both_orders(self):
        for g1 in (100e-6, -100e-6):
            figures = run(G0=300e-6, G1=g1, G2=50e-6)
            expected = idd_ma(300e-6, g1, 50e-6)
            self.assertAlmostEqual(figures["idd_ma"], expected, delta=0.002 * expected)


class Settling(unittest.TestCase):
    def test_settling_time(self):
        for tau in (20, 40):
            figures = run(A=0.1, TAU=tau * 1e-6)
            self.assertAlmostEqual(figures["settle_us"], settle_us(0.1, tau), delta=0.1)

    def test_either_sign(self):
        figures = run(A=-0.1, TAU=20e-6)
        self.assertAlmostEqual(figures["settle_us"], settle_us(-0.1, 20), delta=0.1)

    def test_offset_inside_the_band_in_both_signs(self):
        # 5 mV left over narrows the band on its own side: 10 + 20 ln 20 us, or 10 + 20 ln(100/15) us
        for offset in (0.005, -0.005):
            figures = run(A=0.1, TAU=20e-6, OFS=offset)
            self.assertAlmostEqual(figures["settle_us"], settle_us(0.1, 20, offset=offset), delta=0.1)

    def test_the_last_exit_counts(self):
        # a 1 us excursion at 150 us, long after the decay has entered the band
        for bump in (0.02, -0.02):
            figures = run(A=0.1, TAU=20e-6, BUMP=bump, TB=150e-6)
            self.assertAlmostEqual(figures["settle_us"], 151 - RAMP_US, delta=0.1)

    def test_inside_the_band_from_the_ramp_on(self):
        self.assertEqual(run(A=0.005)["settle_us"], 0.0)

    def test_never_settles(self):
        self.assertEqual(run(OFS=0.02)["settle_us"], NEVER)
        self.assertEqual(run(SINE=0.02)["settle_us"], NEVER)

    def test_entering_the_band_at_the_window_end_fails(self):
        # enters at 240 us, 10 us before the run ends: too late to show that it stays
        figures = run(A=0.1, TAU=230e-6 / math.log(10))
        self.assertEqual(figures["settle_us"], NEVER)


if __name__ == "__main__":
    unittest.main()
