"""Tests of the loop-gain measurement in benches/stability.py: the double-injection algebra, the margin
search, the least-margin pick, the record reader and the netlist patch, on synthetic inputs."""

import importlib.util
import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "stability.py"
spec = importlib.util.spec_from_file_location("stability", SCRIPT)
stability = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stability)

FREQ = np.logspace(2, 10, 161)


def two_pole(a0, f1, f2, freq=FREQ):
    s = 1j * freq
    return a0 / ((1 + s / f1) * (1 + s / f2))


def probe_runs(gain, z_in, z_out):
    """The two probe runs of a loop made of a gain -gain from the gate net, behind z_out, driving a gate
    net loaded by z_in. Its true loop gain is gain z_in / (z_in + z_out)."""
    v_gate_1 = -1 / (1 + gain + z_out / z_in)                 # v(driver) - v(gate) = 1
    v_gate_2 = 1 / (1 / z_in + (1 + gain) / z_out)            # 1 A into the driving net, probe shorted
    return v_gate_1, v_gate_2 / z_in


def closed_form_pm(a0, f1, f2):
    """Phase margin of a0/((1+s/f1)(1+s/f2)) from its unity-gain frequency, found by bisection."""
    lo, hi = f1, 1e12
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(two_pole(a0, f1, f2, np.array([mid]))[0]) > 1:
            lo = mid
        else:
            hi = mid
    fu = math.sqrt(lo * hi)
    return 180 - math.degrees(math.atan(fu / f1) + math.atan(fu / f2)), fu


class LoopGain(unittest.TestCase):
    def test_recovers_the_true_loop_gain(self):
        gain = two_pole(1000, 1e4, 5e7)
        for z_in, z_out in ((1e6, 1e3), (1e3, 1e6), (5e3, 5e3)):
            v_gate, i_probe = probe_runs(gain, z_in, z_out)
            expected = gain * z_in / (z_in + z_out)
            self.assertTrue(np.allclose(stability.loop_gain(v_gate, i_probe), expected, rtol=1e-9))

    def test_sign_of_the_loop(self):
        # a loop of positive feedback must come back with the opposite sign
        v_gate, i_probe = probe_runs(np.full(5, -10.0 + 0j), 1e5, 1e2)
        self.assertTrue(np.all(stability.loop_gain(v_gate, i_probe).real < 0))


