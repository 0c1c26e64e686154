"""kalma_gyrator dc_table: headroom of every MOS of the whole filter, tuned to 2 MHz, over two cycles of a
140 mV-peak tone (the IM3 test's peak, two 70 mV tones).

A command bench: signoff runs it once for each corner, from the project's root, with SIGNOFF_HEADER
(models, .temp, .param vdd), SIGNOFF_NETLIST (the cells) and SIGNOFF_DIR (this run's folder) set.

1. The netlist's instance tree is walked from kalma_gyrator, and every kit MOS is classified by its cell
   and device name from CLASSES: saturated (its least |Vds| - |Vdsat|), a MOS resistor segment or a
   switch (the resistors' half-2 gate switches; all triode: least
   Vgs - |Vt| - max(Vds, 0)), or left out with a reason (capacitors, logic, the bias start-up and tuning
   floor, devices off in the 2 MHz range, the lower units of a stack whose top unit stands for the
   whole long device). A MOS that no row names, a row that names no device or a different number
   of them, a MOS line written as an M element, or an instance of an unknown subckt refuses the run.
   The level-shifted gates are found the same way: each lsfol's output g (room below vdd) and each
   cabuf's pull-down gate gp (room above vss).
2. One deck: benches/tune.inc tunes to 2.000 MHz (2 MHz range, Q 4); after 8 us (12 time constants at
   Q 4) of a 2 MHz sine of 140 mV peak at vin, every figure is taken at every step of two whole cycles,
   in steps of at most 1 ns. The deck reads device quantities (@m...[vdsat]), so the netlist must keep
   the schematic's device names: signoff/headroom.toml lists no layout.
3. Prints margin_min_mv (saturated devices), gate_room_min_mv, triode_mosres_mv, triode_switch_mv, and
   the least saturation margin of each block (margin_vccs_a_mv, _vccs_b_, _lsfol_, _bias_, _servo_).
   A target not bracketed by vctl 0.3 and 1.5 V prints -10000 for every figure (all fail).
   dc_table_sat.txt (run folder): each saturated device's least margin, with |Vds|, |Vdsat| and vout at
   that instant, in mV; dc_table_tri.txt: each triode device's least margin.

Exit 1 on a refused classification, any ngspice error, or a device or gate whose line is missing.
"""

import fnmatch
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import Crash, simulate  # noqa: E402
from stability import Refused, body, subckts  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TUNE = ROOT / "benches" / "tune.inc"
TOP = "kalma_gyrator"
PREFIX = "xdut"
VOID = -1e4
KIT_MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
KIT_OTHER = re.compile(r"^sky130_fd_pr__(res|cap)_\w+$")

SAT, TRIODE, SWITCH, SKIP = "sat", "triode", "switch", "skip"

