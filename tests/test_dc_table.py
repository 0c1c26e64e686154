"""Tests of the headroom measurement in benches/dc_table.py: the classification of every MOS of the cells
as committed, its refusals, and the figures of the ngspice deck on a stand-in (tests/cases/dc_table_standin.sp)
whose devices sit at known biases, checked against operating points read here on their own."""

import importlib.util
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "dc_table.py"
spec = importlib.util.spec_from_file_location("dc_table", SCRIPT)
dc_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dc_table)

STANDIN = ROOT / "tests" / "cases" / "dc_table_standin.sp"
SAT, TRIODE, SWITCH, SKIP = dc_table.SAT, dc_table.TRIODE, dc_table.SWITCH, dc_table.SKIP
CLASSES = (
    ("probe", "xs[ab]", 2, SAT, ""),
    ("probe", "xlow", 1, SAT, ""),
    ("probe", "xres", 1, TRIODE, ""),
    ("probe", "xsw", 1, SWITCH, ""),
    ("probe", "xcap", 1, SKIP, "MOS capacitor"),
)
SWING = ("vout",)
VALUE = re.compile(r"^value (\S+)\s*$", re.M)


def cells():
    return "\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice")))


def insert(text, cell, line):
    """text with line added as the last line of subckt cell."""
    marker = f".ends {cell}\n"
    assert text.count(marker) == 1, cell
    return text.replace(marker, f"{line}\n{marker}")


class Classification(unittest.TestCase):
    """The table against the committed cells, without a simulation."""

    def test_every_mos_of_the_cells_is_classified(self):
        text = cells()
        devices, gates = dc_table.walk(text)
        dc_table.classify(devices, text)
        kinds = {kind: sum(1 for device in devices if device.kind == kind) for kind in (SAT, TRIODE, SWITCH, SKIP)}
        # thirty resistor units (Rq 4, R2 2, R3, R4 and R6 8 each) of 16 segments and two gate switches each
        self.assertEqual(kinds[TRIODE], 30 * 16)
        self.assertEqual(kinds[SWITCH], 30 * 2)
        self.assertFalse([device.label for device in devices if device.kind == SWITCH and device.cell == "vccs"])
        # both current followers' pairs and buffers, and A's folds and regulated cascodes
        saturated = {device.label for device in devices if device.kind == SAT}
        for label in ("xgic.xa.xpair.xm1a", "xgic.xb.xpair.xm2d", "xgic.xa.xbuf.xmdn4", "xgic.xb.xbuf.xmup",
                      "xgic.xa.xmcp", "xgic.xa.xmcn2", "xgic.xa.xmp24", "xgic.xa.xmn25", "xgic.xa.xmtr",
                      "xgic.xf5.xr1", "xbias.xm6d", "xbias.xmt8a", "xgic.xsv.xmt1"):
            self.assertIn(label, saturated)
        blocks = {device.label: device.block for device in devices}
        self.assertEqual(blocks["xgic.xb.xbuf.xmls"], "vccs_b")
        self.assertEqual(blocks["xgic.xa.xbuf.xmls"], "vccs_a")
        self.assertEqual(sum(1 for device in devices if device.block == "vccs_b" and device.kind == SAT), 57)
        for block in ("vccs_a", "vccs_b", "lsfol", "bias", "servo"):
            self.assertTrue(any(device.block == block and device.kind == SAT for device in devices), block)
        self.assertEqual(sum(1 for device in devices if device.block == "other" and device.kind == SAT), 0)

    def test_gates_are_resolved_to_the_deck_names(self):
        _, gates = dc_table.walk(cells())
        nodes = {node: rail for node, rail, _ in gates}
        # 19 level-shifted gates (4 of Rq's nodes, 15 of the gic's) and both buffers' pull-down gates
        self.assertEqual(len(nodes), 21)
        self.assertEqual(nodes["xdut.xgic.gm3b"], "vdd")
        self.assertEqual(nodes["xdut.gout"], "vdd")
        self.assertEqual(nodes["xdut.gin"], "vdd")
        self.assertEqual(nodes["xdut.xgic.g3"], "vdd")
        self.assertEqual(nodes["xdut.xgic.xa.xbuf.gp"], "vss")
        self.assertEqual(nodes["xdut.xgic.xb.xbuf.gp"], "vss")

    def test_unclassified_device_is_refused(self):
        text = insert(cells(), "vccs", "xmnew dn tr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58")
        devices, _ = dc_table.walk(text)
        with self.assertRaisesRegex(dc_table.Refused, "no row"):
            dc_table.classify(devices, text)

    def test_one_unit_more_than_listed_is_refused(self):
        text = insert(cells(), "vccs_pair", "xmt33 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58")
        devices, _ = dc_table.walk(text)
        with self.assertRaisesRegex(dc_table.Refused, "33 devices, the table lists 32"):
            dc_table.classify(devices, text)

    def test_missing_device_is_refused(self):
        text = re.sub(r"^xmcp .*\n", "", cells(), flags=re.M)
        devices, _ = dc_table.walk(text)
        with self.assertRaisesRegex(dc_table.Refused, "vccs xmcp: 0 devices"):
            dc_table.classify(devices, text)

    def test_left_out_row_needs_a_reason(self):
        text = cells()
        devices, _ = dc_table.walk(text)
        classes = tuple(row if row[1] != "xcf[1-8]" else row[:4] + ("",) for row in dc_table.CLASSES)
        with self.assertRaisesRegex(dc_table.Refused, "reason"):
            dc_table.classify(devices, text, classes)

    def test_m_element_and_unknown_cell_are_refused(self):
        with self.assertRaisesRegex(dc_table.Refused, "M element"):
            dc_table.walk(insert(cells(), "zservo", "mraw tr r t vss nmos w=1u l=1u"))
        with self.assertRaisesRegex(dc_table.Refused, "neither a cell nor a kit device"):
            dc_table.walk(insert(cells(), "gic", "xmystery n3 n4 vss unknown_cell"))
        with self.assertRaisesRegex(dc_table.Refused, "no subckt"):
            dc_table.walk(cells().replace(".subckt kalma_gyrator", ".subckt kalma_other"))