class Margins(unittest.TestCase):
    def test_two_pole_loop(self):
        for a0, f1, f2 in ((1000, 1e5, 2e8), (300, 4e5, 1e8)):
            pm, fu = closed_form_pm(a0, f1, f2)
            found = stability.margins(FREQ, two_pole(a0, f1, f2))
            self.assertAlmostEqual(found["pm"], pm, delta=0.5)
            self.assertAlmostEqual(found["fu"] / fu, 1, delta=0.01)
            self.assertAlmostEqual(found["a0_db"], 20 * math.log10(a0), delta=0.01)
            self.assertEqual(found["note"], "")

    def test_halved_gain_moves_the_crossing(self):
        base = stability.margins(FREQ, two_pole(1000, 1e5, 1.5e8))
        half = stability.margins(FREQ, two_pole(500, 1e5, 1.5e8))
        self.assertTrue(0.45 < half["fu"] / base["fu"] < 0.7)
        self.assertGreater(half["pm"], base["pm"] + 5)

    def test_positive_feedback_fails(self):
        found = stability.margins(FREQ, -two_pole(1000, 1e4, 5e7))
        self.assertEqual(found["pm"], 0.0)
        self.assertIn("positive feedback", found["note"])

    def test_no_crossing_fails(self):
        found = stability.margins(FREQ, two_pole(0.5, 1e4, 5e7))
        self.assertEqual(found["pm"], 0.0)
        self.assertIn("no unity-gain crossing", found["note"])

    def test_three_pole_loop_below_zero_margin_is_negative(self):
        s = 1j * FREQ
        gain = 1e5 / (1 + s / 1e3) / (1 + s / 3e7) ** 2
        self.assertLess(stability.margins(FREQ, gain)["pm"], 0)


    def test_resonance_below_the_floor_is_noted_not_judged(self):
        # the resonator's loop lifts T through unity near 1 MHz; the follower crossover sets the margin
        def loop(freq):
            s = 1j * freq
            return 4 * (s / 3e6) / (1 + s / 3e6) / (1 + s / 1e8) ** 2
        dense = np.logspace(7.5, 9, 200001)
        k = np.argmin(np.abs(np.abs(loop(dense)) - 1))
        found = stability.margins(FREQ, loop(FREQ), 20e6)
        self.assertEqual(found["crossings"], 2)
        self.assertAlmostEqual(found["fu"] / dense[k], 1, delta=0.01)
        self.assertAlmostEqual(found["pm"], 180 + np.degrees(np.angle(loop(dense[k]))), delta=0.5)
        self.assertIn("lower crossings", found["note"])

    def test_only_crossing_below_the_floor_fails(self):
        found = stability.margins(FREQ, two_pole(1000, 1e3, 1e9), 20e6)
        self.assertLess(found["fu"], 20e6)
        self.assertEqual(found["pm"], 0.0)
        self.assertIn("below", found["note"])

    def test_gain_at_the_sweep_end_fails(self):
        s = 1j * FREQ
        found = stability.margins(FREQ, two_pole(1000, 1e5, 2e8) + 3 * (s / 5e9) / (1 + s / 5e9))
        self.assertEqual(found["pm"], 0.0)
        self.assertIn("sweep's end", found["note"])

    def test_wrapped_phase_gives_the_same_margin(self):
        gain = two_pole(1000, 1e5, 2e8)
        turned = gain * np.exp(2j * np.pi * (FREQ < 1e6))     # a whole turn at low frequency changes nothing
        self.assertAlmostEqual(stability.margins(FREQ, turned)["pm"], stability.margins(FREQ, gain)["pm"], places=6)


    def test_single_crossing_below_the_floor_is_measured_without_one(self):
        pm, fu = closed_form_pm(1000, 1e4, 5e7)
        self.assertLess(fu, 20e6)
        found = stability.margins(FREQ, two_pole(1000, 1e4, 5e7))
        self.assertAlmostEqual(found["pm"], pm, delta=0.5)

    def test_second_crossing_fails_without_a_floor(self):
        s = 1j * FREQ
        loop = 4 * (s / 3e6) / (1 + s / 3e6) / (1 + s / 1e8) ** 2
        found = stability.margins(FREQ, loop)
        self.assertEqual(found["pm"], 0.0)
        self.assertIn("2 unity-gain crossings", found["note"])

    def test_second_crossing_above_the_floor_fails(self):
        s = 1j * FREQ
        loop = 4 * (s / 3e8) / (1 + s / 3e8) / (1 + s / 1e9) ** 2
        found = stability.margins(FREQ, loop, 20e6)
        self.assertEqual(found["pm"], 0.0)
        self.assertIn("above 20 MHz", found["note"])

def held_pole(a0, pole, f_pf, sign=1.0, freq=FREQ):
    """-a0/(1 - s/pole) behind a prefilter pole f_pf: a right-half-plane pole that a loop gain above unity
    holds (sign 1), or, with sign -1, -a0/(1 + s/pole), positive feedback around an ordinary pole."""
    s = 1j * freq
    return -a0 / (1 - sign * s / pole) / (1 + s / f_pf)


def held_pole_pm(a0, pole, f_pf, sign=1.0):
    """Closed-form margin of held_pole(): unity crossing by bisection, phase followed from -180 deg."""
    lo, hi = pole, 1e9
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(held_pole(a0, pole, f_pf, sign, np.array([mid]))[0]) > 1:
            lo = mid
        else:
            hi = mid
    fu = math.sqrt(lo * hi)
    phase = -180 + sign * math.degrees(math.atan(fu / pole)) - math.degrees(math.atan(fu / f_pf))
    return 180 + phase, fu


