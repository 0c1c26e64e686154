"""Noise budget: each source's share of the filter's output noise, by device and by block.

Reads what benches/ac.sp leaves in its run folder: `noise_band_TAG`, ngspice's `print all` of the integrated
plot of a .noise run over the tuned -3 dB band (one `name = value` line a vector, each an rms output noise in
V: one source of one device, one device as the root of its sources' squares, or the whole circuit as
onoise_total), and run.log for the tuned state and the bench's input-referred figure. A `noise_f0_TAG` file
(the spectral plot at f0, in V/rtHz, total onoise_spectrum) reads the same way.

    python3 benches/noise_shares.py RUN_FOLDER [--top 10]

prints, for each range the run measured, the total, the shares by block, by group and the largest devices, as
Markdown. Shares are of the output noise power; flicker is ngspice's 1overf source of a device, thermal its
channel, parasitic-resistance and body-resistance sources (and a resistor's thermal source), gate its
gate-current shot noise. Every device must belong to a group of GROUPS, every device's sources must add up
to its total, and the devices to the circuit's total: anything else exits non-zero.
"""

import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
# a source of a device: BSIM4's sources after '.', a resistor's after '_'
SOURCE = re.compile(r"^(?P<device>.+?)[._](?P<source>1overf|thermal|id|rd|rs|rg|rbsb|rbps|rbpd|rbpb|rbdb|igs|igd|igb)$")
FLICKER = {"1overf"}
GATE = {"igs", "igd", "igb"}
TOTALS = {"onoise_total": "integrated", "onoise_spectrum": "spectral"}
SUM_TOLERANCE = 0.01       # devices against the circuit's total, in power (ngspice integrates each alone)
DEVICE_TOLERANCE = 1e-3    # a device's sources against its total, in power

# (instance path, block, group): the first that matches the whole path wins; \1 is the path's first group
GROUPS = [
    # the bench's own resistors
    (r"rsrc", "bench", "input source, 100 Ohm"),
    (r"rcm", "bench", "vcm feed, 100 Ohm"),
    (r"rctl", "bench", "vctl feed, 10 kOhm"),
    (r"rrng|rqsel", "bench", "logic pin feeds"),
    # MOS resistors, each unit with its half-2 switches
    (r"xdut\.xrq\d\..+", "MOS resistors", "Rq"),
    (r"xdut\.xgic\.xr2[ab]\..+", "MOS resistors", "R2"),
    (r"xdut\.xgic\.xr3\d[ab]\..+", "MOS resistors", "R3"),
    (r"xdut\.xgic\.xr4\d[ab]\..+", "MOS resistors", "R4"),
    (r"xdut\.xgic\.xr6\d[ab]\..+", "MOS resistors", "R6"),
    # level-shift followers, one a node
    (r"xdut\.(xfin|xfq\d)\..+", "level-shift followers", r"follower \1"),
    (r"xdut\.xgic\.(xf\w+)\..+", "level-shift followers", r"follower \1"),
    # bias cell
    (r"xdut\.xbias\.(xm1|xm1c|xm2[a-d]|xrb|xm3|xm4|xm7|xm8|xm9|xms\d|xrfn|xcn\d|xrfp)", "bias lines", "core, start-up, nb and pb filters"),
    (r"xdut\.xbias\.(xd\d|xmf\d|xrc|xmfp|xrfl|xmfd|xrd[56]|xm[56][a-d]|xml|xmlb|xmlp|xmlr|xmt\d[a-d]|xct|xrnt|xcnt\d)", "bias lines",
     "tuning converter, nt line"),
    # offset servo
    (r"xdut\.xgic\.xsv\.(xrf|xcf)", "servo", "prefilter"),
    (r"xdut\.xgic\.xsv\.(xm[1-4]|xmt\d+)", "servo", "transconductor"),
    (r"xdut\.xgic\.xsv\.(xmd|xms\d|xrd|xrr)", "servo", "start point"),
]
# both VCCS: pair and class-AB buffer
for _side in ("a", "b"):
    _at, _name = rf"xdut\.xgic\.x{_side}\.", f"VCCS {_side.upper()}"
    GROUPS += [
        (_at + r"xpair\.xm[12][a-d]", f"{_name} pair", "input devices"),
        (_at + r"xpair\.xrs\d", f"{_name} pair", "degeneration"),
        (_at + r"xpair\.xmt\d+", f"{_name} pair", "tail"),
        (_at + r"xpair\.(xm[34][ab]|xrm[34])", f"{_name} pair", "mirror load"),
        (_at + r"xpair\.xrz", f"{_name} pair", "compensation"),
        (_at + r"xbuf\.(xmup|xmdn\d)", f"{_name} buffer", "output pair"),
        (_at + r"xbuf\.(xmr\d|xmlb\d|xmld|xmls)", f"{_name} buffer", "class-AB battery"),
        (_at + r"xbuf\.xcf\d", f"{_name} buffer", "gate coupling"),
    ]