# cell, device names (fnmatch pattern), how many the cell holds, kind, reason for a device left out
CLASSES = (
    ("mosres", "xh[ab][1-4]", 8, TRIODE, ""),
    ("mosres", "xk[ab][1-4]", 8, TRIODE, ""),
    ("mosres", "xs[ab]", 2, SWITCH, ""),
    ("mosres", "xp[ab]", 2, SKIP, "half-2 gate pull-downs, off in the 2 MHz range"),
    ("mosres", "xi[pn]", 2, SKIP, "enable inverter, logic"),
    ("lsfol", "xr1", 1, SAT, ""),
    ("lsfol", "xr[2-8]", 7, SKIP, "lower units of the replica stack, one long device measured at xr1"),
    ("lsfol", "xmt", 1, SAT, ""),
    ("lsfol", "xmt3", 1, SAT, ""),
    ("lsfol", "xmt[24]", 2, SKIP, "lower units of the sink's two series legs, each leg one long device measured at its upper unit"),
    ("lsfol", "xm[12]*", 4, SAT, ""),
    ("lsfol", "xm[34]*", 8, SAT, ""),
    ("lsfol", "xmb*", 2, SAT, ""),
    ("cabuf", "xmup", 1, SAT, ""),
    ("cabuf", "xmdn[1-4]", 4, SAT, ""),
    ("cabuf", "xmr[12]", 2, SAT, ""),
    ("cabuf", "xmlb[1-4]", 4, SAT, ""),
    ("cabuf", "xml[ds]", 2, SAT, ""),
    ("cabuf", "xcf[1-8]", 8, SKIP, "MOS capacitors"),
    ("vccs_pair", "xm[12][a-d]", 8, SAT, ""),
    ("vccs_pair", "xmt*", 32, SAT, ""),
    ("vccs_pair", "xm[34][ab]", 4, SAT, ""),
    ("vccs", "xmpr[12]", 2, SAT, ""),
    ("vccs", "xmpd", 1, SAT, ""),
    ("vccs", "xcpf[1-8]", 8, SKIP, "MOS capacitors"),
    ("vccs", "xmp[1-9]", 9, SAT, ""),
    ("vccs", "xmp1[0-9]", 10, SAT, ""),
    ("vccs", "xmp2[0-4]", 5, SAT, ""),
    ("vccs", "xmpc", 1, SAT, ""),
    ("vccs", "xmnd", 1, SAT, ""),
    ("vccs", "xcnf[1-8]", 8, SKIP, "MOS capacitors"),
    ("vccs", "xmn[1-9]", 9, SAT, ""),
    ("vccs", "xmn1[0-9]", 10, SAT, ""),
    ("vccs", "xmn2[0-5]", 6, SAT, ""),
    ("vccs", "xmtr", 1, SAT, ""),
    ("vccs", "xmcp", 1, SAT, ""),
    ("vccs", "xmrs", 1, SAT, ""),
    ("vccs", "xcrf[1-7]", 7, SKIP, "MOS capacitors"),
    ("vccs", "xmp[ab]", 2, SAT, ""),
    ("vccs", "xmpl[12]", 2, SAT, ""),
    ("vccs", "xmpt", 1, SAT, ""),
    ("vccs", "xcp[1-8]", 8, SKIP, "MOS capacitors"),
    ("vccs", "xmcn[1-3]", 3, SAT, ""),
    ("vccs", "xmrn", 1, SAT, ""),
    ("vccs", "xcrnf[1-7]", 7, SKIP, "MOS capacitors"),
    ("vccs", "xmn[ab]", 2, SAT, ""),
    ("vccs", "xmnl[12]", 2, SAT, ""),
    ("vccs", "xmnt", 1, SAT, ""),
    ("vccs", "xcn[1-8]", 8, SKIP, "MOS capacitors"),
    ("zservo", "xcf", 1, SKIP, "MOS capacitor"),
    ("zservo", "xm[1-4]", 4, SAT, ""),
    ("zservo", "xmt1", 1, SAT, ""),
    ("zservo", "xmt[2-9]", 8, SKIP, "lower units of the tail stack, one long device measured at xmt1"),
    ("zservo", "xmt10", 1, SKIP, "lower units of the tail stack, one long device measured at xmt1"),
    ("zservo", "xmd", 1, SAT, ""),
    ("zservo", "xms[1-3]", 3, SAT, ""),
    ("bias", "xm[134789]", 6, SAT, ""),
    ("bias", "xm1c", 1, SAT, ""),
    ("bias", "xm2[a-d]", 4, SAT, ""),
    ("bias", "xms[1-4]", 4, SKIP, "start-up, off once the bias runs"),
    ("bias", "xcn[1-4]", 4, SKIP, "MOS capacitors"),
    ("bias", "xcnt[1-4]", 4, SKIP, "MOS capacitors, nt's low-pass"),
    ("bias", "xmf[1-4]", 4, SAT, ""),
    ("bias", "xmf5", 1, SKIP, "tuning floor unit, off at every tuned point; its drain and source are xmf1's"),
    ("bias", "xmf[pd]", 2, SAT, ""),
    ("bias", "xm[56][a-d]", 8, SAT, ""),
    ("bias", "xml", 1, SAT, ""),
    ("bias", "xmlb", 1, SAT, ""),
    ("bias", "xml[pr]", 2, SAT, ""),
    ("bias", "xmt[1-8]a", 8, SAT, ""),
    ("bias", "xmt[1-8][b-d]", 24, SKIP, "lower units of the nt diode strings, in triode by design"),
    ("gic", "xc3[np]", 2, SKIP, "C3b transmission gate, off in the 2 MHz range"),
    ("gic", "xen[pn]", 2, SKIP, "enable inverter, logic"),
    ("kalma_gyrator", "xi[12][pn]", 4, SKIP, "range decode, logic"),
    ("kalma_gyrator", "xn[12][pn]", 4, SKIP, "Q decode, logic"),
)