class HeldPole(unittest.TestCase):
    def test_refused_unless_held(self):
        found = stability.margins(FREQ, held_pole(1000, 1e3, 1e7))
        self.assertEqual(found["pm"], 0.0)
        self.assertIn("positive feedback", found["note"])

    def test_held_pole_margin(self):
        for a0, f_pf in ((1000, 1e7), (300, 5e5)):
            pm, fu = held_pole_pm(a0, 1e3, f_pf)
            found = stability.margins(FREQ, held_pole(a0, 1e3, f_pf), held=True)
            self.assertAlmostEqual(found["pm"], pm, delta=0.5)
            self.assertAlmostEqual(found["fu"] / fu, 1, delta=0.01)
            self.assertAlmostEqual(found["a0_db"], 20 * math.log10(a0), delta=0.1)
            self.assertIn("right-half-plane", found["note"])

    def test_turn_the_wrong_way_fails(self):
        # positive feedback around an ordinary pole: the phase runs from -180 deg down, not up
        pm, _ = held_pole_pm(1000, 1e3, 1e7, sign=-1.0)
        found = stability.margins(FREQ, held_pole(1000, 1e3, 1e7, sign=-1.0), held=True)
        self.assertLess(found["pm"], 0)
        self.assertAlmostEqual(found["pm"], pm, delta=0.5)

    def test_gain_below_unity_at_the_low_end_fails(self):
        found = stability.margins(FREQ, held_pole(0.5, 1e3, 1e7), held=True)
        self.assertEqual(found["pm"], 0.0)
        self.assertIn("no unity-gain crossing", found["note"])

    def test_ordinary_loop_is_unchanged_when_held(self):
        gain = two_pole(1000, 1e3, 4e4)
        self.assertEqual(stability.margins(FREQ, gain, held=True), stability.margins(FREQ, gain))


class Peak(unittest.TestCase):
    def test_peak_above_a_frequency(self):
        # a falling loop gain peaks at the first point of the band, 100 kHz
        gain = two_pole(1000, 1e3, 4e4)
        expected = 20 * math.log10(abs(two_pole(1000, 1e3, 4e4, np.array([1e5]))[0]))
        self.assertAlmostEqual(stability.peak_db(FREQ, gain, 0.999e5), expected, delta=0.01)
        self.assertLess(stability.peak_db(FREQ, gain, 1.001e5), expected - 0.5)

    def test_resonant_peak_is_found(self):
        s = 1j * FREQ
        gain = 0.01 * (s / 4e5) / (1 + s / (4 * 4e5) + (s / 4e5) ** 2)
        self.assertAlmostEqual(stability.peak_db(FREQ, gain, 2e5), 20 * math.log10(0.04), delta=0.2)

    def test_sweep_ending_below_fails(self):
        with self.assertRaises(stability.Crash):
            stability.peak_db(FREQ[:50], two_pole(1000, 1e3, 4e4, FREQ[:50]), 2e5)


