"""kalma_gyrator stability: phase margins of the loops inside the whole tuned filter, by double injection.

A command bench: signoff runs it once for each corner, from the project's root, with SIGNOFF_HEADER
(models, .temp, .param vdd), SIGNOFF_NETLIST (the cells) and SIGNOFF_DIR (this run's folder) set.

The cells hold no probe, so this script writes a patched copy of the netlist in SIGNOFF_DIR. Each loop
is broken at one device gate, whose net gets a new name inside its cell, and the cut is bridged by
a probe: a 0 V source from the driving net to the gate net and a current source into the driving net,
both with AC 0 until altered. The DC point is that of the product circuit.
    vccs_pair   xm2 gate x -> xs      follower loop of each VCCS (A: in vccs, B: in vccs_gnd)
    vccs        xmcn gate yn -> yns   NMOS regulated-cascode loop of VCCS A
    vccs        xmcp gate yp -> yps   PMOS regulated-cascode loop of VCCS A
    lsfol       xm2, xm2b gates s -> ss   OTA loop of each level-shift follower
    zservo      xm1 gate sf -> sfs        offset servo loop, at the pair's input behind the prefilter
Any anchor line that is missing, repeated or different refuses the patch (exit 1).
Where the gic's subckt is its flat extraction (no instance of vccs, vccs_gnd, zservo or lsfol in it),
each cut is made there: the schematic (cells/*.spice) is walked from gic down to every instance of a cut's
cell, its devices' nets are renamed as the extractor names them (the net o of the pair in VCCS A is
xa_o, its inner s2 is xa_xpair_s2, a gic net keeps its name), and every device line (each finger, drain
and source either way round) with those nets and the same model is cut. Its new gate net and probe get the
instance's name: xa_xpair_xs, vlg_xa_xpair, ilg_xa_xpair. A cut that finds no finger, a finger of another
length, or fingers whose total W differs from the schematic's by more than 1 % refuses the patch; so does a
renamed instance, whose nets the extraction no longer has. A schematic gic behind the flat one is not
simulated (ngspice keeps the first definition) and is left alone; the cells outside the gic (the top's
followers) are still cut in their subckts.
The servo is cut inside its own cell, between the prefilter and the pair's gate: the loop has that one
path, both sides are high impedances, and the cut does not move when VCCS A's output stage changes.

1. Tuning deck: benches/tune.inc finds vctl for 1.000 MHz (rng 0) and 2.000 MHz (rng 1), qsel 0.
2. Loop decks: six states, each range at its tuned vctl and at 0.3 and 1.5 V. In each state, for each
   loop, two AC runs: voltage injection (Tv = -v(a)/v(b)) and current injection (Ti = -i_return/i_forward);
   T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook). The records go to SIGNOFF_DIR/loops/.
   The first deck runs every loop in the two tuned states. The second runs the states at 0.3 and 1.5 V
   with every loop but the level-shift followers, of which it takes the one with the least margin in
   the same range's tuned state (all of them for a range that did not tune). The followers are one
   cell, and their loops differ only by the wiring at their nodes; all 19 of them at every state take
   about 40 minutes on the extracted core, beyond a run's 30. STABILITY_FOLLOWERS=all in the
   environment takes every follower in every state (`make stability-sweep`).
3. Phase margin = 180 deg + phase of T at its highest unity crossing. Cut at a VCCS follower's input,
   T also carries the resonator's own loop, which can cross unity near f0: for those two groups the
   highest crossing must lie above 20 MHz (ten times the highest f0), and crossings below it are noted
   (the ring bench judges that loop). A loop with a second crossing where only one may lie, with no
   crossing, gain above unity at the sweep's end, or positive feedback at the low end gets margin 0.
   The servo's integrator has gain far below 100 Hz, so its loop is swept from 0.1 Hz to 100 MHz, and
   its largest gain at or above 200 kHz (half the lowest f0, which vctl = 0.3 V pulls to about 0.4 of
   the tuned point) is printed as hf_servo_db: the servo must act far below the resonator.
   At the cold corners the servo's return ratio is inverted at its low end: without the servo the
   filter's DC point would drift off (a right-half-plane pole of a few Hz), and the servo's gain holds
   it. For the servo alone that is accepted when the phase turns from -180 deg up towards -90 deg (see
   margins()); a0_servo_db, the least loop gain at 0.1 Hz over the states, is then also the factor by
   which that gain may fall.
Prints the least margin over the states for each loop group, with its unity-gain frequency and
low-frequency gain (at the sweep's first point; not for the two VCCS groups, whose cut there reads the
resonator's loop); a range that cannot be tuned gives margin 0 for its tuned state.

Exit 1 on a missing netlist or patch anchor, and on any ngspice error or missing record.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wrdata  # noqa: E402
from spicerun import BENCH, Crash, simulate  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TUNE = ROOT / "benches" / "tune.inc"
TOP_CELL = ROOT / "cells" / "kalma_gyrator.spice"
SWEEP = "dec 20 100 1e10"
SWEEPS = {"servo": "dec 20 0.1 1e8"}
HF_SERVO = 200e3       # Hz: half the lowest f0 (vctl 0.3 V, 1 MHz range)
FIXED = (0.3, 1.5)     # vctl of the untuned states
F_FLOOR = 20e6        # Hz: 10 times the highest f0; a VCCS follower loop must cross unity above it
# Cut at a VCCS follower's input, the loop gain also carries the resonator's own loop, so those groups
# read their margin above the floor; the other loops have one crossing wherever it lies.
FLOORS = {"vccs_a": F_FLOOR, "vccs_b": F_FLOOR}
RANGES = (("1m", 1e6, 0), ("2m", 2e6, 1))    # name, target, rng high


# Cuts: cell, device, its nets as the cell has them, pin index of the gate, new gate net, probe stem.
# Devices of one cut share the gate net and so the probe.
CUTS = (
    ("vccs_pair", tuple((f"xm2{k}", ("o", "x", "s2", "vss")) for k in "abcd"), 1, "xs", "lg"),
    ("vccs", tuple((f"xmcn{k}", ("z", "yn", "dp", "vss")) for k in (1, 2, 3)), 1, "yns", "lgn"),
    ("vccs", (("xmcp", ("z", "yp", "dn", "dn")),), 1, "yps", "lgp"),
    ("lsfol", (("xm2", ("g", "s", "t", "vss")), ("xm2b", ("g", "s", "t", "vss"))), 1, "ss", "lg"),
    ("zservo", (("xm1", ("d1", "sf", "t", "vss")),), 1, "sfs", "lgs"),
)
TOP = "kalma_gyrator"

# The cells the flat gic holds: in schematic form the loops are cut inside these subckts.
FLATTENED = ("vccs", "vccs_gnd", "zservo", "lsfol")
CORE = "gic"
CELLS = ROOT / "cells"
W_TOLERANCE = 0.01     # fingers' total W against the schematic's, relative

TUNED = re.compile(r"^stability_tuned (\S+) (\S+) (\S+) (\S+)\s*$", re.M)
OPLINE = re.compile(r"^stability_op (\S+) (.*)$", re.M)


class Refused(Exception):
    pass


# ---------------------------------------------------------------- netlist patch

def subckts(lines, repeats=None):
    """{name: (first line index, .ends index)} of every subckt; Refused on an open one, and on a repeat
    unless repeats (a list) is given: then the first definition is kept, as ngspice does, and the name of
    each later one is appended to repeats."""
    found, open_name, start = {}, None, 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            if open_name:
                raise Refused(f"subckt {words[1]} opens inside {open_name}")
            open_name, start = words[1].lower(), index
        elif head == ".ends" and open_name:
            if open_name in found:
                if repeats is None:
                    raise Refused(f"subckt {open_name} is defined twice")
                repeats.append(open_name)
            else:
                found[open_name] = (start, index)
            open_name = None
    if open_name:
        raise Refused(f"subckt {open_name} has no .ends")
    return found


def drop_repeats(text):
    """The netlist with later copies of a subckt removed where they equal the first copy line for line (a
    cell listed for a command bench and reached again below another one); Refused where they differ."""
    lines, out, seen, index = text.split("\n"), [], {}, 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            end = index
            while end < len(lines) and not (lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends"):
                end += 1
            block = [line.strip() for line in lines[index:end + 1] if line.strip() and not line.lstrip().startswith("*")]
            name = words[1].lower()
            if name in seen:
                if seen[name] != block:
                    raise Refused(f"subckt {words[1]} is defined twice, differently")
                index = end + 1
                continue
            seen[name] = block
        out.append(lines[index])
        index += 1
    return "\n".join(out)


def body(lines, span):
    """Element lines of one subckt: (line index, lower-case words), continuation lines joined."""
    out = []
    for index in range(span[0] + 1, span[1]):
        words = lines[index].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and out:
            out[-1][1].extend(word.lower() for word in [words[0][1:]] + words[1:] if word)
            continue
        out.append((index, [word.lower() for word in words]))
    return out


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def size(word):
    """A SPICE number with its scale suffix; Refused if it is none."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not match:
        raise Refused(f"cannot read the size {word}")
    return float(match[1]) * SUFFIX.get(match[2], 1)