# level-shifted gates: cell, net (a port or an inner net), the rail it must keep away from
GATES = (("lsfol", "g", "vdd"), ("cabuf", "gp", "vss"))

# blocks for the per-block figures: the first cell of the device's ancestry that names one
BLOCKS = (("vccs", "vccs_a"), ("vccs_gnd", "vccs_b"), ("lsfol", "lsfol"), ("bias", "bias"), ("zservo", "servo"))

# core nodes for the swing lines
SWING = ("vout", "xdut.xgic.n3", "xdut.xgic.m3", "xdut.xgic.n4", "xdut.xgic.m4", "xdut.xgic.n5",
         "xdut.xgic.n6", "xdut.xgic.m6")

SAT_LINE = re.compile(r"^dc_sat (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)
TRI_LINE = re.compile(r"^dc_tri (\S+) (\S+)\s*$", re.M)
GATE_LINE = re.compile(r"^dc_gate (\S+) (\S+)\s*$", re.M)
SWING_LINE = re.compile(r"^dc_swing (\S+) (\S+) (\S+)\s*$", re.M)
TUNED_LINE = re.compile(r"^dc_tuned (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)


# ---------------------------------------------------------------- netlist

class Device:
    """One kit MOS of the flattened netlist."""

    def __init__(self, path, cell, name, model, ancestry):
        self.path, self.cell, self.name, self.model, self.ancestry = path, cell, name, model, ancestry
        self.kind = self.block = None

    @property
    def label(self):
        """Its path below the top instance, as the tables name it (xgic.xa.xmtr)."""
        return self.path.split(".", 1)[1]

    @property
    def flavour(self):
        return self.model[len("sky130_fd_pr__"):]

    def quantity(self, name):
        return f"@m.{self.path}.m{self.model}[{name}]"


def walk(text, top=TOP, prefix=PREFIX):
    """(devices, gates): every kit MOS under top, and the level-shifted gate nets as the deck names them,
    [(node, rail, instance path)]. Refused on an M element, an instance of an unknown subckt or a gate
    net that GATES names and a cell lacks."""
    lines = text.split("\n")
    spans = subckts(lines)
    if top not in spans:
        raise Refused(f"no subckt {top} in the netlist")
    ports = {cell: lines[span[0]].lower().split()[2:] for cell, span in spans.items()}
    ports = {cell: [word for word in words if "=" not in word] for cell, words in ports.items()}
    gate_cells = {cell: (net, rail) for cell, net, rail in GATES}
    devices, gates = [], []

    def walk_cell(cell, path, binding, ancestry):
        for _, words in body(lines, spans[cell]):
            head = words[0]
            if head.startswith("m"):
                raise Refused(f"{cell}: {head} is an M element; the cells use the kit's MOS subckts")
            if not head.startswith("x"):
                continue
            plain = [word for word in words[1:] if "=" not in word]
            if not plain:
                raise Refused(f"{cell}: {head} names no subckt")
            model = plain[-1]
            here = f"{path}.{head}"
            if KIT_MOS.match(model):
                devices.append(Device(here, cell, head, model, ancestry))
            elif model in spans:
                if len(plain) - 1 != len(ports[model]):
                    raise Refused(f"{cell}: {head} has {len(plain) - 1} nets, {model} has {len(ports[model])} ports")
                nets = dict(zip(ports[model], (binding.get(net, f"{path}.{net}") for net in plain[:-1])))
                if model in gate_cells:
                    net, rail = gate_cells[model]
                    node = nets.get(net, f"{here}.{net}")
                    if net not in ports[model] and not any(net in inner for _, inner in body(lines, spans[model])):
                        raise Refused(f"{model} has no net {net}")
                    gates.append((node, rail, here))
                walk_cell(model, here, nets, ancestry + (model,))
            elif not KIT_OTHER.match(model):
                raise Refused(f"{cell}: {head} is an instance of {model}, which is neither a cell nor a kit device")

    walk_cell(top, prefix, {net: net for net in ports[top]}, (top,))
    return devices, gates


def classify(devices, text, classes=CLASSES, blocks=BLOCKS):
    """Set each device's kind and block from classes. Refused if a MOS matches no row or two, or a row does
    not match exactly its count of devices in its cell (counted in the cell's own lines, once)."""
    lines = text.split("\n")
    spans = subckts(lines)
    for cell, pattern, count, kind, reason in classes:
        if kind == SKIP and not reason:
            raise Refused(f"{cell} {pattern}: a device left out needs its reason")
        if cell not in spans:
            raise Refused(f"{cell} {pattern}: the netlist has no subckt {cell}")
        names = [words[0] for _, words in body(lines, spans[cell]) if words[0].startswith("x")]
        found = [name for name in names if fnmatch.fnmatchcase(name, pattern)]
        if len(found) != count:
            raise Refused(f"{cell} {pattern}: {len(found)} devices, the table lists {count}")
    for device in devices:
        rows = [row for row in classes if row[0] == device.cell and fnmatch.fnmatchcase(device.name, row[1])]
        if len(rows) != 1:
            raise Refused(f"{device.label} ({device.cell} {device.name}): "
                          + ("no row of the table names it" if not rows else f"{len(rows)} rows name it"))
        device.kind = rows[0][3]
        device.block = next((name for cell, name in blocks if cell in device.ancestry), "other")
    return devices


# ---------------------------------------------------------------- deck

def deck(header, netlist, devices, gates, swing=SWING):
    """The ngspice deck: tune, the tone's transient, one result line per device, gate and swing node."""
    sat = [device for device in devices if device.kind == SAT]
    tri = [device for device in devices if device.kind in (TRIODE, SWITCH)]
    lines = ["* kalma_gyrator dc_table: headroom of the tuned filter at the IM3 test's peak",
             f'.include "{header}"', f'.include "{netlist}"',
             "xdut vin vout vcm vctl rng qsel vdd vss kalma_gyrator",
             "vdd vdd 0 {vdd}", "vss vss 0 0",
             "* input at the common-mode level, 100 Ohm source",
             "vin src 0 dc {vdd/2} ac 1 sin({vdd/2} 0.14 2meg)", "rsrc src vin 100",
             "vscm cm0 0 dc {vdd/2}", "rcm cm0 vcm 100",
             "vsctl ctl0 0 dc 0.9", "rctl ctl0 vctl 10k",
             "* 2 MHz range, Q 4",
             "vrng rng0 0 dc {vdd}", "rrng rng0 rng 1k",
             "vqsel qsel0 0 dc 0", "rqsel qsel0 qsel 1k",
             "cload vout 0 0.5p",
             ".control",
             "* const-plot vectors, made before any analysis so that they outlive every plot",
             "let dt_vdd = 0", "let dt_m = 0", "let dt_k = 0", "let dt_vw = 0", "let dt_vs = 0", "let dt_vo = 0",
             "op", "let dt_vdd = v(vdd)", "destroy all",
             "set tn_target = 2e6", f'.include "{TUNE}"',
             'echo "dc_tuned $&tn_ok $&tn_vc $&tn_f0 $&tn_q $&tn_gdb"',
             "if tn_ok",
             "destroy all", "delete all", "alter vsctl dc = $&tn_vc",
             "save vin vout " + " ".join(swing)]
    lines += [f"save {node}" for node, _, _ in gates]
    for device in sat:
        lines.append(f"save {device.quantity('vds')} {device.quantity('vdsat')}")
    for device in tri:
        lines.append(f"save {device.quantity('vds')} {device.quantity('vgs')} {device.quantity('vth')}")
    lines += ["* 8 us to settle, then two whole periods, steps of at most 1 ns", "tran 1n 9u 8u 1n"]
    for device in sat:
        vds, vdsat = device.quantity("vds"), device.quantity("vdsat")
        lines += [f"let dt_mv = abs({vds}) - abs({vdsat})",
                  "let dt_m = 1000*vecmin(dt_mv)",
                  "let dt_sel = dt_mv le (vecmin(dt_mv) + 1e-6)",
                  f"let dt_vw = 1000*mean(dt_sel*abs({vds}))/mean(dt_sel)",
                  f"let dt_vs = 1000*mean(dt_sel*abs({vdsat}))/mean(dt_sel)",
                  "let dt_vo = 1000*mean(dt_sel*v(vout))/mean(dt_sel)",
                  f"let dt_k = vecmax({vds})",
                  f'echo "dc_sat {device.label} $&dt_m $&dt_vw $&dt_vs $&dt_vo $&dt_k"']
    for device in tri:
        vds, vgs, vth = device.quantity("vds"), device.quantity("vgs"), device.quantity("vth")
        lines += [f"let dt_m = 1000*vecmin({vgs} - abs({vth}) - 0.5*(abs({vds}) + {vds}))",
                  f'echo "dc_tri {device.label} $&dt_m"']
    for node, rail, _ in gates:
        lines += [f"let dt_m = 1000*vecmin({'dt_vdd - ' if rail == 'vdd' else ''}v({node}))",
                  f'echo "dc_gate {node} $&dt_m"']
    for node in swing:
        lines += [f"let dt_m = 500*(vecmax(v({node})) - vecmin(v({node})))",
                  f"let dt_k = 1000*mean(v({node}))",
                  f'echo "dc_swing {node} $&dt_m $&dt_k"']
    lines += ["end", ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- results

def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise Crash(f"{what}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise Crash(f"{what}: {word}")
    return value


def one_line(pattern, log, key, what):
    found = [match for match in pattern.finditer(log) if match[1] == key]
    if len(found) != 1:
        raise Crash(f"{what} {key}: {len(found)} result lines, expected 1")
    return found[0]


def parse(log, devices, gates, swing=SWING):
    """{tuned, sat, tri, gates, swing} from the deck's log; tuned is (ok, vc, f0, q, gain_db). Untuned, the
    rest is empty. Crash unless every device, gate and node has exactly one readable line."""
    lines = TUNED_LINE.findall(log)
    if len(lines) != 1:
        raise Crash(f"{len(lines)} tuning result lines, expected 1")
    tuned = tuple(number(word, "tuning") for word in lines[0])
    out = {"tuned": tuned, "sat": {}, "tri": {}, "gates": {}, "swing": {}}
    if not tuned[0]:
        return out
    for device in devices:
        if device.kind == SAT:
            words = one_line(SAT_LINE, log, device.label, "saturated device").groups()[1:]
            out["sat"][device.label] = tuple(number(word, device.label) for word in words)
        elif device.kind in (TRIODE, SWITCH):
            out["tri"][device.label] = number(one_line(TRI_LINE, log, device.label, "triode device")[2], device.label)
    for node, _, _ in gates:
        out["gates"][node] = number(one_line(GATE_LINE, log, node, "gate")[2], node)
    for node in swing:
        match = one_line(SWING_LINE, log, node, "swing node")
        out["swing"][node] = (number(match[2], node), number(match[3], node))
    return out


def least(items):
    """(value, name) of the least value of {name: value}; (VOID, 'none') when empty, which fails."""
    return min(((value, name) for name, value in items.items()), default=(VOID, "none"))


def figures(devices, gates, result):
    """{figure: value} and {figure: what set it}; every figure VOID when the filter could not be tuned."""
    names = ("margin_min_mv", "gate_room_min_mv", "margin_vccs_a_mv", "margin_vccs_b_mv", "margin_lsfol_mv",
             "margin_bias_mv", "margin_servo_mv", "triode_mosres_mv", "triode_switch_mv")
    if not result["tuned"][0]:
        return {name: VOID for name in names}, {name: "untuned" for name in names}
    flavour = {device.label: device.flavour for device in devices}
    sat = {label: values[0] for label, values in result["sat"].items()}
    block = {device.label: device.block for device in devices}
    kind = {device.label: device.kind for device in devices}
    rail = {node: rail for node, rail, _ in gates}
    picks = {"margin_min_mv": least(sat),
             "triode_mosres_mv": least({label: value for label, value in result["tri"].items() if kind[label] == TRIODE}),
             "triode_switch_mv": least({label: value for label, value in result["tri"].items() if kind[label] == SWITCH}),
             "gate_room_min_mv": least(result["gates"])}
    for name in ("vccs_a", "vccs_b", "lsfol", "bias", "servo"):
        picks[f"margin_{name}_mv"] = least({label: value for label, value in sat.items() if block[label] == name})
    values = {name: picks[name][0] for name in names}
    where = {}
    for name in names:
        label = picks[name][1]
        if name == "gate_room_min_mv":
            where[name] = f"{label.removeprefix(PREFIX + '.')} {'below vdd' if rail.get(label) == 'vdd' else 'above vss'}"
        else:
            where[name] = f"{label} {flavour.get(label, '')}".strip()
    return values, where


def report(folder, devices, gates, result, values, where, swing=SWING):
    """Write dc_table_sat.txt and dc_table_tri.txt in folder; return the lines to print."""
    out = []
    tuned = result["tuned"]
    if not tuned[0]:
        return ["tuned Q4_2MHz: not bracketed by vctl 0.3 and 1.5 V: no table, figures void"]
    out.append(f"tuned Q4_2MHz: vctl {tuned[1]:g} V, f0 {tuned[2]:g} Hz, Q {tuned[3]:g}, gain {tuned[4]:g} dB")
    sat_lines, tri_lines = [], []
    for device in devices:
        if device.kind == SAT:
            margin, vds, vdsat, vout, vds_max = result["sat"][device.label]
            if vds_max < 0:
                out.append(f"note: {device.label} conducts drain to source reversed against its netlist order")
            sat_lines.append(f"{device.label} {margin:g} {device.flavour} vds {vds:g} vdsat {vdsat:g} vout {vout:g}")
        elif device.kind in (TRIODE, SWITCH):
            tri_lines.append(f"{device.label} {result['tri'][device.label]:g}")
    (folder / "dc_table_sat.txt").write_text("\n".join(sat_lines) + "\n")
    (folder / "dc_table_tri.txt").write_text("\n".join(tri_lines) + "\n")
    for node, rail, _ in gates:
        out.append(f"gate room: {node.removeprefix(PREFIX + '.')} {result['gates'][node]:g} mV "
                   + ("below vdd" if rail == "vdd" else "above vss"))
    for node in swing:
        peak, mean = result["swing"][node]
        out.append(f"swing: {node} {peak:g} mV peak about {mean:g} mV")
    out.append(f"least saturation margin: {where['margin_min_mv']}")
    out.append(f"least in vccs A: {where['margin_vccs_a_mv']}; vccs B: {where['margin_vccs_b_mv']}; "
               f"lsfol: {where['margin_lsfol_mv']}; servo: {where['margin_servo_mv']}; bias: {where['margin_bias_mv']}")
    out.append(f"least triode margin: mosres {where['triode_mosres_mv'].split()[0]}, switch "
               f"{where['triode_switch_mv'].split()[0]}; least gate room: {where['gate_room_min_mv']}")
    out.append("five least saturation margins, mV:")
    for line in sorted(sat_lines, key=lambda line: float(line.split()[1]))[:5]:
        out.append(f"worst {line}")
    return out


def run(header, netlist_path, folder, classes=CLASSES, swing=SWING):
    """Classify, simulate and judge one netlist; (values, lines to print). Refused or Crash on failure."""
    text = Path(netlist_path).read_text()
    devices, gates = walk(text)
    classify(devices, text, classes)
    log = simulate(folder, "dc_table", deck(header, netlist_path, devices, gates, swing))
    result = parse(log, devices, gates, swing)
    values, where = figures(devices, gates, result)
    lines = report(folder, devices, gates, result, values, where, swing)
    return values, lines


def main():
    if missing := [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]:
        print(f"dc_table.py: {', '.join(missing)} not set; signoff runs this bench", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        values, lines = run(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)
    except OSError as error:
        print(f"dc_table.py: cannot read the netlist: {error.strerror}", file=sys.stderr)
        return 1
    except Refused as error:
        print(f"dc_table.py: classification refused: {error}", file=sys.stderr)
        return 1
    except Crash as error:
        print(f"dc_table.py: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
