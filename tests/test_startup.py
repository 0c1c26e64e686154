"""Tests of the startup bench's figures, in ngspice: benches/startup.sp runs as it is on a stand-in for
kalma_gyrator and for the kit's nfet_01v8 (tests/cases/startup_standin.sp), whose bias line, supply
current and output have closed forms: the lesser core copy of the two ramps, the largest idle current of
the states, the output offset and the servo's settling time to within 2 mV of it."""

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
FIGURE = re.compile(r"^(ibias_ua|idd_ma|idd_1m_ma|idd_2m_ma|vos_mv|settle_us) = (\S+)\s*$", re.M)
NAMES = {"ibias_ua", "idd_ma", "idd_1m_ma", "idd_2m_ma", "vos_mv", "settle_us"}
VDD = 1.8
K, VT = 50e-6, 0.4
STATES = [(vctl, high) for vctl in (0.3, 0.9, 1.5) for high in (True, False)]


def run(standin=None, **params):
    netlist = STANDIN.read_text() if standin is None else standin
    for name, value in params.items():
        netlist, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value:g}", netlist, flags=re.M)
        assert count == 1, name
    deck = f"* startup bench on a stand-in\n.param vdd = {VDD}\n" + netlist + BENCH.read_text().replace(TOP, "")
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "run.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    if done.returncode or set(figures) != NAMES:
        raise RuntimeError(f"ngspice exited {done.returncode}:\n{done.stdout[-3000:]}")
    return figures


def copy_ua(ratio):
    return 1e6 * K * max(ratio * VDD - VT, 0) ** 2


def idd_ma(g0, g1, g2, ranges=(True, False)):
    return 1e3 * max(VDD * (g0 + g1 * vctl + g2 * high) for vctl, high in STATES if high in ranges)


RAMP_US, END_US, BAND, NEVER = 10.0, 510.0, 0.002, 10000.0


def tail_mean(amplitude, tau_us, t0_us=10.0):
    """Mean of amplitude exp(-(t - t0)/tau) over the run's last 10 us."""
    return amplitude * tau_us / 10.0 * (math.exp(-(END_US - 10.0 - t0_us) / tau_us) - math.exp(-(END_US - t0_us) / tau_us))


def settle_us(amplitude, tau_us, t0_us=10.0):
    """Time after the ramp at which vcm + OFS + amplitude exp(-(t - t0)/tau) enters the 2 mV band around its mean
    over the last 10 us (OFS drops out)."""
    return t0_us + tau_us * math.log(abs(amplitude) / (BAND + abs(tail_mean(amplitude, tau_us, t0_us)))) - RAMP_US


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

    def test_each_range_in_both_orders(self):
        # the 2 MHz range's extra current g2 of either sign: each range's figure is its own largest
        for g2 in (50e-6, -50e-6):
            figures = run(G0=300e-6, G1=100e-6, G2=g2)
            for name, high in (("idd_1m_ma", False), ("idd_2m_ma", True)):
                expected = idd_ma(300e-6, 100e-6, g2, (high,))
                self.assertAlmostEqual(figures[name], expected, delta=0.002 * expected, msg=f"{name}, g2 {g2:g}")


class Settling(unittest.TestCase):
    def test_settling_time(self):
        # 10 + 20 ln 50 and 10 + 40 ln 50 us after the ramp: 78.2 and 156.5 us
        for tau in (20, 40):
            figures = run(A=0.1, TAU=tau * 1e-6)
            self.assertAlmostEqual(figures["settle_us"], settle_us(0.1, tau), delta=0.2)
            self.assertAlmostEqual(figures["vos_mv"], 0.0, delta=0.01)

    def test_either_sign(self):
        figures = run(A=-0.1, TAU=20e-6)
        self.assertAlmostEqual(figures["settle_us"], settle_us(-0.1, 20), delta=0.2)

    def test_offset_in_both_signs(self):
        # a static offset is printed as vos_mv and leaves the settling, measured around it, unchanged
        for offset in (0.008, -0.008):
            figures = run(A=0.1, TAU=20e-6, OFS=offset)
            self.assertAlmostEqual(figures["vos_mv"], offset * 1e3, delta=0.02)
            self.assertAlmostEqual(figures["settle_us"], settle_us(0.1, 20), delta=0.2)

    def test_tail_left_at_the_end(self):
        # tau 100 us: 0.68 mV of the tail is left in the last 10 us; vos_mv carries it and the band moves with it
        tau = 100
        figures = run(A=0.1, TAU=tau * 1e-6, OFS=-0.003)
        self.assertAlmostEqual(figures["vos_mv"], -3 + 1e3 * tail_mean(0.1, tau), delta=0.02)
        self.assertAlmostEqual(figures["settle_us"], settle_us(0.1, tau), delta=0.5)

    def test_the_last_exit_counts(self):
        # a 1 us excursion of 5 mV at 300 us, long after the decay has entered the band
        for bump in (0.005, -0.005):
            figures = run(A=0.1, TAU=20e-6, BUMP=bump, TB=300e-6)
            self.assertAlmostEqual(figures["settle_us"], 301 - RAMP_US, delta=0.2)

    def test_inside_the_band_from_the_ramp_on(self):
        figures = run(A=0.001, OFS=0.01)
        self.assertEqual(figures["settle_us"], 0.0)
        self.assertAlmostEqual(figures["vos_mv"], 10.0, delta=0.02)

    def test_never_settles(self):
        self.assertEqual(run(SINE=0.005)["settle_us"], NEVER)

    def test_entering_the_band_near_the_window_end_fails(self):
        # tau 150 us: enters the band around the last 10 us' mean 70 us before the run's end, within the 100 us
        # it must hold for
        self.assertAlmostEqual(settle_us(0.1, 150) + RAMP_US, 440.0, delta=0.5)
        figures = run(A=0.1, TAU=150e-6)
        self.assertEqual(figures["settle_us"], NEVER)

    def test_garbled_stand_in_fails(self):
        # a stand-in cut off before its output: ngspice stops and no figure may be read
        netlist = STANDIN.read_text()
        with self.assertRaises(RuntimeError):
            run(standin=netlist[:netlist.index("bout vout")])


if __name__ == "__main__":
    unittest.main()
