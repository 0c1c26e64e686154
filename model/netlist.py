"""What the model reads from the netlist it is given: the resistor network and the capacitors.

The netlist is flattened from the top cell down to devices (a kit device is an instance of a subckt that
the netlist does not define). Two things are read from it:

- The MOS resistors. Every Tsividis segment (nfet_03v3_nvt, W = 10 um, L = 0.9 um) is one edge of unit
  conductance. A segment whose gate is a level-shift follower's output (the gate of a replica, nfet_03v3_nvt
  W = 5 um, L = 0.9 um) belongs to a unit's half 1; any other gate is a half 2, switched off in the 1 MHz
  range. The segment network is reduced (Kron) onto the resonator's terminals: vin, vout (the port p), the
  gic's n3, n4, n5, n6 and vcm. A unit (four chains of four segments, two chains a half) is then worth 1
  (both halves) or 1/2 (half 1) between its ends, so the reduced conductances are in units: R2 = 2, R3 =
  R4 = R6 = 1/2 and Rq = 1/4 as drawn. A unit missing, shorted or crossed shows here.
- The capacitors (MIM devices, whose values the block bench measures by geometry, and plain C elements,
  the extraction's wiring), projected onto the model's nodes p, n3, n4, n5, n6: a terminal net counts as its
  node, a net inside a resistor as the DC interpolation of its ends (a tap at 1/4 of R3 counts 3/4 to n3),
  a gate line as its follower's input times the follower's gain (the line is driven: only the node's side
  of a capacitor to it counts), every other net (supplies, vcm, bias lines) as AC ground. A half 2's gate
  net follows its half 1's line through the gate switch in the 2 MHz range and is grounded in the 1 MHz
  range. The range switch across R3 (C3b's
  transmission gate, gated by the gic's en and enb) joins its two nets in the range where it conducts and
  isolates the far net (its capacitors dropped) in the other.
- The VCCS as drawn. An extracted core has no vccs cells: Magic names each drawn cell's inner nets after its
  instance (xa_o, xb_xbuf_gp) and leaves a few unnamed (net_...). Every device that touches VCCS A's or B's
  named inner nets, and through its unnamed nets the rest of the cell, is carved out with every capacitor on
  those nets, as a subckt the block bench measures (drawn_vccs); the capacitors carved out are the VCCS's,
  and no longer count on the nodes.
"""

import re
from collections import defaultdict

import numpy as np

