"""Tests of the resistor unit bench's figures, in ngspice: benches/dc_mosres.sp runs as it is on stand-ins for
the kit's devices (tests/cases/kit_standin.sp) and for mosres and lsfol (tests/cases/lsfol_standin.sp). The
stand-in unit's current is a polynomial in the voltage across it, so its resistance, harmonics and
intermodulation have closed forms. Any ngspice error voids a run."""

import math
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from spicerun import FAILED  # noqa: E402

BENCH = ROOT / "benches" / "dc_mosres.sp"
KIT = ROOT / "tests" / "cases" / "kit_standin.sp"
CELLS = ROOT / "tests" / "cases" / "lsfol_standin.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
NAMES = ("itune_ua", "r_unit_kohm", "r_half_ratio", "r_lo_kohm", "r_hi_kohm", "hd3_real_dbc", "hd3_ideal_dbc",
         "hd2_real_dbc", "hd2_bal_dbc", "im3_real_dbc", "im3_ideal_dbc")
VDD = 1.8
KP_N = 100e-6           # stand-in nfet_01v8: Id = KP/2 (W/L) (Vgs - 0.4)^2 (1 + 0.01 Vds)
C_UNIT = 2e-15 * 625    # stand-in MIM unit of 25 x 25 um
X = 1 / (2 * math.pi * 2e6 * 32 * C_UNIT)
KU = 1e-3               # the stand-in's defaults: conductance KU times the gate shift, shift = nt - 0.4 V
ONE = 0.14              # one tone's peak, V
TWO = 0.07              # each of two tones' peak, V


def run(**params):
    """The bench's figures; RuntimeError if ngspice fails, prints an error or leaves a figure out."""
    cells = CELLS.read_text()
    for name, value in params.items():
        cells, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value:g}", cells, flags=re.M)
        assert count == 1, name
    deck = f"* dc_mosres bench on stand-ins\n.param vdd = {VDD}\n" + KIT.read_text() + cells + BENCH.read_text()
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "run.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    log = done.stdout + done.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout) if name in NAMES}
    if done.returncode or set(figures) != set(NAMES) or FAILED.search(log):
        raise RuntimeError(f"ngspice exited {done.returncode}:\n{log[-3000:]}")
    return figures


def sink_current(vnt):
    """ibt into the bench's four stand-in diode units (W/L = 1) at nt = vnt."""
    return 4 * KP_N / 2 * (vnt - 0.4) ** 2 * (1 + 0.01 * vnt)


def nt_at(ibt):
    """nt at which the four diode units carry ibt (bisection; the current rises with nt)."""
    lo, hi = 0.4, 2.0
    for _ in range(100):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if sink_current(mid) < ibt else (lo, mid)
    return (lo + hi) / 2


def tuned_shift(e1=0.0, e2=0.0, ku=KU, k2=0.0):
    """The gate shift at vcm once tuned: with 10 mV across, b's follower adds E1 10 mV + E2 (10 mV)^2, and
    KU (shift + that / 2) + K2 10 mV = 1 / X."""
    return 1 / (ku * X) - (e1 * 0.01 + e2 * 1e-4) / 2 - k2 * 0.01 / ku


def dbc(num, den):
    return 20 * math.log10(abs(num) / abs(den))


class Resistance(unittest.TestCase):
    def test_tuned_unit_half_and_tuning_range(self):
        figures = run()
        vov = tuned_shift()
        itune = sink_current(0.4 + vov)
        self.assertAlmostEqual(figures["itune_ua"], itune * 1e6, delta=0.002 * itune * 1e6)
        self.assertAlmostEqual(figures["r_unit_kohm"], X / 1e3, delta=0.001 * X / 1e3)
        self.assertAlmostEqual(figures["r_half_ratio"], 2, delta=0.001)
        for name, scale in (("r_lo_kohm", 0.3), ("r_hi_kohm", 2)):
            r = 1 / (KU * (nt_at(scale * itune) - 0.4)) / 1e3
            self.assertAlmostEqual(figures[name], r, delta=0.002 * r, msg=name)
        self.assertGreater(figures["r_lo_kohm"], figures["r_unit_kohm"])
        self.assertLess(figures["r_hi_kohm"], figures["r_unit_kohm"])

    def test_unit_out_of_reach_voids_every_figure(self):
        # a unit a hundred times too weak never reaches X with Itune up to 100 uA
        figures = run(KU=1e-5)
        self.assertEqual(figures["itune_ua"], 0)
        for name in ("hd3_real_dbc", "hd3_ideal_dbc", "hd2_real_dbc", "hd2_bal_dbc", "im3_real_dbc",
                     "im3_ideal_dbc"):
            self.assertEqual(figures[name], 0, msg=name)


