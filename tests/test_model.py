"""Tests of the filter's Python model (model/) and of its command bench's reading (benches/model.py): the
resonator's closed form, vcm's source resistance in series with R6, a factor-of-2 error caught, the VCCS's
parameters recovered from the block bench's two runs, the resistor units read from a netlist (one of R2's
two units missing moves Q), gate lines that follow their nodes, a drawn VCCS carved out of an extraction,
a missing block-bench figure and a garbled input refused."""

import importlib.util
import sys
import unittest
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import gyrator, netlist  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

X = 1 / (2 * np.pi * 2e6 * 40.5e-12)      # the unit at 2 MHz
IDEAL = gyrator.Follower(k0=1, tau=0, ro=0, lo=0, gin=0, cin=0, kz0=1, tauz=0)


def section(c5=40.5e-12, ct=40.5e-12, a=2.0, rq=4 * X):
    """An ideal gic (ideal followers, no parasitics) with Ct at p, Rq from a zero-ohm source."""
    cmat = np.zeros((5, 5))
    cmat[0, 0] = ct
    cmat[3, 3] = cmat[4, 4] = c5
    cmat[3, 4] = cmat[4, 3] = -c5
    g = {"r2": a / X, "r3": 1 / (a * X), "r4": 1 / (a * X), "r6": 1 / (a * X), "rq": 1 / rq}
    return gyrator.Section(g=g, rs=0.0, cmat=cmat, vccs_a=IDEAL, vccs_b=IDEAL, extra={"ct_total": ct})


class Resonator(unittest.TestCase):
    def test_closed_form(self):
        sec = section()
        inductance = gyrator.ideal_inductance(40.5e-12, X / 2, 2 * X, 2 * X, 2 * X)
        self.assertAlmostEqual(inductance, X ** 2 * 40.5e-12, delta=1e-12 * inductance)
        f0, q = gyrator.ideal_f0_q(4 * X, 40.5e-12, inductance)
        self.assertAlmostEqual(f0, 2e6, delta=1e-6 * 2e6)
        self.assertAlmostEqual(q, 4.0, places=9)
        # the nodal solve gives the same H(s) as the closed form, at every frequency
        f = np.geomspace(0.5e6, 8e6, 50)
        h = gyrator.response(sec, f)
        ideal = gyrator.ideal_response(2j * np.pi * f, 4 * X, 40.5e-12, inductance)
        np.testing.assert_allclose(h, ideal, rtol=1e-9)
        f0_m, q_m, gain, noise = gyrator.predict(sec, 2e6)[:4]
        self.assertAlmostEqual(f0_m / 2e6, 1.0, delta=1e-4)
        self.assertAlmostEqual(q_m, 4.0, delta=4e-3)
        self.assertAlmostEqual(gain, 0.0, delta=1e-3)

    def test_imbalance_holds_l(self):
        for a in (1.0, 1.5, 3.0, 4.0):
            f0, q = gyrator.predict(section().with_imbalance(a), 2e6)[:2]
            self.assertAlmostEqual(f0 / 2e6, 1.0, delta=1e-4)
            self.assertAlmostEqual(q, 4.0, delta=4e-3)

    def test_c3_cancels_a_c3_over_c5(self):
        sec = section()
        sec.cmat[1, 1] += 1e-12
        sec.cmat[2, 2] += 1e-12
        sec.cmat[1, 2] -= 1e-12
        sec.cmat[2, 1] -= 1e-12
        inv_q = gyrator.inductor_inv_q(sec, 2e6)
        self.assertAlmostEqual(inv_q, -2 * 1e-12 / 40.5e-12, delta=2e-3)

    def test_rcm_adds_to_r6(self):
        # L = C5 R2 R4 (R6 + Rcm) / R3: f0 falls by sqrt(R6 / (R6 + Rcm)), Q by the same
        rcm = 0.1 * 2 * X
        f0, q = gyrator.predict(replace(section(), rcm=rcm), 2e6)[:2]
        ratio = np.sqrt(2 * X / (2 * X + rcm))
        self.assertAlmostEqual(f0 / 2e6, ratio, delta=2e-4)
        self.assertAlmostEqual(q / 4, ratio, delta=2e-3)
        inductance = gyrator.ideal_inductance(40.5e-12, X / 2, 2 * X, 2 * X, 2 * X, rcm)
        self.assertAlmostEqual(gyrator.ideal_f0_q(4 * X, 40.5e-12, inductance)[0] / 2e6, ratio, places=9)

    def test_z_share_of_y_moves_l(self):
        # z drawing Yzy Vp = g Vp from n4 besides Ix = G6 Vp (an ideal gic otherwise): z draws (G6 + g) Vp,
        # as R6 of 1 / (G6 + g) would, so L = C5 R2 R4 / (R3 (G6 + g)) and f0 rises by sqrt(1 + g / G6)
        g = 0.1 / (2 * X)
        sec = replace(section(), vccs_a=replace(IDEAL, gzy=g))
        f0 = gyrator.predict(sec, 2e6)[0]
        self.assertAlmostEqual(f0 / 2e6, np.sqrt(1.1), delta=2e-4)

    def test_factor_of_two_caught(self):
        f0 = gyrator.predict(section(), 2e6)[0]
        f0_c5 = gyrator.predict(section(c5=81e-12), 2e6)[0]
        self.assertAlmostEqual(f0_c5 / f0, 1 / np.sqrt(2), delta=1e-3)
        sec = section()
        g = dict(sec.g)
        g["r2"] /= 2           # R2 doubled: L doubles, Q = Rq sqrt(Ct / L) falls to 4 / sqrt 2
        f0_r2, q_r2 = gyrator.predict(replace(sec, g=g), 2e6)[:2]
        self.assertAlmostEqual(f0_r2 / f0, 1 / np.sqrt(2), delta=1e-3)
        self.assertAlmostEqual(q_r2, 4 / np.sqrt(2), delta=0.01)

    def test_noise_of_rq_is_kt_over_ct(self):
        # Rq's noise alone, over all frequencies, is kT/Ct at the output of the (lossless) resonator
        sec = section()
        f = np.geomspace(2e3, 2e9, 20001)
        shares, total = gyrator.output_noise(sec, f)
        kt_c = gyrator.K_BOLTZMANN * 300.15 / 40.5e-12
        self.assertAlmostEqual(np.trapezoid(shares["i:rq"], f) / kt_c, 1.0, delta=0.02)
        self.assertTrue(np.all(total >= shares["i:rq"]))

    def test_measure_refuses_a_peak_at_the_end(self):
        f = np.geomspace(1e6, 4e6, 100)
        with self.assertRaises(gyrator.MeasureError):
            gyrator.peak_and_band(f, 1 / f)


