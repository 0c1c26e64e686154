"""Tests of the ring bench's decay measurement, in ngspice: benches/ring.sp runs as it is on a stand-in
for kalma_gyrator (tests/cases/ring_standin.sp), an ideal resonator whose Q is known in each state.
The envelope of a ringing of pole Q falls by 20 log10(e) 24 pi / Q = 654.9 / Q dB over 24 periods."""

import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ring.sp"
TOP = ".include $ROOT/cells/kalma_gyrator.spice\n"    # the bench's top cell; the stand-in replaces it
STANDIN = ROOT / "tests" / "cases" / "ring_standin.sp"
FIGURE = re.compile(r"^decay_db = (\S+)\s*$", re.M)
STATE = re.compile(r"^ring (\S+): .*decay (\S+) dB", re.M)
X = 159.15                       # Ohm, sqrt(L/C) of the stand-in
SOURCE = 100                     # Ohm, the bench's source resistance in series with RQ


def envelope_db(q):
    return 654.9 / q


def run(q_low, q_high=None, offset=0.0, growing=False):
    """(decay_db, {state: decay}) of the bench on the stand-in. q_low applies at vctl = 0.3 V and
    q_high at 1.5 V. Each Q is set by RQ and, for the higher damping, a conductance across the tank."""
    q_high = q_low if q_high is None else q_high
    q_top = max(q_low, q_high)
    rq = q_top * X - SOURCE
    extra = {q: 1 / (q * X) - 1 / (q_top * X) for q in (q_low, q_high)}
    if growing:
        extra = {q: -2 / (q_top * X) for q in (q_low, q_high)}
    netlist = STANDIN.read_text()
    netlist = netlist.replace(".param RQ = 3083.1", f".param RQ = {rq:.6g}")
    netlist = netlist.replace(".param G_LO = 0", f".param G_LO = {extra[q_low]:.6g}")
    netlist = netlist.replace(".param G_HI = 0", f".param G_HI = {extra[q_high]:.6g}")
    netlist = netlist.replace(".param NODE_OFFSET = 0", f".param NODE_OFFSET = {offset:g}")
    deck = "* ring bench on a stand-in\n.param vdd = 1.8\n" + netlist + BENCH.read_text().replace(TOP, "")
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "run.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    found = FIGURE.findall(done.stdout)
    if done.returncode or len(found) != 1:
        raise RuntimeError(f"ngspice exited {done.returncode}, {len(found)} figures:\n{done.stdout[-3000:]}")
    return float(found[0]), {name: float(value) for name, value in STATE.findall(done.stdout)}


class Decay(unittest.TestCase):
    def test_known_q(self):
        for q in (20.0, 10.0):
            least, states = run(q)
            self.assertEqual(len(states), 6)
            self.assertAlmostEqual(least, envelope_db(q), delta=0.05 * envelope_db(q))

    def test_least_state_in_both_orders(self):
        for q_low, q_high in ((30.0, 12.0), (12.0, 30.0)):
            least, states = run(q_low, q_high)
            self.assertAlmostEqual(least, envelope_db(30.0), delta=0.05 * envelope_db(30.0))
            self.assertGreater(max(states.values()), envelope_db(12.0) * 0.9)

    def test_growing_ringing_reads_no_decay(self):
        least, _ = run(20.0, growing=True)
        self.assertLessEqual(least, 0)

    def test_core_away_from_vcm_reads_zero(self):
        least, states = run(20.0, offset=0.3)
        self.assertEqual(least, 0)
        self.assertTrue(all(value == 0 for value in states.values()))


if __name__ == "__main__":
    unittest.main()