class Distortion(unittest.TestCase):
    """i = KU s v + (KU E1/2 + K2) v^2 + (KU E2/2 + K3) v^3 with the real followers and one terminal at vcm (the
    a side's shift carries E1 v + E2 v^2), and KU s v + K2 v^2 + K3 v^3 with the ideal ones: one tone of peak A
    gives a second harmonic of (KU E1/2 + K2) A^2 / 2 and a third of c3 A^3 / 4 on a fundamental of
    KU s A + 3/4 c3 A^3; two tones of A each give 3/4 c3 A^3 at 2 f1 - f2 and 2 f2 - f1 on
    KU s A + 9/4 c3 A^3. Driven balanced (a and b move by +-v/2), the followers' E1 terms cancel:
    i = KU s v + K2 v^2 + (KU E2/4 + K3) v^3, a second harmonic of K2 A^2 / 2 alone."""

    def check(self, e1, e2, k3, k2=0.0):
        figures = run(E1=e1, E2=e2, K3=k3, K2=k2)
        g1 = KU * tuned_shift(e1, e2, k2=k2)
        for copy, c3 in (("real", KU * e2 / 2 + k3), ("ideal", k3)):
            hd3 = dbc(c3 * ONE ** 3 / 4, g1 * ONE + 0.75 * c3 * ONE ** 3)
            self.assertAlmostEqual(figures[f"hd3_{copy}_dbc"], hd3, delta=0.1, msg=(copy, e2, k3))
            im3 = dbc(0.75 * c3 * TWO ** 3, g1 * TWO + 2.25 * c3 * TWO ** 3)
            self.assertAlmostEqual(figures[f"im3_{copy}_dbc"], im3, delta=0.1, msg=(copy, e2, k3))
        hd2 = dbc((KU * e1 / 2 + k2) * ONE ** 2 / 2, g1 * ONE + 0.75 * (KU * e2 / 2 + k3) * ONE ** 3)
        self.assertAlmostEqual(figures["hd2_real_dbc"], hd2, delta=0.1)
        if k2:
            hd2_bal = dbc(k2 * ONE ** 2 / 2, g1 * ONE + 0.75 * (KU * e2 / 4 + k3) * ONE ** 3)
            self.assertAlmostEqual(figures["hd2_bal_dbc"], hd2_bal, delta=0.1)
        return figures

    def test_followers_add_distortion(self):
        # the real followers' E2 adds to the unit's own K3: the real copy reads 9.5 dB more
        figures = self.check(0.05, 2 * 4e-3 / KU, 2e-3)
        self.assertGreater(figures["hd3_real_dbc"], figures["hd3_ideal_dbc"] + 6)
        # no even term in the unit: the followers' E1 leaves the balanced drive's second harmonic at nothing
        self.assertLess(figures["hd2_bal_dbc"], figures["hd2_real_dbc"] - 40)

    def test_followers_cancel_distortion(self):
        # the other order: E2 of the opposite sign takes two thirds of K3 away in the real copy only
        figures = self.check(0.02, -2 * 4e-3 / KU, 6e-3)
        self.assertLess(figures["hd3_real_dbc"], figures["hd3_ideal_dbc"] - 6)

    def test_balanced_drive_reads_the_even_term_alone(self):
        # K2 of a lost cancellation, -37.6 dBc balanced; the followers' E1 of 0.4 adds twice K2 to the one-sided
        # figure (9.5 dB higher), which the balanced figure must not take in; twice K2 reads 6.0 dB more
        one = self.check(0.4, 0.0, 2e-3, k2=1e-4)
        self.assertGreater(one["hd2_real_dbc"], one["hd2_bal_dbc"] + 6)
        two = self.check(0.4, 0.0, 2e-3, k2=2e-4)
        self.assertAlmostEqual(two["hd2_bal_dbc"] - one["hd2_bal_dbc"], 20 * math.log10(2), delta=0.2)


if __name__ == "__main__":
    unittest.main()
