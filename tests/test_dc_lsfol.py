"""Tests of the follower block bench's figures, in ngspice: benches/dc_lsfol.sp runs as it is on stand-ins for
the kit's devices (tests/cases/kit_standin.sp) and for mosres and lsfol (tests/cases/lsfol_standin.sp), whose
tuning, shift, sink current, margins, room and bandwidth have closed forms. Any ngspice error voids a run."""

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

BENCH = ROOT / "benches" / "dc_lsfol.sp"
KIT = ROOT / "tests" / "cases" / "kit_standin.sp"
CELLS = ROOT / "tests" / "cases" / "lsfol_standin.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
NAMES = ("itune_ua", "shift_mv", "shift_err_mv", "shift_lo_mv", "shift_hi_mv", "i_lsfol_ua", "margin_mv",
         "g_room_mv", "pm_min_deg", "fu_min_mhz", "copy_err_mv", "bw_mhz")
VDD = 1.8
KP_N = 100e-6           # stand-in nfet_01v8: Id = KP/2 (W/L) (Vgs - 0.4)^2 (1 + 0.01 Vds)
C_UNIT = 2e-15 * 625    # stand-in MIM unit of 25 x 25 um
X = 1 / (2 * math.pi * 2e6 * 32 * C_UNIT)


def run(mismatch=0, cells=None, **params):
    """The bench's figures; RuntimeError if ngspice fails, prints an error or leaves a figure out."""
    kit = re.sub(r"^\.param MC_MM_SWITCH = \S+$", f".param MC_MM_SWITCH = {mismatch}", KIT.read_text(), flags=re.M)
    cells = cells if cells is not None else CELLS.read_text()
    for name, value in params.items():
        cells, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value:g}", cells, flags=re.M)
        assert count == 1, name
    deck = f"* dc_lsfol bench on stand-ins\n.param vdd = {VDD}\n" + kit + cells + BENCH.read_text()
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "run.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout) if name in NAMES}
    if done.returncode or set(figures) != set(NAMES) or FAILED.search(log):
        raise RuntimeError(f"ngspice exited {done.returncode}:\n{log[-3000:]}")
    return figures


def tuned_overdrive(ku=1e-3, a=1.0):
    """v(nt) - VTN at which the stand-in unit reads X: KU A (v(nt) - VTN) = 1/X."""
    return 1 / (ku * a * X)


def stacked_leg(vov, vdd, lam=0.01):
    """Current of two level-1 stand-in units (W/L = 1) in series with one gate at overdrive vov: the node
    v1 between them where the lower unit's triode current equals the upper unit's saturated current."""
    def lower(v1):
        return KP_N * (vov * v1 - v1 * v1 / 2) * (1 + lam * v1)

    def upper(v1):
        return KP_N / 2 * (vov - v1) ** 2 * (1 + lam * (vdd - v1))
    lo, hi = 0.0, vov
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if lower(mid) < upper(mid) else (lo, mid)
    return lower((lo + hi) / 2)


class Tuning(unittest.TestCase):
    def test_shift_and_sink_current(self):
        figures = run()
        vov = tuned_overdrive()
        self.assertAlmostEqual(figures["shift_mv"], 1000 * vov, delta=0.5)
        # two legs of two units in series: the lower unit in triode at v1, the upper saturated above it
        itune = 2 * stacked_leg(vov, VDD) * 1e6
        self.assertAlmostEqual(figures["itune_ua"], itune, delta=0.005 * itune)
        self.assertEqual(figures["shift_err_mv"], 0)

    def test_unit_out_of_reach_fails(self):
        # a unit ten times too weak never reaches X with nt in 0.2 .. 1.4 V
        figures = run(KU=1e-4)
        self.assertEqual(figures["itune_ua"], 0)
        self.assertEqual(figures["shift_err_mv"], 1000)
        self.assertEqual(figures["pm_min_deg"], 0)


class Mismatch(unittest.TestCase):
    def test_shift_error_of_a_sample_both_signs(self):
        for dsh in (3e-3, -3e-3):
            figures = run(mismatch=1, DSH=dsh)
            self.assertAlmostEqual(figures["shift_err_mv"], 1000 * dsh, delta=0.05)


class Swing(unittest.TestCase):
    def test_shift_against_input_level(self):
        figures = run(E1=0.05)
        self.assertAlmostEqual(figures["shift_lo_mv"], -0.16 * 0.05 * 1000, delta=0.05)
        self.assertAlmostEqual(figures["shift_hi_mv"], 0.16 * 0.05 * 1000, delta=0.05)

    def test_room_of_g_at_twice_itune_and_the_top_input(self):
        figures = run(E1=0.05)
        # the bisection on the sink current puts v(nt) - VTN at sqrt(2) times its tuned value
        g_top = VDD / 2 + 0.16 + math.sqrt(2) * tuned_overdrive() + 0.05 * 0.16
        self.assertAlmostEqual(figures["g_room_mv"], 1000 * (VDD - g_top), delta=1)


class Margin(unittest.TestCase):
    def test_least_margin_in_both_orders(self):
        for m1, m2 in ((0.3, 0.2), (0.2, 0.3)):
            figures = run(M1=m1, M2=m2)
            self.assertAlmostEqual(figures["margin_mv"], 200, delta=1)

    def test_missing_device_fails(self):
        # a follower without one of the devices the margin reads must void the run, not pass it
        cells = re.sub(r"^xm2 .*\n", "", CELLS.read_text(), flags=re.M)
        with self.assertRaises(RuntimeError):
            run(cells=cells)


class Bandwidth(unittest.TestCase):
    def test_pole_of_the_output_resistance_on_the_gate_load(self):
        # RG onto the bench's 0.7 pF: one pole; 50 kOhm and 200 kOhm, four times apart
        for rg in (50e3, 200e3):
            figures = run(RG=rg)
            pole = 1 / (2 * math.pi * rg * 0.7e-12) / 1e6
            self.assertAlmostEqual(figures["bw_mhz"], pole, delta=0.01 * pole, msg=rg)

    def test_no_pole_in_the_sweep_reads_its_end(self):
        self.assertEqual(run()["bw_mhz"], 1000)


class Loop(unittest.TestCase):
    def test_a_state_without_a_crossing_voids_both_loop_figures(self):
        # the loop-gain copy is the bench's own OTA on the kit stand-in; at twice the stand-in's tuned
        # current its replica leaves the sink no room and the DC loop gain falls under 20 dB
        figures = run()
        self.assertEqual(figures["pm_min_deg"], 0)
        self.assertEqual(figures["fu_min_mhz"], 0)


if __name__ == "__main__":
    unittest.main()