def plain_and_params(words):
    """(words without '=', {key: value} of the rest) of one element line."""
    return [word for word in words if "=" not in word], dict(word.split("=", 1) for word in words if "=" in word)


def is_flat(lines, spans, cell=CORE):
    """Whether cell's subckt is there and holds no instance of the cells that its extraction flattens."""
    if cell not in spans:
        return False
    for _, words in body(lines, spans[cell]):
        plain = plain_and_params(words)[0]
        if words[0].startswith("x") and plain[-1] in FLATTENED:
            return False
    return True


def definitions(lines):
    """subckts() as ngspice reads the netlist: the first definition holds. Only the gic may come again, a
    schematic behind its flat extraction; any other repeat is Refused."""
    repeats = []
    spans = subckts(lines, repeats)
    for name in repeats:
        if name != CORE or not is_flat(lines, spans):
            raise Refused(f"subckt {name} is defined twice")
    return spans


def cut_subckt(lines, spans, inserts, cut):
    """One cut of CUTS made inside its cell's subckt: the gate renamed, the probe put before .ends."""
    cell, devices, pin, new_net, stem = cut
    if cell not in spans:
        raise Refused(f"no subckt {cell} in the netlist")
    elements = body(lines, spans[cell])
    nets = {word for _, words in elements for word in words[1:] if "=" not in word}
    names = {words[0] for _, words in elements}
    ports = lines[spans[cell][0]].lower().split()[2:]
    if new_net in nets or new_net in ports:
        raise Refused(f"net {new_net} already exists in {cell}")
    for name in (f"v{stem}", f"i{stem}"):
        if name in names:
            raise Refused(f"element {name} already exists in {cell}")
    driver = None
    for device, expected in devices:
        hits = [(index, words) for index, words in elements if words[0] == device]
        if len(hits) != 1:
            raise Refused(f"{len(hits)} lines of {device} in {cell}, expected 1")
        index, words = hits[0]
        if tuple(words[1:1 + len(expected)]) != expected:
            raise Refused(f"{device} in {cell} has nets {' '.join(words[1:1 + len(expected)])}, expected {' '.join(expected)}")
        old = lines[index].split()
        old[1 + pin] = new_net
        lines[index] = " ".join(old)
        driver = expected[pin]
    inserts.setdefault(spans[cell][1], []).extend(probe_lines(stem, driver, new_net))