class Least(unittest.TestCase):
    def record(self, pm):
        return {"pm": pm, "fu": 1e8, "a0_db": 50.0, "crossings": 1, "note": ""}

    def results(self, first, second):
        out = {}
        for group in stability.GROUPS:
            out[("1m_tuned", group + "_x")] = (group, self.record(first))
            out[("2m_tuned", group + "_x")] = (group, self.record(second))
        return out

    def test_least_in_both_orders(self):
        for first, second, state in ((50.0, 70.0, "1m_tuned"), (70.0, 50.0, "2m_tuned")):
            for group, pm, where, _, _, note in stability.least(self.results(first, second)):
                self.assertEqual(pm, 50.0)
                self.assertEqual(where, state)
                self.assertEqual(note, "")

    def test_untuned_state_fails_every_group(self):
        for _, pm, _, _, _, note in stability.least(self.results(50.0, 70.0), ["2m_tuned"]):
            self.assertEqual(pm, 0.0)
            self.assertIn("untuned", note)

    def test_extremes_in_both_orders(self):
        for first, second, high, low in ((-30.0, -40.0, "1m_tuned", "2m_tuned"), (-40.0, -30.0, "2m_tuned", "1m_tuned")):
            results = {("1m_tuned", "servo"): ("servo", dict(self.record(70.0), hf_db=first)),
                       ("2m_tuned", "servo"): ("servo", dict(self.record(70.0), hf_db=second)),
                       ("1m_tuned", "vccs_a"): ("vccs_a", dict(self.record(70.0), hf_db=0.0))}
            self.assertEqual(stability.extreme(results, "servo", "hf_db"), (-30.0, high))
            self.assertEqual(stability.extreme(results, "servo", "hf_db", min), (-40.0, low))

    def test_extreme_without_the_figure_fails(self):
        with self.assertRaises(stability.Crash):
            stability.extreme(self.results(50.0, 70.0), "servo", "hf_db")

    def test_worst_follower_in_both_orders(self):
        for first, second, worst in ((48.0, 61.0, "lsfol_xf3"), (61.0, 48.0, "lsfol_xf6")):
            results = {("1m_tuned", "lsfol_xf3"): ("lsfol", self.record(first)),
                       ("1m_tuned", "lsfol_xf6"): ("lsfol", self.record(second)),
                       ("1m_tuned", "vccs_a"): ("vccs_a", self.record(30.0)),
                       ("2m_tuned", "lsfol_xf3"): ("lsfol", self.record(20.0))}
            self.assertEqual(stability.worst_follower(results, "1m_tuned"), worst)

    def test_worst_follower_of_an_unmeasured_state_fails(self):
        with self.assertRaises(stability.Crash):
            stability.worst_follower(self.results(50.0, 70.0), "1m_0v3")

    def test_missing_group_fails(self):
        results = self.results(50.0, 70.0)
        results = {key: value for key, value in results.items() if value[0] != "lsfol"}
        with self.assertRaises(stability.Crash):
            stability.least(results)


class Records(unittest.TestCase):
    def write(self, folder, name, text):
        path = Path(folder) / name
        path.write_text(text)
        return path

    def test_reads_a_record(self):
        with tempfile.TemporaryDirectory() as folder:
            rows = "\n".join(f"{f:.6e} {0.5:.6e} {-0.25:.6e}" for f in FREQ[:20])
            freq, value = stability.read_record(self.write(folder, "a.txt", rows + "\n"))
            self.assertEqual(len(freq), 20)
            self.assertAlmostEqual(value[3], 0.5 - 0.25j)

    def test_missing_short_and_garbled_records_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(stability.Crash):
                stability.read_record(Path(folder) / "none.txt")
            with self.assertRaises(stability.Crash):
                stability.read_record(self.write(folder, "short.txt", "1 2 3\n"))
            rows = [f"{f:.6e} 1 2" for f in FREQ[:20]]
            rows[7] = "1e5 nan 2"
            with self.assertRaises(stability.Crash):
                stability.read_record(self.write(folder, "nan.txt", "\n".join(rows)))
            rows[7] = "1e5 x 2"
            with self.assertRaises(stability.Crash):
                stability.read_record(self.write(folder, "word.txt", "\n".join(rows)))