GROUPS += [
    # VCCS A: folds at dn (PMOS) and dp (NMOS), their local references, the trim source
    (r"xdut\.xgic\.xa\.xmp\d+", "VCCS A fold", "PMOS units, MOS (xmp)"),
    (r"xdut\.xgic\.xa\.xrp\d+", "VCCS A fold", "PMOS units, degeneration (xrp)"),
    (r"xdut\.xgic\.xa\.(xmpr\d|xrpd|xmpd|xrpf|xcpf\d)", "VCCS A fold", "PMOS reference, pf line"),
    (r"xdut\.xgic\.xa\.xmn\d+", "VCCS A fold", "NMOS units, MOS (xmn)"),
    (r"xdut\.xgic\.xa\.xrn\d+", "VCCS A fold", "NMOS units, degeneration (xrn)"),
    (r"xdut\.xgic\.xa\.(xrpc|xmpc|xmnd|xrnd|xrnf|xcnf\d)", "VCCS A fold", "NMOS reference, nf line"),
    (r"xdut\.xgic\.xa\.(xmtr|xrtr)", "VCCS A fold", "trim source"),
    # VCCS A: regulated cascodes at dn and dp
    (r"xdut\.xgic\.xa\.xmcp", "VCCS A regulated cascodes", "PMOS cascode device"),
    (r"xdut\.xgic\.xa\.(xrr|xmrs|xrrf|xcrf\d|xmpa|xmpb|xmpl\d|xmpt|xcp\d)", "VCCS A regulated cascodes",
     "PMOS side amplifier and its reference"),
    (r"xdut\.xgic\.xa\.xmcn\d", "VCCS A regulated cascodes", "NMOS cascode devices"),
    (r"xdut\.xgic\.xa\.(xrrn|xmrn|xrrnf|xcrnf\d|xmna|xmnb|xmnl\d|xmnt|xcn\d)", "VCCS A regulated cascodes",
     "NMOS side amplifier and its reference"),
    # static logic
    (r"xdut\.(xi\d[pn]|xn\d[pn])", "decode", "range and Q decode"),
    (r"xdut\.xgic\.(xc3n|xc3p|xenp|xenn)", "decode", "C3b switch"),
]
GROUP_RULES = [(re.compile(pattern), block, group) for pattern, block, group in GROUPS]