def probe_lines(stem, driver, new_net):
    return [f"* loop probe {stem}: 0 V in series, current into the driving net; AC 0 unless altered",
            f"v{stem} {driver} {new_net} dc 0 ac 0",
            f"i{stem} 0 {driver} dc 0 ac 0"]


def read_cells():
    """The schematic cells' text, from cells/*.spice; Refused if there is none."""
    files = sorted(CELLS.glob("*.spice"))
    if not files:
        raise Refused(f"no schematic cells in {CELLS}")
    return "\n".join(path.read_text() for path in files)


def flat_sites(schematic):
    """The cuts as they lie in the flat gic, from the schematic's hierarchy under gic: one dict a cut and
    instance, with the instance's name and cell, its parent cell, the cut's stem, the flat names of the
    driving net, the new gate net and the probe's stem, and roles: {((drain, gate, source, bulk) as
    flattened, model, L): total W} of the cut's devices."""
    lines = schematic.split("\n")
    spans = subckts(lines)
    if CORE not in spans:
        raise Refused(f"no subckt {CORE} in the schematic cells")
    sites = []

    def walk(cell, path, mapping):
        def flat(net):
            return mapping.get(net, "_".join(path + [net])) if path else net

        for _, words in body(lines, spans[cell]):
            plain = plain_and_params(words)[0]
            if not words[0].startswith("x") or plain[-1] not in spans:
                continue
            child, inner = plain[-1], path + [words[0]]
            ports = lines[spans[child][0]].lower().split()[2:]
            if len(ports) != len(plain) - 2:
                raise Refused(f"{words[0]} in {cell} has {len(plain) - 2} nets, {child} has {len(ports)} ports")
            child_map = {port: flat(net) for port, net in zip(ports, plain[1:-1])}
            for cut in CUTS:
                if cut[0] == child:
                    sites.append(site(lines, spans, cut, inner, child_map, cell))
            walk(child, inner, child_map)

    walk(CORE, [], {})
    return sites