NETLIST = """\
.subckt vccs_pair y x o vdd vss nb
xm1 d1 y s1 vss sky130_fd_pr__nfet_05v0_nvt w=80 l=4
xm2a o x s2 vss sky130_fd_pr__nfet_05v0_nvt w=100 l=2
xm2b o x s2 vss sky130_fd_pr__nfet_05v0_nvt w=100 l=2
xm2c o x s2 vss sky130_fd_pr__nfet_05v0_nvt w=100 l=2
xm2d o x s2 vss sky130_fd_pr__nfet_05v0_nvt w=100 l=2
.ends
.subckt lsfol in g vdd vss nb pb nt
xm2 g s t vss sky130_fd_pr__nfet_05v0_nvt w=10 l=2
xm2b g s t vss sky130_fd_pr__nfet_05v0_nvt w=10 l=2
.ends
.subckt vccs y x z tr vdd vss nb pb
xpair y x o vdd vss nb vccs_pair
xmcn1 z yn dp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5
xmcn2 z yn dp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5
xmcn3 z yn dp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5
xmcp z yp dn dn sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5
.ends
.subckt zservo s r tr vdd vss nb
xrf s sf vss sky130_fd_pr__res_high_po w=0.35 l=1200
xm1 d1 sf t vss sky130_fd_pr__nfet_05v0_nvt w=2 l=8
xm2 tr r t vss sky130_fd_pr__nfet_05v0_nvt w=2 l=8
.ends
"""

TREE = """\
.subckt vccs_gnd y x vdd vss nb pb
xpair y x o vdd vss nb vccs_pair
.ends
.subckt gic p vcm gp en vdd vss nb pb nt
xa p n6 n4 tr vdd vss nb pb vccs
xsv n6 vcm tr vdd vss nb zservo
xb n5 n3 vdd vss nb pb vccs_gnd
xfp p gp vdd vss nb pb nt lsfol
.ends
.subckt kalma_gyrator vin vout vcm vctl rng qsel vdd vss
xgic vout vcm gout en vdd vss nb pb nt gic
xfin vin gin vdd vss nb pb nt lsfol
.ends
"""


class Repeats(unittest.TestCase):
    def test_equal_copy_is_dropped(self):
        twice = NETLIST + "* again\n" + NETLIST.split(".subckt lsfol")[0]
        self.assertEqual(stability.drop_repeats(twice).count(".subckt vccs_pair"), 1)
        self.assertIn("xm2d o x s2", stability.drop_repeats(twice))

    def test_different_copy_is_refused(self):
        other = NETLIST.split(".subckt lsfol")[0].replace("w=100 l=2", "w=90 l=2", 1)
        with self.assertRaisesRegex(stability.Refused, "differently"):
            stability.drop_repeats(NETLIST + other)


class Patch(unittest.TestCase):
    def test_cuts_and_probes(self):
        text = stability.patch(NETLIST)
        for unit in "abcd":
            self.assertIn(f"xm2{unit} o xs s2 vss", text)
        self.assertIn("vlg x xs dc 0 ac 0", text)
        self.assertIn("xmcn1 z yns dp vss", text)
        self.assertIn("xmcn2 z yns dp vss", text)
        self.assertIn("xmcn3 z yns dp vss", text)
        self.assertIn("xm2b g ss t vss", text)
        self.assertEqual(text.count("vlg s ss dc 0 ac 0"), 1)

    def test_servo_cut(self):
        text = stability.patch(NETLIST)
        self.assertIn("xm1 d1 sfs t vss", text)
        self.assertIn("vlgs sf sfs dc 0 ac 0", text)
        self.assertIn("ilgs 0 sf dc 0 ac 0", text)
        self.assertIn("xm2 tr r t vss", text)

    def test_loops_of_the_tree(self):
        found = stability.loops(stability.patch(NETLIST + TREE))
        groups = {name: (group, path, stem, gate) for name, group, path, stem, gate in found}
        self.assertEqual(groups["servo"], ("servo", "xdut.xgic.xsv", "lgs", "sfs"))
        self.assertEqual(groups["vccs_a"][1], "xdut.xgic.xa.xpair")
        self.assertEqual(groups["vccs_b"][1], "xdut.xgic.xb.xpair")
        self.assertEqual(sorted(name for name in groups if name.startswith("lsfol")), ["lsfol_xfin", "lsfol_xfp"])

    def test_tree_without_a_servo_is_refused(self):
        with self.assertRaises(stability.Refused):
            stability.loops(stability.patch(NETLIST + TREE.replace("xsv n6 vcm tr vdd vss nb zservo\n", "")))
        with self.assertRaises(stability.Refused):
            stability.loops(stability.patch(NETLIST + TREE.replace("xsv n6 vcm tr vdd vss nb zservo\n",
                                                                   "xsv n6 vcm tr vdd vss nb zservo\nxsv2 n6 vcm tr vdd vss nb zservo\n")))

    def test_moved_anchor_is_refused(self):
        with self.assertRaises(stability.Refused):
            stability.patch(NETLIST.replace("xm2c o x s2", "xm2c o y s2"))
        with self.assertRaises(stability.Refused):
            stability.patch(NETLIST.replace("xmcp z yp dn dn", "xmcp z yp dn vdd"))
        with self.assertRaises(stability.Refused):
            stability.patch(NETLIST.replace(".subckt lsfol", ".subckt lsfol2"))
        with self.assertRaises(stability.Refused):
            stability.patch(NETLIST.replace("xm1 d1 sf t vss", "xm1 d1 s t vss"))