def operating_point(device, model, vgs, vds, pmos=False):
    """(|Vds|, Vdsat, Vgs, |Vt|) of one stand-in device at one bias, from an operating point of its own."""
    if pmos:
        bias = f"vs s 0 1.8\nvg g 0 {1.8 - vgs}\nvd d 0 {1.8 - vds}\nx1 d g s s {model} w=2 l=1"
    else:
        bias = f"vg g 0 {vgs}\nvd d 0 {vds}\nx1 d g 0 0 {model} w=2 l=1"
    name = f"@m.x1.m{model}"
    deck = "\n".join(["* operating point", STANDIN.read_text(), bias, ".control", "op"]
                     + [f'echo "value $&{name}[{quantity}]"' for quantity in ("vds", "vdsat", "vgs", "vth")]
                     + [".endc", ".end", ""])
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "op.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    values = [abs(float(word)) for word in VALUE.findall(done.stdout)]
    if done.returncode or len(values) != 4:
        raise RuntimeError(f"ngspice exited {done.returncode}:\n{done.stdout[-2000:]}")
    return values


def saturation_mv(vgs, vds):
    vds_abs, vdsat, _, _ = operating_point("xs", "sky130_fd_pr__nfet_01v8", vgs, vds)
    return 1000 * (vds_abs - vdsat)


def triode_mv(vgs, vds, pmos=False):
    model = "sky130_fd_pr__pfet_01v8" if pmos else "sky130_fd_pr__nfet_01v8"
    _, _, vgs_abs, vth = operating_point("xt", model, vgs, vds, pmos)
    return 1000 * (vgs_abs - vth - vds)


def run(classes=CLASSES, **params):
    """(figures, dc_table_sat.txt, dc_table_tri.txt, printed lines) of the bench on the stand-in."""
    netlist = STANDIN.read_text()
    for name, value in params.items():
        netlist, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value:g}", netlist, flags=re.M)
        assert count == 1, name
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "header.spice").write_text("* header\n.param vdd = 1.8\n")
        (folder / "cells.spice").write_text(netlist)
        values, lines = dc_table.run(folder / "header.spice", folder / "cells.spice", folder, classes, SWING)
        sat = (folder / "dc_table_sat.txt").read_text() if (folder / "dc_table_sat.txt").exists() else ""
        tri = (folder / "dc_table_tri.txt").read_text() if (folder / "dc_table_tri.txt").exists() else ""
    return values, sat, tri, lines


def table(text):
    return {line.split()[0]: float(line.split()[1]) for line in text.splitlines() if line.strip()}