def site(lines, spans, cut, path, mapping, parent):
    """flat_sites()'s record of one cut in the instance at path (names from the gic down)."""
    cell, devices, pin, new_net, stem = cut
    tag = "_".join(path)

    def flat(net):
        return mapping.get(net, f"{tag}_{net}")

    if pin != 1:
        raise Refused(f"cut {stem} of {cell} is not at a gate")
    elements = body(lines, spans[cell])
    roles = {}
    for device, expected in devices:
        hits = [words for _, words in elements if words[0] == device]
        if len(hits) != 1:
            raise Refused(f"{len(hits)} lines of {device} in the schematic {cell}, expected 1")
        plain, params = plain_and_params(hits[0])
        if tuple(plain[1:5]) != expected or len(plain) != 6:
            raise Refused(f"{device} in the schematic {cell} has nets {' '.join(plain[1:-1])}, expected {' '.join(expected)}")
        if any(size(params.get(key, "1")) != 1 for key in ("m", "nf")) or "w" not in params or "l" not in params:
            raise Refused(f"{device} in the schematic {cell}: W and L, with no m or nf, are expected")
        key = (tuple(flat(net) for net in expected), plain[5], size(params["l"]))
        roles[key] = roles.get(key, 0.0) + size(params["w"])
    return {"name": path[-1], "path": ".".join(path), "cell": cell, "parent": parent, "stem": stem,
            "driver": flat(devices[0][1][pin]), "new_net": f"{tag}_{new_net}", "probe": f"{stem}_{tag}", "roles": roles}


def cut_flat(lines, spans, inserts, one, taken):
    """One flat_sites() cut made in the flat gic: every finger of its roles gets the new gate net, and the
    probe goes before .ends. taken: line indices already cut, which no second cut may take."""
    span = spans[CORE]
    elements = body(lines, span)
    nets = {word for _, words in elements for word in plain_and_params(words)[0][1:]}
    names = {words[0] for _, words in elements}
    where = f"{one['cell']} {one['path']}"
    if one["new_net"] in nets or one["new_net"] in lines[span[0]].lower().split()[2:]:
        raise Refused(f"net {one['new_net']} already exists in the flat {CORE}")
    for name in (f"v{one['probe']}", f"i{one['probe']}"):
        if name in names:
            raise Refused(f"element {name} already exists in the flat {CORE}")
    for (nets4, model, length), width in one["roles"].items():
        drain, gate, source, bulk = nets4
        hits, total = [], 0.0
        for index, words in elements:
            plain, params = plain_and_params(words)
            if (words[0][0] not in "xm" or len(plain) < 6 or plain[5] != model or plain[2] != gate or plain[4] != bulk
                    or (plain[1], plain[3]) not in ((drain, source), (source, drain))):
                continue
            if index in taken:
                raise Refused(f"{words[0]} in the flat {CORE} belongs to two cuts")
            if "w" not in params or "l" not in params or any(size(params.get(key, "1")) != 1 for key in ("m", "nf")):
                raise Refused(f"{words[0]} in the flat {CORE}: W and L, with no m or nf, are expected")
            if abs(size(params["l"]) - length) > 1e-6 * length:
                raise Refused(f"{words[0]} in the flat {CORE} ({where}, {' '.join(nets4)}) has L {params['l']}, "
                              f"the schematic {length:g}")
            hits.append(index)
            total += size(params["w"])
        if not hits:
            raise Refused(f"no device {' '.join(nets4)} {model} of {where} in the flat {CORE}")
        if abs(total - width) > W_TOLERANCE * width:
            raise Refused(f"{where}: {len(hits)} fingers {' '.join(nets4)} of total W {total:g} in the flat {CORE}, "
                          f"the schematic has {width:g}")
        for index in hits:
            old = lines[index].split()
            if len(old) < 3 or old[2].lower() != gate:
                raise Refused(f"{old[0]} in the flat {CORE}: its gate is not the line's third word")
            old[2] = one["new_net"]
            lines[index] = " ".join(old)
            taken.add(index)
    inserts.setdefault(span[1], []).extend(probe_lines(one["probe"], one["driver"], one["new_net"]))


def patch(text, schematic=None):
    """The netlist with every cut made and its probe added; Refused unless every anchor is exactly as expected.
    With a flat gic, the cuts inside it come from the schematic (schematic: its text; default cells/*.spice)."""
    lines = text.split("\n")
    spans = definitions(lines)
    inserts = {}
    if is_flat(lines, spans):
        reached = {cell for _, cell, _ in instances(text)}
        for cut in CUTS:
            if cut[0] in reached:
                cut_subckt(lines, spans, inserts, cut)
        taken = set()
        for one in flat_sites(read_cells() if schematic is None else schematic):
            cut_flat(lines, spans, inserts, one, taken)
    else:
        for cut in CUTS:
            cut_subckt(lines, spans, inserts, cut)
    for index in sorted(inserts, reverse=True):
        lines[index:index] = inserts[index]
    return "\n".join(lines)