NETLIST = """
.subckt gic p vcm gp en vdd vss nb pb nt
xa p n6 n4 tr vdd vss nb pb vccs
xb n5 n3 vdd vss nb pb vccs_gnd
xr2a p n3 gp g3 en vdd vss mosres
xr2b p n3 gp g3 en vdd vss mosres
xr3 n3 n4 g3 g4 en vdd vss mosres
xr3b n3 n4 g3 g4 en vdd vss mosres
xr4 n4 n5 g4 g5 en vdd vss mosres
xr4b n4 n5 g4 g5 en vdd vss mosres
xr6 n6 vcm g6 gcm en vdd vss mosres
xr6b n6 vcm g6 gcm en vdd vss mosres
xc5 n5 n6 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xf p gp vdd vss nb pb nt lsfol
xf3 n3 g3 vdd vss nb pb nt lsfol
xf4 n4 g4 vdd vss nb pb nt lsfol
xf5 n5 g5 vdd vss nb pb nt lsfol
xf6 n6 g6 vdd vss nb pb nt lsfol
xfcm vcm gcm vdd vss nb pb nt lsfol
.ends gic
.subckt mosres a b ga gb en vdd vss
xh0 a ga h1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9
xh1 h1 ga h2 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9
xh2 h2 ga h3 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9
xh3 h3 ga b vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9
xk0 a gb k1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9
xk1 k1 gb k2 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9
xk2 k2 gb k3 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9
xk3 k3 gb b vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9
xj0 a ga2 j1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9
xj1 j1 ga2 j2 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9
xj2 j2 ga2 j3 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9
xj3 j3 ga2 b vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9
xi0 a gb2 i1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9
xi1 i1 gb2 i2 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9
xi2 i2 gb2 i3 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9
xi3 i3 gb2 b vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9
.ends mosres
.subckt lsfol in g vdd vss nb pb nt
xr1 vdd g s vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9
xm1 d1 in t vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4
xm2 g s t vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4
.ends lsfol
.subckt kalma_gyrator vin vout vcm vctl rng qsel vdd vss
xrq1 vin q1 gin gq1 en vdd vss mosres
xrq2 q1 vout gq1 gout en vdd vss mosres
xgic vout vcm gout en vdd vss nb pb nt gic
xct vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xfin vin gin vdd vss nb pb nt lsfol
xfq1 q1 gq1 vdd vss nb pb nt lsfol
.ends kalma_gyrator
"""