def parse(text):
    """(kind, total, devices): devices maps each device to [total, {source: value}], values in V rms."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        found = LINE.match(line)
        if not found:
            raise ValueError(f"line {number} is not 'name = value': {line!r}")
        name, text_value = found.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise ValueError(f"line {number}: {text_value!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"line {number}: {name} = {value} is not a noise")
        if name in values:
            raise ValueError(f"line {number}: {name} given twice")
        values[name] = value
    kinds = [key for key in TOTALS if key in values]
    if len(kinds) != 1:
        raise ValueError(f"expected one of {sorted(TOTALS)} as the circuit's total, found {kinds}")
    prefix = kinds[0] if kinds[0] == "onoise_total" else "onoise"
    names = {}
    for name in values:
        if name in TOTALS or name == "frequency" or name.startswith("inoise"):
            continue
        found = re.match(re.escape(prefix) + r"[._](.+)$", name)
        if not found:
            raise ValueError(f"{name}: not an output noise of this plot")
        names[found.group(1)] = values[name]
    devices = {}
    for name, value in names.items():
        source = SOURCE.match(name)
        if not (source and source.group("device") in names):
            devices.setdefault(name, [value, {}])[0] = value
    for name, value in names.items():
        source = SOURCE.match(name)
        if source and source.group("device") in devices:
            devices[source.group("device")][1][source.group("source")] = value
    for name, (total, sources) in devices.items():
        power = sum(v * v for v in sources.values())
        if sources and abs(power - total * total) > DEVICE_TOLERANCE * total * total + 1e-300:
            raise ValueError(f"{name}: its sources add to {math.sqrt(power):.6g}, its total reads {total:.6g}")
    if not devices:
        raise ValueError("no device noise in the input")
    total = values[kinds[0]]
    power = sum(v * v for v, _ in devices.values())
    if abs(power - total * total) > SUM_TOLERANCE * total * total:
        raise ValueError(f"the devices add to {math.sqrt(power):.6g}, the circuit's total reads {total:.6g}")
    return TOTALS[kinds[0]], total, devices


def instance(device):
    """The netlist instance of an ngspice device: m.xdut.xa.xm1.msky130_... and r.xdut.xa.xr1.rbody name
    xdut.xa.xm1 and xdut.xa.xr1; a top-level element names itself."""
    parts = device.split(".")
    return ".".join(parts[1:-1]) if len(parts) > 2 else device


def assign(path):
    for rule, block, group in GROUP_RULES:
        found = rule.fullmatch(path)
        if found:
            return found.expand(block), found.expand(group)
    raise ValueError(f"{path}: in no group of benches/noise_shares.py")


def split(sources, total):
    """(flicker, thermal, gate) powers of one device; a device without sources counts as thermal."""
    if not sources:
        return 0.0, total * total, 0.0
    flicker = sum(v * v for s, v in sources.items() if s in FLICKER)
    gate = sum(v * v for s, v in sources.items() if s in GATE)
    thermal = sum(v * v for s, v in sources.items() if s not in FLICKER | GATE)
    return flicker, thermal, gate


def budget(devices):
    """Powers [total, flicker, thermal, gate] and device counts by block, by (block, group), by instance."""
    blocks, groups, instances = defaultdict(lambda: [0.0] * 4), defaultdict(lambda: [0.0] * 4), defaultdict(lambda: [0.0] * 4)
    members = defaultdict(set)
    owner = {}
    for device, (total, sources) in devices.items():
        path = instance(device)
        block, group = assign(path)
        parts = split(sources, total)
        for table, key in ((blocks, block), (groups, (block, group)), (instances, path)):
            table[key][0] += total * total
            for k in range(3):
                table[key][k + 1] += parts[k]
        members[(block, group)].add(path)
        members[block].add(path)
        owner[path] = (block, group)
    whole = sum(v[0] for v in blocks.values())
    if whole <= 0:
        raise ValueError("the devices carry no noise")
    return whole, dict(blocks), dict(groups), dict(instances), members, owner


def ranked(table):
    """Keys by power, largest first; equal powers in name order, so the order of the input never matters."""
    return sorted(table, key=lambda key: (-table[key][0], str(key)))


def pct(part, whole):
    return f"{100 * part / whole:.1f}"


def render(kind, total, devices, figure_uv=None, top=10):
    """Markdown: the total, then shares by block, by group and the largest devices."""
    whole, blocks, groups, instances, members, owner = budget(devices)
    unit = "V rms over the band" if kind == "integrated" else "V/rtHz"
    lines = [f"Output noise {total:.4g} {unit} (ngspice's total; its devices add to {math.sqrt(whole):.4g})."]
    if figure_uv is not None:
        lines.append(f"Input-referred, as the ac bench prints it: {figure_uv:.1f} uV. 'Without' is that figure "
                     "with the row's noise removed.")
    lines += ["", "| Block | Devices | Share % | Flicker % | Thermal % | Gate % |" + (" Without, uV |" if figure_uv else ""),
              "|---|---|---|---|---|---|" + ("---|" if figure_uv else "")]

    def row(label, count, powers):
        cells = [label, str(count)] + [pct(p, whole) for p in powers]
        if figure_uv is not None:
            cells.append(f"{figure_uv * math.sqrt(max(0.0, 1 - powers[0] / whole)):.1f}")
        return "| " + " | ".join(cells) + " |"

    for block in ranked(blocks):
        lines.append(row(block, len(members[block]), blocks[block]))
    lines += ["", f"Largest {top} groups:", "", "| Block: group | Devices | Share % | Flicker % | Thermal % | Gate % |" + (" Without, uV |" if figure_uv else ""),
              "|---|---|---|---|---|---|" + ("---|" if figure_uv else "")]
    order = ranked(groups)
    for key in order[:top]:
        lines.append(row(f"{key[0]}: {key[1]}", len(members[key]), groups[key]))
    if len(order) > top:
        rest = [sum(groups[key][k] for key in order[top:]) for k in range(4)]
        lines.append(row(f"the other {len(order) - top} groups", sum(len(members[key]) for key in order[top:]), rest))
    lines += ["", f"Largest {top} devices (matched units each count alone):", "",
              "| Device | Group | Share % | Flicker % | Thermal % |", "|---|---|---|---|---|"]
    for path in ranked(instances)[:top]:
        p = instances[path]
        lines.append(f"| {path} | {owner[path][0]}: {owner[path][1]} | {pct(p[0], whole)} | {pct(p[1], whole)} | {pct(p[2], whole)} |")
    return "\n".join(lines)


TUNED = re.compile(r"^tuned (\S+): vctl (\S+) V, f0 (\S+) Hz, zero phase \S+ Hz, band (\S+) to (\S+) Hz$", re.M)
NOISE = re.compile(r"^noise (\S+): (\S+) uVrms at the input over the band, output (\S+) V\^2$", re.M)
HEADER = re.compile(r"^\* run at (.+)$", re.M)


def report(folder, top=10):
    """Markdown for every range of an ac run folder that has a band noise file; fails if there is none."""
    folder = Path(folder)
    log = (folder / "run.log").read_text()
    deck = (folder / "run.sp").read_text()
    header = HEADER.search(deck)
    if not header:
        raise ValueError(f"{folder / 'run.sp'}: no '* run at' header")
    tuned = {m.group(1): m.groups()[1:] for m in TUNED.finditer(log)}
    figures = {m.group(1): (float(m.group(2)), float(m.group(3))) for m in NOISE.finditer(log)}
    parts = []
    for tag in figures:
        band = folder / f"noise_band_{tag}"
        if not band.exists() or tag not in tuned:
            raise ValueError(f"{folder}: the bench measured noise for {tag} but left no {band.name} or tuned line")
        kind, total, devices = parse(band.read_text())
        if kind != "integrated":
            raise ValueError(f"{band}: not the integrated plot")
        vc, f0, flo, fhi = (float(v) for v in tuned[tag])
        uv, power = figures[tag]
        if abs(total * total - power) > 0.02 * power:
            raise ValueError(f"{tag}: ngspice's band integral {total * total:.4g} V^2 against the bench's {power:.4g} V^2")
        parts.append(f"### {tag}: {header.group(1)}, vctl {vc:.4f} V, f0 {f0 / 1e6:.4f} MHz, "
                     f"band {flo / 1e6:.4f} to {fhi / 1e6:.4f} MHz\n\n"
                     f"Bench: {power:.4g} V^2 at the output (trapezoids), {uv:.1f} uV at the input.\n\n"
                     + render(kind, total, devices, uv, top))
    if not parts:
        raise ValueError(f"{folder / 'run.log'}: no range with a noise figure")
    return "\n\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="run folder of the ac bench (run.sp, run.log, noise_band_*)")
    parser.add_argument("--top", type=int, default=10)
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(report(args.folder, args.top))
    except (OSError, ValueError) as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