CASES = Path(__file__).resolve().parent / "cases" / "stability_flat"
FLAT_GIC = (CASES / "gic_flat.spice").read_text()
SCHEMATIC = (CASES / "cells.spice").read_text()


def segment(text, name="gic"):
    """Lines of the first .subckt name of a netlist."""
    lines = text.split("\n")
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return lines[start:end + 1]


def line_of(lines, name):
    hits = [line for line in lines if line.split() and line.split()[0] == name]
    assert len(hits) == 1, name
    return hits[0]


def without(text, *names):
    """text less the element lines named."""
    return "\n".join(line for line in text.split("\n") if not (line.split() and line.split()[0] in names))


class FlatGic(unittest.TestCase):
    """The cuts inside a flat gic, on the stand-in of tests/cases/stability_flat: the flat gic first, then
    the schematic cells behind it, as the bench's netlist has them."""

    netlist = FLAT_GIC + SCHEMATIC
    gates = {"xa_xpair_xs": ("X1", "X2", "X3", "X4"), "xb_xpair_xs": ("X7", "X8"),
             "xa_yns": ("X9", "X10", "X11", "X12", "X33", "X34"), "xa_yps": ("X13", "X14"), "xsv_sfs": ("X17", "X18"),
             "xf3_ss": ("X22", "X23", "X24", "X25"), "xf6_ss": ("X29", "X30")}
    untouched = {"X0": "p", "X5": "nb", "X6": "n5", "X15": "xa_dn", "X19": "vcm", "X20": "n3", "X21": "n3",
                 "X27": "n6", "X28": "n6", "X26": "nt", "X31": "nt"}
    probes = (("lg_xa_xpair", "n6", "xa_xpair_xs"), ("lg_xb_xpair", "n3", "xb_xpair_xs"), ("lgn_xa", "xa_yn", "xa_yns"),
              ("lgp_xa", "xa_yp", "xa_yps"), ("lgs_xsv", "xsv_sf", "xsv_sfs"), ("lg_xf3", "xf3_s", "xf3_ss"),
              ("lg_xf6", "xf6_s", "xf6_ss"))

    def patched(self, netlist=None, schematic=SCHEMATIC):
        return stability.patch(self.netlist if netlist is None else netlist, schematic)

    def test_cuts_land_on_every_finger_of_each_role(self):
        flat = segment(self.patched())
        for gate, names in self.gates.items():
            for name in names:
                self.assertEqual(line_of(flat, name).split()[2], gate, name)
        before = segment(FLAT_GIC)
        changed = [new for old, new in zip(before[:-1], flat) if old != new]      # up to the probes before .ends
        self.assertEqual(len(changed), sum(len(names) for names in self.gates.values()))

    def test_other_roles_are_not_cut(self):
        # X27, X28: the n6 follower's input pair, on the gate net of VCCS A's cut; X20, X21 likewise on n3
        flat = segment(self.patched())
        for name, gate in self.untouched.items():
            self.assertEqual(line_of(flat, name).split()[2], gate, name)
        self.assertIn("Cw0 n6 vss 1.2e-15", flat)
        self.assertIn("Cw2 xf3_s g3 2.4e-16", flat)

    def test_probes_in_the_flat_gic(self):
        text = self.patched()
        flat = segment(text)
        for stem, driver, gate in self.probes:
            self.assertEqual(flat.count(f"v{stem} {driver} {gate} dc 0 ac 0"), 1, stem)
            self.assertEqual(flat.count(f"i{stem} 0 {driver} dc 0 ac 0"), 1, stem)
            self.assertEqual(text.count(f"v{stem} "), 1, stem)
        self.assertEqual(flat[-1].lower(), ".ends gic")

    def test_cells_outside_the_gic_are_cut_in_their_subckt(self):
        text = self.patched()
        lsfol = segment(text, "lsfol")
        self.assertIn("xm2 g ss t vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4", lsfol)
        self.assertIn("vlg s ss dc 0 ac 0", lsfol)
        # the pair's subckt is reached by no instance now, and is left as it is
        self.assertEqual(segment(text, "vccs_pair"), segment(SCHEMATIC, "vccs_pair"))

    def test_same_cuts_when_the_flattened_cells_are_gone(self):
        outside = "\n".join(segment(SCHEMATIC, "lsfol") + segment(SCHEMATIC, "kalma_gyrator")) + "\n"
        self.assertEqual(segment(self.patched(FLAT_GIC + outside)), segment(self.patched()))

    def test_loops_address_the_probes(self):
        found = stability.loops(self.patched(), SCHEMATIC)
        loops = {name: (group, path, stem, gate) for name, group, path, stem, gate in found}
        self.assertEqual(loops["vccs_a"], ("vccs_a", "xdut.xgic", "lg_xa_xpair", "xa_xpair_xs"))
        self.assertEqual(loops["vccs_b"], ("vccs_b", "xdut.xgic", "lg_xb_xpair", "xb_xpair_xs"))
        self.assertEqual(loops["rgc_n"], ("follower", "xdut.xgic", "lgn_xa", "xa_yns"))
        self.assertEqual(loops["rgc_p"], ("follower", "xdut.xgic", "lgp_xa", "xa_yps"))
        self.assertEqual(loops["servo"], ("servo", "xdut.xgic", "lgs_xsv", "xsv_sfs"))
        self.assertEqual(loops["lsfol_xf6"], ("lsfol", "xdut.xgic", "lg_xf6", "xf6_ss"))
        self.assertEqual(loops["lsfol_xfin"], ("lsfol", "xdut.xfin", "lg", "ss"))
        self.assertEqual(sorted(name for name in loops if name.startswith("lsfol")), ["lsfol_xf3", "lsfol_xf6", "lsfol_xfin"])
        deck = stability.loop_deck("h.spice", "n.spice", [("1m_tuned", 0, 0.8)], found, "loops")
        self.assertIn("alter v.xdut.xgic.vlg_xa_xpair acmag = 1", deck)
        self.assertIn("alter i.xdut.xgic.ilg_xa_xpair acmag = 1", deck)
        self.assertIn("real(v(xdut.xgic.xa_xpair_xs))", deck)
        self.assertIn("real(v.xdut.xgic.vlgs_xsv#branch)", deck)
        # a state of per_state runs only its own loops
        one = [loop for loop in found if loop[0] in ("servo", "lsfol_xf6")]
        deck = stability.loop_deck("h.spice", "n.spice", [("1m_tuned", 0, 0.8), ("1m_0v3", 0, 0.3)], found, "loops",
                                   {"1m_0v3": one})
        self.assertIn("loops/1m_tuned_lsfol_xf3_v.txt", deck)
        self.assertIn("loops/1m_0v3_lsfol_xf6_v.txt", deck)
        self.assertIn("loops/1m_0v3_servo_i.txt", deck)
        self.assertNotIn("loops/1m_0v3_lsfol_xf3_v.txt", deck)
        self.assertNotIn("loops/1m_0v3_vccs_a_v.txt", deck)

    def test_missing_device_is_refused(self):
        for names in (("X17", "X18"), ("X22", "X23", "X24", "X25"), ("X13", "X14")):
            with self.assertRaises(stability.Refused, msg=names):
                self.patched(without(FLAT_GIC, *names) + SCHEMATIC)

    def test_renamed_instance_is_refused(self):
        for old, new in (("xsv n6 vcm", "xsz n6 vcm"), ("xf3 n3 g3", "xf33 n3 g3"), ("vss nb pb\nxpair y x o", "vss nb pb\nxp y x o")):
            schematic = SCHEMATIC.replace(old, new)
            self.assertNotEqual(schematic, SCHEMATIC)
            with self.assertRaises(stability.Refused, msg=new):
                self.patched(FLAT_GIC + SCHEMATIC, schematic)

    def test_width_off_by_more_than_one_percent_is_refused(self):
        line = "X4 xa_xpair_s2 n6 xa_o vss sky130_fd_pr__nfet_05v0_nvt ad=7.25 pd=50.58 as=7.25 ps=50.58 w=50 l=2"
        self.assertIn(line, FLAT_GIC)
        close = FLAT_GIC.replace(line, line.replace("w=50", "w=49.5"))        # 0.25 % of the total
        self.assertEqual(line_of(segment(self.patched(close + SCHEMATIC)), "X4").split()[2], "xa_xpair_xs")
        for width in ("w=47", "w=53", "w=100"):                                 # 1.5 % low, high, a finger twice
            with self.assertRaises(stability.Refused, msg=width):
                self.patched(FLAT_GIC.replace(line, line.replace("w=50", width)) + SCHEMATIC)
        with self.assertRaises(stability.Refused):                              # one of four fingers gone
            self.patched(without(FLAT_GIC, "X4") + SCHEMATIC)

    def test_finger_of_another_length_is_refused(self):
        line = "X24 g3 xf3_s xf3_t vss sky130_fd_pr__nfet_05v0_nvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=4"
        self.assertIn(line, FLAT_GIC)
        with self.assertRaises(stability.Refused):
            self.patched(FLAT_GIC.replace(line, line.replace("l=4", "l=2")) + SCHEMATIC)

    def test_finger_of_another_model_is_not_counted(self):
        line = "X29 g6 xf6_s xf6_t vss sky130_fd_pr__nfet_05v0_nvt"
        self.assertIn(line, FLAT_GIC)
        with self.assertRaises(stability.Refused):
            self.patched(FLAT_GIC.replace(line, line.replace("nfet_05v0_nvt", "nfet_01v8")) + SCHEMATIC)

    def test_repeated_definitions_are_refused(self):
        # ngspice keeps the first definition: a schematic gic before the flat one, or any other cell twice
        with self.assertRaises(stability.Refused):
            self.patched(SCHEMATIC + FLAT_GIC)
        with self.assertRaises(stability.Refused):
            self.patched(self.netlist + "\n".join(segment(SCHEMATIC, "lsfol")) + "\n")

    def test_flat_names_from_the_project_cells(self):
        roles = {one["path"]: list(one["roles"]) for one in stability.flat_sites(stability.read_cells())}
        self.assertEqual(roles["xa.xpair"][0][0], ("xa_o", "n6", "xa_xpair_s2", "vss"))
        self.assertEqual(roles["xb.xpair"][0][0], ("xb_o", "n3", "xb_xpair_s2", "vss"))
        self.assertEqual(roles["xf3"][0][0], ("g3", "xf3_s", "xf3_t", "vss"))
        self.assertEqual(roles["xfm3a"][0][0], ("gm3a", "xfm3a_s", "xfm3a_t", "vss"))
        self.assertEqual(roles["xsv"][0][0], ("xsv_d1", "xsv_sf", "xsv_t", "vss"))


if __name__ == "__main__":
    unittest.main()