class Netlist(unittest.TestCase):
    def test_units_between_terminals(self):
        fil = netlist.Filter(NETLIST)
        for rng in ("1MHz", "2MHz"):
            units, stray = fil.resistors(rng)
            self.assertEqual(stray, {})
            for name, value in (("r2", 2), ("r3", 2), ("r4", 2), ("r6", 2), ("rq", 0.5)):
                self.assertAlmostEqual(units[name], value, places=9)

    def test_missing_unit_of_r2(self):
        fil = netlist.Filter(NETLIST.replace("xr2b p n3 gp g3 en vdd vss mosres\n", ""))
        self.assertAlmostEqual(fil.resistors("2MHz")[0]["r2"], 1.0, places=9)

    def test_capacitors_on_the_nodes(self):
        fil = netlist.Filter(NETLIST, "cload vout 0 0.5p")
        cmat = fil.capacitance("2MHz", {g: 1.25e-12 for g in fil.mim_geometries()})
        self.assertAlmostEqual(-cmat[3, 4], 1.25e-12, delta=1e-18)            # C5
        self.assertAlmostEqual(cmat[0].sum(), 1.75e-12, delta=1e-18)          # Ct and the load

    def test_gate_line_follows_its_node(self):
        # a capacitor from n5 to the gate line g6 (which follows n6 by kf): n5's row gets C at n5, -kf C at n6
        text = NETLIST.replace("xc5 n5 n6", "cg n5 g6 1p\nxc5 n5 n6")
        fil = netlist.Filter(text)
        base = netlist.Filter(NETLIST).capacitance("2MHz", {g: 1e-12 for g in fil.mim_geometries()})
        cmat = fil.capacitance("2MHz", {g: 1e-12 for g in fil.mim_geometries()}, gate_gain=1.1)
        self.assertEqual(fil.gate_input["xgic.g6"], "xgic.n6")
        self.assertAlmostEqual(cmat[3, 3] - base[3, 3], 1e-12, delta=1e-18)
        self.assertAlmostEqual(cmat[3, 4] - base[3, 4], -1.1e-12, delta=1e-18)
        self.assertAlmostEqual(cmat[4, 3] - base[4, 3], 0, delta=1e-18)

    def test_drawn_vccs_carved(self):
        # an extracted gic: VCCS A's devices named by their inner nets, one net unnamed
        gic = """.subckt gic p vcm gp en vdd vss nb pb nt
x1 xa_o p xa_t vss sky130_fd_pr__nfet_05v0_nvt w=25 l=2
x2 vdd xa_o n6 vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9
x3 xa_t nb net_1 vss sky130_fd_pr__nfet_01v8 w=2 l=2
x4 net_1 vss vss sky130_fd_pr__res_high_po_0p35 l=17
x5 n4 xa_o xa_t vss sky130_fd_pr__nfet_01v8 w=2 l=2
x6 xb_o n5 vss vss sky130_fd_pr__nfet_05v0_nvt w=25 l=2
x7 vdd xb_o n3 vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9
x8 n5 n6 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
c1 xa_o n5 1f
c2 n5 n6 2f
.ends gic
"""
        cells = netlist.parse(gic)
        drawn = netlist.drawn_vccs(cells)
        text_a, inner_a = drawn["a"]
        self.assertEqual(inner_a, {"xa_o", "xa_t", "net_1"})
        self.assertIn("x4 net_1 vss vss", text_a)
        self.assertIn("c1 xa_o vss 1f", text_a)           # a coupling to n5, no port of A: to AC ground
        self.assertIn("x5 z xa_o xa_t", text_a)
        self.assertNotIn("x8", text_a)
        self.assertIn("x7 vdd xb_o x vss", drawn["b"][0])
        self.assertEqual(netlist.drawn_vccs(netlist.parse(NETLIST)), {})       # the schematic: the cells
        with self.assertRaises(netlist.NetlistError):
            netlist.drawn_vccs(netlist.parse(gic.replace("x5 n4 xa_o", "x5 m3 xa_o")))

    def test_garbled_netlist_refused(self):
        with self.assertRaises(netlist.NetlistError):
            netlist.Filter(NETLIST.replace("xct vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25",
                                           "xct vout vss mosres"))
        with self.assertRaises(netlist.NetlistError):
            netlist.Filter(NETLIST.replace(".subckt kalma_gyrator", ".subckt other"))
        with self.assertRaises(netlist.NetlistError):
            netlist.number("1.2.3p")