def instances(text, top=TOP, prefix="xdut"):
    """[(path, cell, parent cell)] of every subckt instance under top, depth first."""
    lines = text.split("\n")
    spans = definitions(lines)
    if top not in spans:
        raise Refused(f"no subckt {top} in the netlist")
    found = []

    def walk(cell, path):
        for _, words in body(lines, spans[cell]):
            if not words[0].startswith("x"):
                continue
            plain = [word for word in words[1:] if "=" not in word]
            if plain and plain[-1] in spans:
                child = f"{path}.{words[0]}"
                found.append((child, plain[-1], cell))
                walk(plain[-1], child)

    walk(top, prefix)
    return found


def classify(cell, parent, name, stem):
    """(loop name, group) of the cut stem of cell, in an instance called name of parent; None if not a loop."""
    if cell == "vccs_pair":
        return {"vccs": ("vccs_a", "vccs_a"), "vccs_gnd": ("vccs_b", "vccs_b")}.get(parent)
    if cell == "vccs":
        return {"lgn": ("rgc_n", "follower"), "lgp": ("rgc_p", "follower")}[stem]
    if cell == "lsfol":
        return ("lsfol_" + name, "lsfol")
    if cell == "zservo":
        return ("servo", "servo")
    return None


def loops(text, schematic=None):
    """[(loop name, group, probe path, probe stem, gate net)] of the patched netlist's loops. The probe is
    v.PATH.vSTEM and i.PATH.iSTEM, the gate net PATH.NET; in a flat gic, PATH is the gic's instance."""
    out = []
    tree = instances(text)
    lines = text.split("\n")
    flat = is_flat(lines, definitions(lines))
    for path, cell, parent in tree:
        for cut in CUTS:
            if cut[0] == cell and (found := classify(cell, parent, path.split(".")[-1], cut[4])):
                out.append((*found, path, cut[4], cut[3]))
        if flat and cell == CORE:
            for one in flat_sites(read_cells() if schematic is None else schematic):
                if found := classify(one["cell"], one["parent"], one["name"], one["stem"]):
                    out.append((*found, path, one["probe"], one["new_net"]))
    counts = {group: sum(1 for one in out if one[1] == group) for group in GROUPS}
    if (counts["vccs_a"] != 1 or counts["vccs_b"] != 1 or counts["follower"] != 2 or counts["lsfol"] < 1
            or counts["servo"] != 1):
        raise Refused(f"loops found {counts}: expected one VCCS A, one VCCS B, two cascode loops, some followers, "
                      "one servo")
    if len({one[0] for one in out}) != len(out):
        raise Refused("two loops share a name")
    return out


# ---------------------------------------------------------------- decks

def probe_control(tag, vsource, isource, gate, folder, sweep=SWEEP):
    """.control lines: the two AC runs of one probe, each written to a record.
    vsource, isource: element names as alter takes them; gate: the cut's load-side net."""
    branch = f"{vsource}#branch"
    return [
        f"alter {vsource} acmag = 1",
        f"ac {sweep}",
        f"wrdata {folder}/{tag}_v.txt real(v({gate})) imag(v({gate}))",
        "destroy all",
        f"alter {vsource} acmag = 0",
        f"alter {isource} acmag = 1",
        f"ac {sweep}",
        f"wrdata {folder}/{tag}_i.txt real({branch}) imag({branch})",
        "destroy all",
        f"alter {isource} acmag = 0",
    ]


def tune_deck(header, netlist):
    lines = ["* kalma_gyrator stability: tuning", f'.include "{header}"', f'.include "{netlist}"', BENCH, ".control",
             "let st_vdd = 0", "op", "let st_vdd = v(vdd)", "destroy all"]
    for name, target, high in RANGES:
        lines += [f"set tn_target = {target:g}", "alter vrng dc = " + ("$&st_vdd" if high else "0"), "alter vqsel dc = 0",
                  "unset tn_vfix", f'.include "{TUNE}"',
                  f'echo "stability_tuned {name} $&tn_ok $&tn_vc $&tn_f0"']
    return "\n".join(lines + [".endc", ".end", ""])