class Figures(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.values, cls.sat, cls.tri, cls.lines = run()

    def test_saturated_margin_at_the_drain_trough(self):
        # drains at 0.8 and 0.6 V swinging 0.1 V: the least margin is at 0.7 and 0.5 V
        sat = table(self.sat)
        self.assertAlmostEqual(sat["xprobe.xsa"], saturation_mv(0.9, 0.7), delta=1.0)
        self.assertAlmostEqual(sat["xprobe.xsb"], saturation_mv(0.9, 0.5), delta=1.0)
        self.assertGreater(sat["xprobe.xsa"] - sat["xprobe.xsb"], 150)

    def test_device_in_triode_reads_negative(self):
        sat = table(self.sat)
        self.assertLess(sat["xprobe.xlow"], -100)
        self.assertAlmostEqual(sat["xprobe.xlow"], saturation_mv(0.9, 0.3), delta=1.0)
        self.assertEqual(self.values["margin_min_mv"], sat["xprobe.xlow"])

    def test_triode_margins(self):
        tri = table(self.tri)
        self.assertAlmostEqual(tri["xprobe.xres"], triode_mv(1.2, 0.15), delta=1.0)
        self.assertAlmostEqual(tri["xprobe.xsw"], triode_mv(1.5, 0.2, pmos=True), delta=1.0)
        self.assertEqual(self.values["triode_mosres_mv"], tri["xprobe.xres"])
        self.assertEqual(self.values["triode_switch_mv"], tri["xprobe.xsw"])

    def test_gate_room(self):
        self.assertAlmostEqual(self.values["gate_room_min_mv"], 250, delta=0.5)
        self.assertTrue(any(line.startswith("gate room: gq 300") and line.endswith("below vdd") for line in self.lines))
        self.assertTrue(any(line.startswith("gate room: xbuf.gp 250") and line.endswith("above vss")
                            for line in self.lines))

    def test_left_out_device_is_not_measured(self):
        self.assertNotIn("xprobe.xcap", self.sat + self.tri)

    def test_blocks_absent_from_the_stand_in_fail(self):
        for block in ("vccs_a", "vccs_b", "lsfol", "bias", "servo"):
            self.assertEqual(self.values[f"margin_{block}_mv"], dc_table.VOID)


class Orders(unittest.TestCase):
    def test_least_margin_in_both_orders(self):
        classes = tuple(row if row[1] != "xlow" else row[:3] + (SKIP, "left out here") for row in CLASSES)
        for da, db, worst in ((0.8, 0.6, "xprobe.xsb"), (0.6, 0.8, "xprobe.xsa")):
            values, sat, _, lines = run(classes, DA=da, DB=db)
            self.assertEqual(values["margin_min_mv"], table(sat)[worst])
            self.assertAlmostEqual(values["margin_min_mv"], saturation_mv(0.9, 0.5), delta=1.0)
            self.assertIn(f"least saturation margin: {worst} nfet_01v8", lines)

    def test_least_gate_room_in_both_orders(self):
        for groom, proom, least in ((0.3, 0.25, 250), (0.3, 0.35, 300)):
            values, _, _, _ = run(GROOM=groom, PROOM=proom)
            self.assertAlmostEqual(values["gate_room_min_mv"], least, delta=0.5)

    def test_untuned_filter_fails_every_figure(self):
        values, _, _, lines = run(GMK=6.981317e-3)
        self.assertTrue(all(value == dc_table.VOID for value in values.values()))
        self.assertIn("not bracketed", lines[0])

    def test_listed_device_missing_from_the_netlist_is_refused(self):
        with self.assertRaisesRegex(dc_table.Refused, "xgone: 0 devices"):
            run(CLASSES + (("probe", "xgone", 1, SAT, ""),))


class Log(unittest.TestCase):
    """parse() on logs written here."""

    def setUp(self):
        text = STANDIN.read_text()
        self.devices, self.gates = dc_table.walk(text)
        dc_table.classify(self.devices, text, CLASSES)
        self.log = ["dc_tuned 1 0.9 2e6 4 0"]
        for device in self.devices:
            if device.kind == SAT:
                self.log.append(f"dc_sat {device.label} 120 500 380 900 0.5")
            elif device.kind in (TRIODE, SWITCH):
                self.log.append(f"dc_tri {device.label} 300")
        self.log += [f"dc_gate {node} 250" for node, _, _ in self.gates] + ["dc_swing vout 140 900"]

    def test_complete_log(self):
        result = dc_table.parse("\n".join(self.log), self.devices, self.gates, SWING)
        self.assertEqual(result["sat"]["xprobe.xsa"], (120.0, 500.0, 380.0, 900.0, 0.5))

    def test_missing_line_fails(self):
        log = [line for line in self.log if not line.startswith("dc_sat xprobe.xsb ")]
        with self.assertRaises(dc_table.Crash):
            dc_table.parse("\n".join(log), self.devices, self.gates, SWING)

    def test_repeated_line_fails(self):
        with self.assertRaises(dc_table.Crash):
            dc_table.parse("\n".join(self.log + ["dc_tri xprobe.xres 310"]), self.devices, self.gates, SWING)

    def test_garbled_value_fails(self):
        for bad in ("nan", "x12"):
            log = [line.replace("dc_tri xprobe.xres 300", f"dc_tri xprobe.xres {bad}") for line in self.log]
            with self.assertRaises(dc_table.Crash):
                dc_table.parse("\n".join(log), self.devices, self.gates, SWING)

    def test_missing_tuning_line_fails(self):
        with self.assertRaises(dc_table.Crash):
            dc_table.parse("\n".join(self.log[1:]), self.devices, self.gates, SWING)


if __name__ == "__main__":
    unittest.main()
