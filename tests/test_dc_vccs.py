"""Tests of the VCCS block bench's overload figures, in ngspice: benches/dc_vccs.sp runs as it is on stand-ins for
the kit's devices (tests/cases/kit_standin.sp), for the bias cell (tests/cases/bias_standin.sp) and for vccs
and cabuf (tests/cases/vccs_standin.sp). The
stand-in's x follows y exactly and its z sinks ix - K3 ix^3, so the x current, the z current's distortion and
the tone level of 1 % THD have closed forms; its folds and buffer devices carry currents set by their gates.
Any ngspice error voids a run."""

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

BENCH = ROOT / "benches" / "dc_vccs.sp"
KIT = ROOT / "tests" / "cases" / "kit_standin.sp"
CELLS = ROOT / "tests" / "cases" / "vccs_standin.sp"
BIAS = ROOT / "tests" / "cases" / "bias_standin.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
NAMES = ("thd_z_dbc", "ix_pk_ua", "clip_up_ratio", "clip_dn_ratio", "overload_ratio", "vtr_v", "iz_resid_ua",
         "rout_z_kohm", "gm_us")
VDD = 1.8
TEST = 0.14                                  # the IM3 test's peak at the output, V
W0 = 2 * math.pi * 2e6
C_UNIT = 2e-15 * 625                         # stand-in MIM unit of 25 x 25 um; C5 = Ct = 32 of them
X = 1 / (W0 * 32 * C_UNIT)
# x = y: R6 = 2 X and C5 against n5 = y (1 + j/2) carry y / X in phase; the 400 fF wire adds j w 400 fF
ADMITTANCE = abs(1 / X + 1j * W0 * 400e-15)
KAPPA = 0.01 / (0.25 + 0.75 * 0.01)          # K3 I^2 at which (K3 I^3 / 4) / (I - 3/4 K3 I^3) = 1 %


def run(cells=None, **params):
    """The bench's figures; RuntimeError if ngspice fails, prints an error or leaves a figure out."""
    cells = cells if cells is not None else CELLS.read_text()
    for name, value in params.items():
        cells, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value:g}", cells, flags=re.M)
        assert count == 1, name
    deck = (f"* dc_vccs bench on stand-ins\n.param vdd = {VDD}\n" + KIT.read_text() + BIAS.read_text() + cells
            + BENCH.read_text())
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "run.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    log = done.stdout + done.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout) if name in NAMES}
    if done.returncode or set(figures) != set(NAMES) or FAILED.search(log):
        raise RuntimeError(f"ngspice exited {done.returncode}:\n{log[-3000:]}")
    return figures


def k3_for(ratio):
    """The stand-in's K3 that puts 1 % THD of the z current at ratio times the test level."""
    return KAPPA / (ratio * TEST * ADMITTANCE) ** 2


class Overload(unittest.TestCase):
    def test_level_of_one_percent_thd(self):
        # above and below the row's 1.5, a factor of 2 apart from each other's neighbours
        for ratio in (0.7, 1.8, 3.0):
            figures = run(K3=k3_for(ratio))
            self.assertAlmostEqual(figures["overload_ratio"], ratio, delta=0.012 * ratio, msg=ratio)

    def test_thd_and_x_current_at_the_test_level(self):
        k3 = k3_for(1.8)
        figures = run(K3=k3)
        current = TEST * ADMITTANCE
        self.assertAlmostEqual(figures["ix_pk_ua"], current * 1e6, delta=0.002 * current * 1e6)
        thd = 20 * math.log10(k3 * current ** 2 / 4 / (1 - 0.75 * k3 * current ** 2))
        self.assertAlmostEqual(figures["thd_z_dbc"], thd, delta=0.1)

    def test_linear_z_reads_the_bracket_end(self):
        figures = run(K3=0)
        self.assertGreater(figures["overload_ratio"], 3.9)
        self.assertLessEqual(figures["overload_ratio"], 4.0)

    def test_trim_null_and_output_resistance(self):
        # RZ sinks vcm / RZ from z, which the trim source gives back by sinking less; 1 and 3 MOhm
        for rz in (1e6, 3e6):
            figures = run(K3=0, RZ=rz)
            self.assertAlmostEqual(figures["vtr_v"], VDD - 0.5 + VDD / 2 / (rz * 10e-6), delta=1e-3, msg=rz)
            self.assertAlmostEqual(figures["iz_resid_ua"], 0, delta=0.01, msg=rz)
            self.assertAlmostEqual(figures["rout_z_kohm"], rz / 1e3, delta=0.001 * rz / 1e3, msg=rz)

    def test_transconductance_at_dc(self):
        # x = y into R6 = 2 X (C5 carries nothing at 10 Hz): z takes y / (2 X)
        figures = run(K3=0)
        self.assertAlmostEqual(figures["gm_us"], 1e6 / (2 * X), delta=0.001 * 1e6 / (2 * X))


class Clip(unittest.TestCase):
    @staticmethod
    def expected(vup, kup, vdn, kdn):
        fold = 25 * 10e-6 * (1 + 0.01 * VDD)                            # 24 units and the trim, or 25 units
        up = 50e-6 * (vup + kup * TEST - 0.1) ** 2 * (1 + 0.01 * 1.1)     # native W/L = 1, 1.1 V across
        down = 4 * 25e-6 * (vdn + kdn * TEST - 0.4) ** 2 * (1 + 0.01 * 1.1)
        return fold / up, fold / down

    def test_fold_over_each_device_peak_in_both_orders(self):
        # the pull-up peaks at the tone's top, the pull-down at its bottom; each side larger in turn
        for vup, kup, vdn, kdn in ((0.6, 1.0, 0.7, 0.5), (0.5, 0.5, 0.8, 1.0)):
            figures = run(K3=0, VUP=vup, KUP=kup, VDN=vdn, KDN=kdn)
            up, down = self.expected(vup, kup, vdn, kdn)
            self.assertAlmostEqual(figures["clip_up_ratio"], up, delta=0.003 * up, msg=(vup, kup))
            self.assertAlmostEqual(figures["clip_dn_ratio"], down, delta=0.003 * down, msg=(vdn, kdn))

    def test_missing_fold_unit_fails(self):
        cells = re.sub(r"^xmp7 .*\n", "", CELLS.read_text(), flags=re.M)
        with self.assertRaises(RuntimeError):
            run(cells=cells, K3=0)


if __name__ == "__main__":
    unittest.main()