def loop_deck(header, netlist, states, loop_list, folder, per_state=None):
    """The loop deck of states [(state, rng high, vctl)]: every loop of loop_list in each state, or the
    loops of per_state[state] where per_state names the state."""
    lines = ["* kalma_gyrator stability: loop gains by double injection", f'.include "{header}"', f'.include "{netlist}"',
             BENCH, ".control", "set wr_singlescale", "alter vin acmag = 0",
             "let st_vdd = 0", "op", "let st_vdd = v(vdd)", "destroy all"]
    core = ["vout", "vcm"] + [f"xdut.xgic.{node}" for node in ("n3", "n4", "n5", "n6")]
    for state, high, vctl in states:
        chosen = (per_state or {}).get(state, loop_list)
        saves = []
        for _, _, path, stem, gate in chosen:
            saves += [f"{path}.{gate}", f"v.{path}.v{stem}#branch"]
        lines += ["delete all", "alter vrng dc = " + ("$&st_vdd" if high else "0"), "alter vqsel dc = 0",
                  f"alter vsctl dc = {vctl:.6f}", "op",
                  f'echo "stability_op {state} ' + " ".join(f"$&v({node})" for node in core) + '"',
                  "destroy all", "save " + " ".join(saves)]
        for name, group, path, stem, gate in chosen:
            lines += probe_control(f"{state}_{name}", f"v.{path}.v{stem}", f"i.{path}.i{stem}", f"{path}.{gate}", folder,
                                   SWEEPS.get(group, SWEEP))
    return "\n".join(lines + [".endc", ".end", ""])


# ---------------------------------------------------------------- loop gain

def read_record(path):
    """Frequency and complex values of a wrdata file of two columns, real and imaginary part."""
    try:
        data = wrdata.read(path, 3, 10)
    except wrdata.BadRecord as error:
        raise Crash(str(error)) from None
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def loop_gain(v_gate, i_probe):
    """T from the two runs. Run 1: v(driver) - v(gate) = 1, so v(driver) = v(gate) + 1 and
    Tv = -v(driver)/v(gate). Run 2: 1 A into the driving net, i_probe flows on to the gate side,
    the driver returns i_probe - 1, so Ti = (1 - i_probe)/i_probe."""
    t_v = -(v_gate + 1) / v_gate
    t_i = (1 - i_probe) / i_probe
    return (t_v * t_i - 1) / (t_v + t_i + 2)


def margins(freq, gain, floor=0.0, held=False):
    """{pm, fu, a0_db, crossings, note} of one loop gain over a rising frequency sweep.
    The margin is read at the highest unity-gain crossing, which must lie above floor (Hz). Lower
    crossings belong to the resonator's own loop, which closes through a VCCS follower's cut near f0
    and is judged by the ring bench: they are counted in the note. Phase at the crossing is wrapped
    into -360..0 deg, so the margin lies in -180..180 deg whatever the phase did below.
    A low end in the left half plane (gain above unity, phase beyond 90 deg) fails, unless held is set:
    then it is taken as one right-half-plane pole of the loop that the loop holds, which is stable only
    if the phase turns from there up towards -90 deg (one counterclockwise turn about -1). The phase is
    followed from the low end, placed in -270..-90 deg there, and the margin is 180 deg plus the phase
    reached at the crossing, so a turn the other way gives a margin below 0."""
    magnitude = np.abs(gain)
    angle = np.degrees(np.angle(gain))
    a0_db = 20 * math.log10(magnitude[0])
    above = magnitude > 1
    where = np.nonzero(above[:-1] != above[1:])[0]
    result = {"pm": 0.0, "fu": 0.0, "a0_db": a0_db, "crossings": len(where), "note": ""}
    inverted = above[0] and math.cos(math.radians(angle[0])) < 0
    if inverted and not held:
        result["note"] = f"positive feedback at {freq[0]:g} Hz (phase {angle[0]:.0f} deg)"
        return result
    if not len(where):
        result["note"] = "no unity-gain crossing"
        return result
    if above[-1]:
        result["note"] = f"loop gain above unity at {freq[-1]:g} Hz, the sweep's end"
        return result
    k = where[-1]
    lf, lm = np.log(freq[k:k + 2]), np.log(magnitude[k:k + 2])
    u = (0 - lm[0]) / (lm[1] - lm[0])
    result["fu"] = math.exp(lf[0] + u * (lf[1] - lf[0]))
    if result["fu"] < floor:
        result["note"] = f"highest unity-gain crossing at {result['fu'] / 1e6:.3g} MHz, below {floor / 1e6:g} MHz"
        return result
    upper = sum(1 for index in where if freq[index + 1] >= floor)
    if upper > 1:
        result["note"] = f"{upper} unity-gain crossings" + (f" above {floor / 1e6:g} MHz" if floor else "")
        return result
    if inverted:
        turned = np.degrees(np.unwrap(np.angle(gain[:k + 2])))
        turned -= 360 * math.floor((turned[0] + 270) / 360)
        result["pm"] = 180 + turned[k] + u * (turned[k + 1] - turned[k])
        result["note"] = (f"inverted at {freq[0]:g} Hz (phase {angle[0]:.0f} deg): a right-half-plane pole, "
                          f"held by {a0_db:.1f} dB of loop gain")
        return result
    step = (angle[k + 1] - angle[k] + 180) % 360 - 180
    phase = angle[k] + u * step
    result["pm"] = 180 + (phase % 360 - 360)
    if len(where) > 1:
        result["note"] = f"{len(where) - 1} lower crossings below {floor / 1e6:g} MHz (the resonator's loop)"
    return result


