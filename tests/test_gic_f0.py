"""Tests of the gic_f0 bench, in ngspice: benches/gic_f0.sp runs as it is on a stand-in for the gic
(tests/cases/gic_f0_standin.sp), an ideal inductor with a known parallel resistance, against 40.5 pF.
f0 = 1 / (2 pi sqrt(L C)) and the core's 1/Q = X / R with X = 1 / (w0 C)."""

import math
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "gic_f0.sp"
STANDIN = ROOT / "tests" / "cases" / "gic_f0_standin.sp"
FIGURE = re.compile(r"^(gic_f0_mhz|gic_inv_q) = (\S+)\s*$", re.M)
CT = 40.5e-12


def run(l_gic, r_gic):
    """{figure: value} the bench prints on the stand-in."""
    netlist = STANDIN.read_text()
    netlist = netlist.replace(".param L_GIC = 156.2u", f".param L_GIC = {l_gic:.6g}")
    netlist = netlist.replace(".param R_GIC = 1e12", f".param R_GIC = {r_gic:.6g}")
    # the stand-in holds the bias cell too: the bench's include of the project's one goes
    bench = BENCH.read_text().replace(".include $ROOT/cells/bias.spice", "")
    deck = "* gic_f0 bench on a stand-in\n.param vdd = 1.8\n" + netlist + bench
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "run.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    if done.returncode:
        raise RuntimeError(f"ngspice exited {done.returncode}:\n{done.stdout[-3000:]}")
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}


def f0_mhz(l_gic):
    return 1e-6 / (2 * math.pi * math.sqrt(l_gic * CT))


def inv_q(l_gic, r_gic):
    return 1 / (2 * math.pi * f0_mhz(l_gic) * 1e6 * CT) / r_gic


class Resonance(unittest.TestCase):
    def test_known_f0(self):
        for l_gic in (156.2e-6, 2 * 156.2e-6):
            found = run(l_gic, 1e12)
            self.assertAlmostEqual(found["gic_f0_mhz"], f0_mhz(l_gic), delta=0.005 * f0_mhz(l_gic))
            self.assertAlmostEqual(found["gic_inv_q"], 0, delta=1e-3)

    def test_loss_and_its_sign(self):
        for r_gic in (100e3, -100e3, 50e3):
            found = run(156.2e-6, r_gic)
            self.assertAlmostEqual(found["gic_inv_q"], inv_q(156.2e-6, r_gic), delta=0.05 * abs(inv_q(156.2e-6, r_gic)))

    def test_no_resonance_prints_nothing(self):
        # f0 near 0.1 MHz, outside the sweep: no figure, so the row fails
        self.assertEqual(run(60e-3, 1e12), {})


if __name__ == "__main__":
    unittest.main()