class FollowerReading(unittest.TestCase):
    def test_two_runs_recover_the_block(self):
        # a known linear VCCS: x = k y - Zo Ix, Iy = Yin y + m Ix, Iz = kz Ix + Yzy y, x loaded by RL
        w = 2 * np.pi * 2e6
        k, zo, yin, m, kz, yzy = 0.993 - 0.0087j, 2.1 + 6.9j, 1e-7 + 5.6e-6j, -2e-5 + 8e-6j, 0.989 - 0.006j, -9e-7 + 1.5e-6j
        rl = bench.RL
        x1 = k / (1 + zo / rl)                      # run 1: y = 1, Ix = x / RL
        ix1 = x1 / rl
        x2 = zo / (1 + zo / rl)                     # run 2: 1 A into x, y = 0, Ix = x / RL - 1
        ix2 = x2 / rl - 1
        self.assertAlmostEqual(abs(x2 - (-zo * ix2)), 0, places=9)
        # the bench reads the sources' branch currents: minus what y and z draw
        fol, k_read = bench.follower(w, -(yin + m * ix1), x1, -(kz * ix1 + yzy), x2, -(kz * ix2), -(m * ix2), True)
        self.assertAlmostEqual(abs(k_read - k), 0, places=9)
        self.assertAlmostEqual(abs(fol.zo(1j * w) - zo), 0, places=6)
        self.assertAlmostEqual(abs(fol.yin(1j * w) - yin), 0, places=12)
        self.assertAlmostEqual(abs(fol.m(1j * w) - m), 0, places=12)
        self.assertAlmostEqual(abs(fol.kz(1j * w) - kz), 0, places=9)
        self.assertAlmostEqual(abs(fol.yzy(1j * w) - yzy), 0, places=12)


class BlockFigures(unittest.TestCase):
    LOG = Path(__file__).resolve().parent / "cases" / "model_blocks.txt"

    def test_complete_log_reads(self):
        blocks = bench.read_blocks(self.LOG.read_text(), [("sky130_fd_pr__cap_mim_m3_1", 25.0, 25.0)])
        self.assertGreater(abs(blocks["g_2m"]), 0)
        self.assertGreater(abs(blocks["ya2_2m"]), 0)

    def test_missing_figure_refused(self):
        text = "\n".join(line for line in self.LOG.read_text().split("\n") if not line.startswith("mb tr_1m"))
        with self.assertRaises(bench.Missing):
            bench.read_blocks(text, [("sky130_fd_pr__cap_mim_m3_1", 25.0, 25.0)])

    def test_garbled_figure_refused(self):
        text = self.LOG.read_text().replace("mb g_2m = ", "mb g_2m = nan-")
        with self.assertRaises(bench.Missing):
            bench.read_blocks(text, [("sky130_fd_pr__cap_mim_m3_1", 25.0, 25.0)])

    def test_bench_without_signoff_exits_2(self):
        import os
        import subprocess
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], env=env, capture_output=True)
        self.assertEqual(done.returncode, 2)


if __name__ == "__main__":
    unittest.main()