def peak_db(freq, gain, above):
    """Largest loop gain in dB at or above the frequency above (Hz); Crash if the sweep stops below it."""
    band = freq >= above
    if not np.any(band):
        raise Crash(f"the sweep ends at {freq[-1]:g} Hz, below {above:g} Hz")
    return 20 * math.log10(np.max(np.abs(gain[band])))


def measure(folder, tag, floor=0.0, above=None, held=False):
    """margins() of one loop's two records; with above (Hz), also hf_db, its peak_db() there."""
    freq_v, v_gate = read_record(folder / f"{tag}_v.txt")
    freq_i, i_probe = read_record(folder / f"{tag}_i.txt")
    if len(freq_v) != len(freq_i) or not np.allclose(freq_v, freq_i, rtol=1e-9):
        raise Crash(f"{tag}: the two runs have different sweeps")
    gain = loop_gain(v_gate, i_probe)
    result = margins(freq_v, gain, floor, held)
    if above is not None:
        result["hf_db"] = peak_db(freq_v, gain, above)
    return result


GROUPS = ("vccs_a", "vccs_b", "follower", "lsfol", "servo")


def least(results, untuned=()):
    """[(group, pm, state, loop, record, note)]: the least margin of each loop group over every state.
    results: {(state, loop): (group, margins record)}. An untuned state fails every group (pm 0)."""
    out = []
    for group in GROUPS:
        members = [(one["pm"], state, name, one) for (state, name), (kind, one) in results.items() if kind == group]
        if not members:
            raise Crash(f"no loop of group {group} was measured")
        pm, state, name, one = min(members, key=lambda item: item[0])
        note = one["note"]
        if untuned:
            pm, note = 0.0, f"untuned state {', '.join(untuned)}"
        out.append((group, pm, state, name, one, note))
    return out


def worst_follower(results, state):
    """Name of the level-shift follower loop with the least margin in state; Crash if none was measured."""
    members = [(one["pm"], name) for (where, name), (group, one) in results.items() if where == state and group == "lsfol"]
    if not members:
        raise Crash(f"no level-shift follower was measured in {state}")
    return min(members)[1]


def extreme(results, group, key, pick=max):
    """(value, state) of the largest (pick=max) or least (pick=min) record[key] of one group over every
    state; Crash if none has it."""
    members = [(one[key], state) for (state, _), (kind, one) in results.items() if kind == group and key in one]
    if not members:
        raise Crash(f"no loop of group {group} has {key}")
    return pick(members)


# ---------------------------------------------------------------- main