SEGMENT = ("sky130_fd_pr__nfet_03v3_nvt", 10.0, 0.9)     # model, W, L of a resistor segment
REPLICA = ("sky130_fd_pr__nfet_03v3_nvt", 5.0, 0.9)      # the level-shift follower's replica: its gate is g
SUPPLIES = ("vdd", "vss")
NODES = ("p", "n3", "n4", "n5", "n6")                    # the model's nodes; vcm and the supplies are ground
UNITS_PER_RANGE = {"2MHz": 1.0, "1MHz": 0.5}            # a unit's conductance in segment units
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number: 2.5, 100f, 1.46682k, 4meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped, lower case."""
    out = []
    for raw in text.split("\n"):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return [line.lower() for line in out]


def parse(text):
    """{subckt name: (ports, [element lines as token lists])}; the first definition of a name wins, as in
    ngspice. Elements outside any subckt go under the name ''."""
    cells, current, body, ports = {}, "", [], []
    top = []
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current, ports, body = words[1], [w for w in words[2:] if "=" not in w], []
        elif words[0] == ".ends":
            if current and current not in cells:
                cells[current] = (ports, body)
            current = ""
        elif words[0].startswith("."):
            continue
        elif current:
            body.append(words)
        else:
            top.append(words)
    cells.setdefault("", ([], top))
    return cells


def split_instance(words):
    """(name, nets, cell, params) of an X line."""
    plain = [w for w in words[1:] if "=" not in w]
    params = {}
    for w in words[1:]:
        if "=" in w:
            key, value = w.split("=", 1)
            params[key] = value
    if len(plain) < 2:
        raise NetlistError(f"instance with no cell: {' '.join(words)}")
    return words[0], plain[:-1], plain[-1], params


def flatten(cells, top, ports):
    """Devices of cell `top` instantiated with its ports on `ports`: a list of (kind, model, nets, params),
    kind 'x' (a kit device) or 'c' (a capacitor, params {'value': farads}). Inner nets are named
    'instance.net' from the top down."""
    if top not in cells:
        raise NetlistError(f"no subckt {top} in the netlist")
    devices = []

    def walk(cell, mapping, prefix):
        cell_ports, body = cells[cell]
        for words in body:
            kind = words[0][0]
            name = prefix + words[0]
            if kind == "x":
                _, nets, sub, params = split_instance(words)
                nets = [mapping.get(n, prefix + n) for n in nets]
                if sub in cells:
                    sub_ports = cells[sub][0]
                    if len(sub_ports) != len(nets):
                        raise NetlistError(f"{name}: {len(nets)} nets for the {len(sub_ports)} ports of {sub}")
                    walk(sub, dict(zip(sub_ports, nets)), name + ".")
                else:
                    devices.append(("x", sub, nets, params))
            elif kind == "c":
                if len(words) < 4:
                    raise NetlistError(f"capacitor without a value: {' '.join(words)}")
                nets = [mapping.get(n, prefix + n) for n in words[1:3]]
                devices.append(("c", "c", nets, {"value": number(words[3])}))

    top_ports = cells[top][0]
    if len(top_ports) != len(ports):
        raise NetlistError(f"{top} has {len(top_ports)} ports, {len(ports)} given")
    walk(top, dict(zip(top_ports, ports)), "")
    return devices


def geometry(params, key):
    if key not in params:
        raise NetlistError(f"device without {key}: {params}")
    return number(params[key]) * (1e6 if number(params[key]) < 1e-3 else 1)    # metres or microns


def is_device(device, spec):
    kind, model, nets, params = device
    return kind == "x" and model == spec[0] and abs(geometry(params, "w") - spec[1]) < 1e-3 \
        and abs(geometry(params, "l") - spec[2]) < 1e-3


# the gic's VCCS: instance, prefix of its inner nets in an extraction, the gic's nets on its ports
VCCS = {"a": ("xa", "xa_", {"p": "y", "n6": "x", "n4": "z", "tr": "tr", "vdd": "vdd", "vss": "vss",
                             "nb": "nb", "pb": "pb"}, ["y", "x", "z", "tr", "vdd", "vss", "nb", "pb"]),
        "b": ("xb", "xb_", {"n5": "y", "n3": "x", "vdd": "vdd", "vss": "vss", "nb": "nb", "pb": "pb"},
              ["y", "x", "vdd", "vss", "nb", "pb"])}


def drawn_vccs(cells):
    """{'a': (subckt text vccs_a_drawn, inner nets), 'b': ...} carved from an extracted gic, or {} when the
    gic instantiates its VCCS as cells (the schematic). NetlistError when a carved device reaches a net
    that is no port of its VCCS."""
    if "gic" not in cells:
        raise NetlistError("no subckt gic in the netlist")
    body = cells["gic"][1]
    if any(words[0] in (VCCS["a"][0], VCCS["b"][0]) for words in body):
        return {}
    out = {}
    for key, (_, prefix, ports, order) in VCCS.items():
        devices = [w for w in body if w[0][0] == "x"]
        inner, chosen = set(), set()
        grown = True
        while grown:
            grown = False
            for i, words in enumerate(devices):
                if i in chosen:
                    continue
                nets = split_instance(words)[1]
                if any(n.startswith(prefix) or (n in inner) for n in nets):
                    chosen.add(i)
                    grown = True
                    inner.update(n for n in nets if n.startswith(prefix) or n.startswith("net_"))
        if not chosen:
            raise NetlistError(f"no devices of VCCS {key} (nets {prefix}...) in the extracted gic")
        lines = []
        for i in sorted(chosen):
            name, nets, model, params = split_instance(devices[i])
            for n in nets:
                if n not in inner and n not in ports:
                    raise NetlistError(f"VCCS {key}: device {name} reaches {n}, no port of the VCCS")
            lines.append(" ".join([name] + [n if n in inner else ports[n] for n in nets] + [model]
                                  + [f"{k}={v}" for k, v in params.items()]))
        for words in body:
            if words[0][0] == "c" and (words[1] in inner or words[2] in inner):
                # a coupling to any net outside the VCCS but its ports counts to AC ground here
                nets = [n if n in inner else ports.get(n, "vss") for n in words[1:3]]
                lines.append(" ".join([words[0]] + nets + words[3:4]))
        text = "\n".join([f".subckt vccs_{key}_drawn " + " ".join(order)] + lines + [f".ends vccs_{key}_drawn"])
        out[key] = (text, inner)
    return out


class Filter:
    """The flattened filter: top cell kalma_gyrator with its gic as xgic, ports on the bench's net names."""

    TOP_PORTS = ["vin", "vout", "vcm", "vctl", "rng", "qsel", "vdd", "vss"]

    def __init__(self, text, bench_text=""):
        cells = parse(text)
        self.devices = flatten(cells, "kalma_gyrator", self.TOP_PORTS)
        self.vccs = drawn_vccs(cells)
        self.vccs_nets = {"xgic." + n for _, inner in self.vccs.values() for n in inner}
        # the bench's own capacitors on the ports (the 0.5 pF load)
        for words in parse(bench_text)[""][1]:
            if words[0][0] == "c" and len(words) >= 4:
                nets = ["vss" if n == "0" else n for n in words[1:3]]
                self.devices.append(("c", "c", nets, {"value": number(words[3])}))
        gic = [d for d in cells["kalma_gyrator"][1] if d[0] == "xgic"]
        if not gic:
            raise NetlistError("the top cell has no instance xgic")
        # the gic's nets as the flattening names them
        self.node_net = {"p": "vout", "n3": "xgic.n3", "n4": "xgic.n4", "n5": "xgic.n5", "n6": "xgic.n6"}
        self.terminals = ["vin", "vout", "xgic.n3", "xgic.n4", "xgic.n5", "xgic.n6", "vcm"]
        _, gic_nets, _, _ = split_instance(gic[0])
        gic_ports = cells["gic"][0]
        self.en = dict(zip(gic_ports, gic_nets)).get("en")
        self.enb = "xgic.enb"
        self.followers = {d[2][1] for d in self.devices if is_device(d, REPLICA)}
        self.segments = [d for d in self.devices if is_device(d, SEGMENT)
                         and d[2][0] not in SUPPLIES and d[2][2] not in SUPPLIES]
        if not self.segments or not self.followers:
            raise NetlistError("no resistor segments or no level-shift followers in the netlist")
        self.gate_input = self.trace_followers()
        self.half2_line = self.trace_gate_switches()

    def trace_followers(self):
        """{gate line: the follower's input net}: the OTA's inverting device (nfet_05v0_nvt) has its drain on
        the line; the device sharing its tail has its gate on the input."""
        ota = [d for d in self.devices if d[0] == "x" and d[1] == "sky130_fd_pr__nfet_05v0_nvt"]
        out = {}
        for line in self.followers:
            tails = {d[2][2] if d[2][0] == line else d[2][0] for d in ota if line in (d[2][0], d[2][2])}
            inputs = {d[2][1] for d in ota for t in tails if t in (d[2][0], d[2][2]) and line not in (d[2][0], d[2][2])}
            if len(inputs) != 1:
                raise NetlistError(f"the follower driving {line} has no single input: {sorted(inputs)}")
            out[line] = inputs.pop()
        return out

    def trace_gate_switches(self):
        """{half 2's gate net: the half 1 gate line its switch joins it to}."""
        half2 = {d[2][1] for d in self.segments if d[2][1] not in self.followers}
        out = {}
        for kind, model, nets, params in self.devices:
            if kind == "x" and "fet" in model and len(nets) >= 3:
                ends = {nets[0], nets[2]}
                line, gate = ends & self.followers, ends & half2
                if line and gate:
                    out[gate.pop()] = line.pop()
        return out

    def network(self, rng):
        """(reduced conductance matrix over self.terminals in units, interpolation weights {net: {terminal: w}})
        for the range rng ('1MHz' or '2MHz')."""
        edges = [(d[2][0], d[2][2]) for d in self.segments if rng == "2MHz" or d[2][1] in self.followers]
        # components that reach a terminal
        parent = {}

        def find(n):
            parent.setdefault(n, n)
            while parent[n] != n:
                parent[n] = parent[parent[n]]
                n = parent[n]
            return n
        for a, b in edges:
            parent[find(a)] = find(b)
        roots = {find(t) for t in self.terminals if t in parent}
        nets = sorted({n for e in edges for n in e if find(n) in roots} | set(self.terminals))
        index = {n: i for i, n in enumerate(nets)}
        lap = np.zeros((len(nets), len(nets)))
        for a, b in edges:
            if find(a) in roots and a != b:
                i, j = index[a], index[b]
                lap[i, i] += 1
                lap[j, j] += 1
                lap[i, j] -= 1
                lap[j, i] -= 1
        t = [index[n] for n in self.terminals]
        inner = [i for i in range(len(nets)) if i not in t]
        ltt, lti, lii = lap[np.ix_(t, t)], lap[np.ix_(t, inner)], lap[np.ix_(inner, inner)]
        weights = -np.linalg.solve(lii, lti.T) if inner else np.zeros((0, len(t)))
        reduced = ltt + lti @ weights
        interp = {nets[i]: dict(zip(self.terminals, row)) for i, row in zip(inner, weights)}
        return reduced / UNITS_PER_RANGE[rng], interp

    def resistors(self, rng):
        """{name: conductance in units} of R2, R3, R4, R6 and Rq, and every other conductance the reduction
        finds between two terminals (a stray path, which the model refuses)."""
        reduced, _ = self.network(rng)
        names = {("vin", "vout"): "rq", ("vout", "xgic.n3"): "r2", ("xgic.n3", "xgic.n4"): "r3",
                 ("xgic.n4", "xgic.n5"): "r4", ("xgic.n6", "vcm"): "r6"}
        out, stray = {}, {}
        for i, a in enumerate(self.terminals):
            for j, b in enumerate(self.terminals):
                if j <= i:
                    continue
                g = -reduced[i, j]
                name = names.get((a, b))
                if name:
                    out[name] = g
                elif abs(g) > 1e-9:
                    stray[f"{a}-{b}"] = g
        return out, stray

    def switched(self, rng):
        """(joined {net: net}, floating set): the range switches' nets in range rng."""
        joined, floating = {}, set()
        for kind, model, nets, params in self.devices:
            if kind != "x" or "fet" not in model or len(nets) < 3 or nets[1] not in (self.en, self.enb):
                continue
            d, s = nets[0], nets[2]
            if d in SUPPLIES or s in SUPPLIES:
                continue
            nmos = "nfet" in model
            on_at_low_en = (nmos and nets[1] == self.enb) or (not nmos and nets[1] == self.en)
            on = on_at_low_en == (rng == "1MHz")
            inside = set(self.node_net.values())
            if on:
                if d in inside:
                    joined[s] = d
                else:
                    joined[d] = s
            else:
                floating.add(s if d in inside else d)
        return joined, floating

    def unit_ends(self):
        """{net: number of resistor-unit ends on it}: a unit's end joins four segments (one of each chain),
        a net inside a chain two."""
        count = defaultdict(int)
        for d in self.segments:
            count[d[2][0]] += 1
            count[d[2][2]] += 1
        return {net: n / 4 for net, n in count.items() if n >= 4}

    def mim_geometries(self):
        """Every (model, w, l) of a MIM device in the netlist."""
        return sorted({(m, geometry(p, "w"), geometry(p, "l")) for k, m, n, p in self.devices
                       if k == "x" and "cap_mim" in m})

    def capacitance(self, rng, mim, unit_end=0.0, follower=0.0, gate_gain=1.0):
        """5 x 5 capacitance matrix over NODES, from every capacitor, with MIM values mim[(model, w, l)] in
        farads; and at every net that joins resistor units, unit_end farads an end (the unit's own shunt
        capacitance; complex, an end's admittance over s, as its gate line's lag makes it a conductance too)
        and one level-shift follower's input, follower farads, both measured in the block bench.
        Row i is the current out of node i over s: between two node-side nets a Maxwell matrix (diagonal:
        total at the node, off-diagonal: minus the coupling); a capacitor C from a node-side net to a gate line
        adds C (w_net - kf w_input) to the net's rows, kf = gate_gain the follower's gain (complex: its lag),
        and nothing to the line's, which its follower drives."""
        _, interp = self.network(rng)
        joined, floating = self.switched(rng)
        net_node = {net: NODES.index(node) for node, net in self.node_net.items()}
        lines = dict(self.gate_input)
        if rng == "2MHz":
            lines.update({h2: self.gate_input[line] for h2, line in self.half2_line.items()})

        def weights(net):
            net = joined.get(net, net)
            w = np.zeros(len(NODES))
            if net in net_node:
                w[net_node[net]] = 1
            elif net in interp:
                for term, x in interp[net].items():
                    if term in net_node:
                        w[net_node[term]] += x
            return w
        complex_ = isinstance(gate_gain, complex) or isinstance(unit_end, complex)
        cmat = np.zeros((len(NODES), len(NODES)), dtype=complex if complex_ else float)
        for kind, model, nets, params in self.devices:
            if kind == "c":
                value = params["value"]
            elif kind == "x" and "cap_mim" in model:
                key = (model, geometry(params, "w"), geometry(params, "l"))
                if key not in mim:
                    raise NetlistError(f"no measured value for the MIM {key}")
                value = mim[key] * (number(params["m"]) if "m" in params else 1)
            else:
                continue
            a, b = nets[0], nets[1]
            if joined.get(a, a) in floating or joined.get(b, b) in floating:
                continue
            if kind == "c" and (a in self.vccs_nets or b in self.vccs_nets):
                continue            # a drawn VCCS's own: the block bench measures it with the VCCS
            if a in lines and b in lines:
                continue            # between two driven lines: a load of their followers only
            if a in lines or b in lines:
                net, line = (b, a) if a in lines else (a, b)
                w = weights(net)
                cmat += value * np.outer(w, w - gate_gain * weights(lines[line]))
                continue
            w = weights(a) - weights(b)
            cmat += value * np.outer(w, w)
        for net, ends in self.unit_ends().items():
            w = weights(net)
            cmat += (ends * unit_end + follower) * np.outer(w, w)
        return cmat