def main():
    if missing := [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]:
        print(f"stability.py: {', '.join(missing)} not set; signoff runs this bench", file=sys.stderr)
        return 2
    header, folder = os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_DIR"])
    source = Path(os.environ["SIGNOFF_NETLIST"])
    try:
        # the cells below the top as signoff gives them, then the top cell from its schematic
        text = source.read_text() + "\n" + TOP_CELL.read_text()
    except OSError as error:
        print(f"stability.py: cannot read the netlist: {error.strerror}: {error.filename}", file=sys.stderr)
        return 1
    try:
        patched = patch(drop_repeats(text))
        loop_list = loops(patched)
    except Refused as error:
        print(f"stability.py: patch refused: {error}", file=sys.stderr)
        return 1
    netlist = folder / "cells_probed.spice"
    netlist.write_text(patched)
    records = folder / "loops"
    records.mkdir(exist_ok=True)
    for old in records.glob("*.txt"):
        old.unlink()

    try:
        log = simulate(folder, "stability_tune", tune_deck(header, netlist))
        tuned = {match[1]: (float(match[2]), float(match[3]), float(match[4])) for match in TUNED.finditer(log)}
        if set(tuned) != {name for name, _, _ in RANGES}:
            raise Crash(f"tuning results for {sorted(tuned)} only")
        tuned_states, fixed_states, untuned = [], [], []
        for name, target, high in RANGES:
            ok, vc, f0 = tuned[name]
            if ok:
                print(f"stability: {name} range tuned at vctl {vc:.4f} V, f0 {f0:.0f} Hz")
                tuned_states.append((f"{name}_tuned", high, vc))
            else:
                print(f"stability: {name} range not bracketed by vctl 0.3 and 1.5 V: its tuned state fails every loop")
                untuned.append(f"{name}_tuned")
            fixed_states += [(f"{name}_" + f"{vctl:.1f}".replace(".", "v"), high, vctl) for vctl in FIXED]

        results = {}

        def run(stem, states, per_state=None):
            log = simulate(folder, stem, loop_deck(header, netlist, states, loop_list, records.name, per_state))
            for match in OPLINE.finditer(log):
                values = [float(word) for word in match[2].split()]
                spread = max(abs(value - values[1]) for value in values[:1] + values[2:])
                print(f"stability: {match[1]} DC: vout {values[0]:.4f} V, vcm {values[1]:.4f} V, "
                      f"core nodes within {spread * 1e3:.1f} mV of vcm")
            for state, _, _ in states:
                for name, group, _, _, _ in (per_state or {}).get(state, loop_list):
                    servo = group == "servo"
                    results[(state, name)] = (group, measure(records, f"{state}_{name}", FLOORS.get(group, 0.0),
                                                             HF_SERVO if servo else None, servo))

        if tuned_states:
            run("stability_loops", tuned_states)
        per_state = {}
        if os.environ.get("STABILITY_FOLLOWERS", "") != "all":
            others = [one for one in loop_list if one[1] != "lsfol"]
            for state, _, _ in tuned_states:
                worst = worst_follower(results, state)
                print(f"stability: {state[:2]} range: follower {worst} has the least margin tuned, and stands "
                      "for the followers at 0.3 and 1.5 V")
                chosen = others + [one for one in loop_list if one[0] == worst]
                per_state.update({fixed: chosen for fixed, _, _ in fixed_states if fixed[:2] == state[:2]})
        run("stability_fixed", fixed_states, per_state)
        worst = least(results, untuned)
        hf_db, hf_state = extreme(results, "servo", "hf_db")
        a0_servo, a0_state = extreme(results, "servo", "a0_db", min)
    except Crash as error:
        print(f"stability.py: {error}", file=sys.stderr)
        return 1

    for (state, name), (group, one) in results.items():
        if group == "servo":
            print(f"stability: {state} servo: margin {one['pm']:.1f} deg at {one['fu'] / 1e3:.2f} kHz, gain "
                  f"{one['a0_db']:.1f} dB at {SWEEPS['servo'].split()[2]} Hz, {one['hf_db']:.1f} dB at most from "
                  f"{HF_SERVO / 1e3:g} kHz up" + (f"; {'' if one['pm'] else 'FAILS: '}{one['note']}" if one["note"] else ""))
        elif group != "lsfol" or one["note"] or one["pm"] < 60:
            print(f"stability: {state} {name}: margin {one['pm']:.1f} deg at {one['fu'] / 1e6:.2f} MHz, "
                  f"low-frequency gain {one['a0_db']:.1f} dB" + (f"; {'' if one['pm'] else 'FAILS: '}{one['note']}" if one["note"] else ""))
    for figure, pm, state, name, one, note in worst:
        print(f"stability: {figure}: least margin in {state}, loop {name}" + (f" ({note})" if note else ""))
        print(f"pm_{figure}_deg = {pm:.2f}")
        if figure == "servo":
            print(f"fu_{figure}_khz = {one['fu'] / 1e3:.3f}")
        else:
            print(f"fu_{figure}_mhz = {one['fu'] / 1e6:.3f}")
        low = SWEEPS.get(figure, SWEEP).split()[2]
        if figure in FLOORS:
            print(f"stability: {figure}: its low-frequency gain is not printed as a figure, since the cut's "
                  f"return ratio there is the resonator's loop ({one['a0_db']:.1f} dB at {low} Hz)")
        elif figure == "servo":
            print(f"stability: servo: least loop gain at {low} Hz in {a0_state} (the residual offset's divisor, "
                  "and the gain to spare where the loop holds a right-half-plane pole)")
            print(f"a0_servo_db = {a0_servo:.2f}")
        else:
            print(f"a0_{figure}_db = {one['a0_db']:.2f}")
    print(f"stability: servo: largest loop gain at or above {HF_SERVO / 1e3:g} kHz in {hf_state}")
    print(f"hf_servo_db = {hf_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
