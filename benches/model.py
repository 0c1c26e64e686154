"""kalma_gyrator model: the Python model's f0, Q and noise against the transistor filter's, at one vctl.

A command bench: signoff runs it once for each corner, from the project's root, with SIGNOFF_HEADER (models,
.temp, .param vdd), SIGNOFF_NETLIST (the cells: the gic as drawn and extracted, or its schematic; bias,
mosres, lsfol; vccs, cabuf and zservo for the block bench), SIGNOFF_DIR (this run's folder) and
SIGNOFF_TEMP set. It shares nothing with the other benches and keeps nothing between runs.

1. Netlist (model/netlist.py): SIGNOFF_NETLIST with cells/kalma_gyrator.spice, flattened. The resistor
   segments give R2, R3, R4, R6 and Rq in resistor units per range; the capacitors (MIM devices and the
   extraction's wiring) give the capacitance matrix over p, n3, n4, n5, n6, Ct and the bench's 0.5 pF load
   included. A stray path between two terminals of the resistor network refuses the run.
2. Block deck (one ngspice run, default solver, at this corner): the bias cell at vctl with a resistor
   unit between two level-shift followers (its conductance at vctl and over 0.3 .. 1.5 V, both ranges);
   VCCS A (its trim gate bisected to null z's DC current) and VCCS B, each with x loaded
   by 4 kOhm to vcm: at each range's frequency (1 or 2 MHz), with y driven and then a current injected
   into x, the gain y -> x, the output impedance at x, z's current and y's current, each against y and
   against x's current (the two runs separate them), and by .noise the follower's noise at x and z's
   current noise; one of each MIM geometry in the netlist, its capacitance.
   The VCCS are measured as the netlist has them: on an extracted core, as drawn, carved out of the
   extraction with their wiring (model/netlist.py, drawn_vccs); on the schematic, the cell vccs for A and,
   for B, vccs_gnd's two instances (vccs_pair and cabuf with its drains on the rails), as
   benches/dc_vccs.sp builds its copy B, since vccs_gnd is no listed cell.
3. Transistor decks: the whole filter (cells/kalma_gyrator.spice, benches/spicerun.py's fixture) at
   vctl = MODEL_VCTL (0.9 V unless the environment sets it), Q 4, both ranges: an AC sweep (KLU), 400
   points a decade over target/2 .. 2 target, and .noise (default solver) over the same span, 100 points a
   decade. f0, Q, the -3 dB band and the band noise are measured on both the model's and the transistors'
   response by the same routine (model.gyrator.peak_and_band, band_noise).
   The three decks run two at a time.
4. Prints, for each range (suffix 1m, 2m): the model's and the transistors' f0, Q and band noise (input
   referred, uV), and f0_err_pct = 100 (f0_model - f0_transistors) / f0_transistors once for each range
   (the locked row judges each print), with the suffixed copies f0_err_1m_pct and f0_err_2m_pct;
   q_err_*_pct, noise_err_*_pct (unlocked); then the model's sweep of the imbalance a over 1, 1.5, 2, 3, 4
   (X held, so L is held; C3 as drawn) as plain lines: f0, Q, band noise, the inductor's 1/Q_L, and the
   largest node swing over the port's.

Exit 1 on any ngspice failure, any missing or unreadable block-bench figure, or a response or noise record
that cannot be measured; exit 2 without the environment signoff gives.
"""

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import spicerun  # noqa: E402
import wrdata  # noqa: E402
from spicerun import BENCH, Crash  # noqa: E402
from model import gyrator, netlist  # noqa: E402

TOP = ROOT / "cells" / "kalma_gyrator.spice"
RANGES = (("1MHz", 1e6, "1m"), ("2MHz", 2e6, "2m"))     # name, target, figure suffix
VCTL_SWEEP = [round(0.3 + 0.1 * k, 2) for k in range(13)]
A_SWEEP = (1.0, 1.5, 2.0, 3.0, 4.0)

RL = 4e3            # the block bench's load on x
DV = 0.01           # across the resistor unit, V
KEY = re.compile(r"^mb (\S+) = (\S+)\s*$", re.M)


def fixture_resistor(name):
    """A resistor of the filter's fixture (benches/spicerun.py), in Ohm: rsrc in series with Rq, and rcm,
    vcm's source, in series with R6 (R6 returns its signal current into vcm)."""
    for words in netlist.parse(BENCH)[""][1]:
        if words[0] == name and len(words) >= 4:
            return netlist.number(words[3])
    raise Missing(f"the fixture has no resistor {name}")


RS = fixture_resistor("rsrc")
RCM = fixture_resistor("rcm")


class Missing(Exception):
    pass


# ---------------------------------------------------------------- decks

def block_deck(header, cells, vctl, mims, drawn):
    """One deck: the resistor unit, both VCCS (drawn: netlist.drawn_vccs, or {} for the cells), the MIM
    units; every figure as 'mb KEY = value'."""
    if drawn:
        vccs_a = ["xa ya xa za tr vdd vss nb pb vccs_a_drawn"]
        vccs_b = ["xb yb xb vdd vss nb pb vccs_b_drawn"]
    else:
        vccs_a = ["xa ya xa za tr vdd vss nb pb vccs"]
        vccs_b = ["xbp yb xb ob vdd vss nb vccs_pair", "xbb ob xb vdd vss vdd vss nb pb cabuf"]
    lines = [f"* kalma_gyrator model: block benches at vctl = {vctl} V", f'.include "{header}"', f'.include "{cells}"',
             *(text for text, _ in drawn.values()),
             "vsup vdd 0 {vdd}", "vgnd vss 0 0", "vref vcm 0 {vdd/2}", "ven en 0 {vdd}",
             "* vctl through 10 kOhm as the filter's fixture drives it (the bias cell's divider loads it)",
             f"vsctl ctl0 0 dc {vctl}", "rctl ctl0 vctl 10k",
             "xbias vdd vss vctl nb pb nt bias",
             "* a resistor unit between two level-shift followers, as in the filter",
             f"va a 0 dc {{vdd/2+{DV / 2}}} ac 0", f"vb b 0 dc {{vdd/2-{DV / 2}}}",
             "xu a b ga gb en vdd vss mosres", "xla a ga vdd vss nb pb nt lsfol", "xlb b gb vdd vss nb pb nt lsfol",
             "* a lone follower, for its input capacitance",
             "vf fi 0 dc {vdd/2} ac 0", "xlf fi gf vdd vss nb pb nt lsfol",
             "* VCCS A: x loaded by RL to vcm, a test current into x, z into vcm through vza (sensed by hz)",
             "vya ya 0 dc {vdd/2} ac 0", *vccs_a, f"rla xa vcm {RL:g}",
             "ixa vcm xa dc 0 ac 0", "vza za vcm dc 0 ac 0", "hz hz 0 vza 1", "vtr tr 0 dc {vdd/2}",
             "* VCCS B",
             "vyb yb 0 dc {vdd/2} ac 0", *vccs_b, f"rlb xb vcm {RL:g}",
             "ixb vcm xb dc 0 ac 0",
             "* one MIM of each geometry in the netlist"]
    for k, (model, w, l) in enumerate(mims):
        lines += [f"vc{k} c{k} 0 dc 0 ac 1", f"xc{k} c{k} 0 {model} w={w:g} l={l:g}"]
    lines += [".control", "let mb_vdd = 0", "let mb_lo = 0", "let mb_hi = 0", "let mb_mid = 0", "let mb_iz = 0",
              "let mb_izlo = 0", "let mb_izhi = 0", "let mb_x = 0", "let mb_re = 0", "let mb_im = 0", "let mb_k = 0", "let mb_n = 0",
              "op", "let mb_vdd = v(vdd)", "destroy all"]
    for name, target, suffix in RANGES:
        lines += ["alter ven dc = " + ("$&mb_vdd" if name == "2MHz" else "0")]
        # unit conductance over vctl, then at vctl
        for v in VCTL_SWEEP:
            lines += [f"alter vsctl dc = {v}", "op", "let mb_x = i(vb)", f'echo "mb g_{suffix}_{v:.2f} = $&mb_x"', "destroy all"]
        lines += [f"alter vsctl dc = {vctl}", "op", "let mb_x = i(vb)", f'echo "mb g_{suffix} = $&mb_x"', "destroy all"]
        # trim search: z's DC current falls as tr rises
        lines += ["let mb_lo = 0", "let mb_hi = mb_vdd", "alter vtr dc = 0", "op", "let mb_izlo = i(vza)", "destroy all",
                  "alter vtr dc = $&mb_vdd", "op", "let mb_izhi = i(vza)", "destroy all",
                  f'echo "mb trim_bracket_{suffix} = $&mb_izlo $&mb_izhi"',
                  "if mb_izlo * mb_izhi < 0", "  let mb_k = 0", "  while mb_k < 24", "    let mb_mid = (mb_lo + mb_hi)/2",
                  "    alter vtr dc = $&mb_mid", "    op", "    let mb_iz = i(vza)", "    destroy all",
                  "    if mb_iz * mb_izlo > 0", "      let mb_lo = mb_mid", "    else", "      let mb_hi = mb_mid", "    end",
                  "    let mb_k = mb_k + 1", "  end",
                  f'  echo "mb tr_{suffix} = $&mb_mid"', f'  echo "mb iz_dc_{suffix} = $&mb_iz"', "end"]
        # AC: run 1 drives y, run 2 injects into x
        lines += ["alter vya acmag = 1", "alter vyb acmag = 1", "alter va acmag = 1", "alter vf acmag = 1",
                  f"ac lin 1 {target:g} {target:g}"]
        for vec, expr in (("ua1", "i(va)"), ("ub1", "i(vb)"), ("fo1", "i(vf)"), ("fg1", "v(ga)"), ("xa1", "v(xa)"), ("za1", "i(vza)"), ("ya1", "i(vya)"), ("xb1", "v(xb)"), ("yb1", "i(vyb)")):
            lines += [f"let mb_re = real({expr})", f"let mb_im = imag({expr})",
                      f'echo "mb {vec}_{suffix} = $&mb_re $&mb_im"']
        for k in range(len(mims)):
            lines += [f"let mb_im = imag(i(vc{k}))", f'echo "mb c{k}_{suffix} = $&mb_im"']
        lines += ["destroy all", "alter va acmag = 0", "alter vf acmag = 0", "alter vya acmag = 0", "alter vyb acmag = 0", "alter ixa acmag = 1", "alter ixb acmag = 1",
                  f"ac lin 1 {target:g} {target:g}"]
        for vec, expr in (("xa2", "v(xa)"), ("za2", "i(vza)"), ("ya2", "i(vya)"), ("xb2", "v(xb)"), ("yb2", "i(vyb)")):
            lines += [f"let mb_re = real({expr})", f"let mb_im = imag({expr})",
                      f'echo "mb {vec}_{suffix} = $&mb_re $&mb_im"']
        lines += ["destroy all", "alter ixa acmag = 0", "alter ixb acmag = 0", "alter vza acmag = 1",
                  f"ac lin 1 {target:g} {target:g}", "let mb_re = real(i(vza))", "let mb_im = imag(i(vza))",
                  f'echo "mb za3_{suffix} = $&mb_re $&mb_im"', "destroy all", "alter vza acmag = 0",
                  "alter vya acmag = 1", "alter vyb acmag = 1"]
        # noise densities at the range's frequency
        for vec, out, src in (("nxa", "v(xa)", "vya"), ("nza", "v(hz)", "vya"), ("nxb", "v(xb)", "vyb")):
            lines += [f"noise {out} {src} lin 2 {target:g} {target * 1.001:g}", "setplot previous",
                      "let mb_n = onoise_spectrum[0]^2", f'echo "mb {vec}_{suffix} = $&mb_n"', "destroy all"]
        lines += ["alter vya acmag = 0", "alter vyb acmag = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def filter_deck(header, cells, vctl, folder, noise):
    """The whole filter at vctl, Q 4, both ranges: AC (KLU) or .noise (default solver) over target/2 .. 2 target."""
    bench = BENCH.replace(".options klu\n", "") if noise else BENCH
    lines = [f"* kalma_gyrator model: the transistor filter at vctl = {vctl} V, " + ("noise" if noise else "response"),
             f'.include "{header}"', f'.include "{cells}"', f'.include "{TOP}"', bench, ".control",
             "let md_vdd = 0", "op", "let md_vdd = v(vdd)", "destroy all", f"alter vsctl dc = {vctl}", "alter vqsel dc = 0"]
    for name, target, suffix in RANGES:
        lines += ["alter vrng dc = " + ("$&md_vdd" if name == "2MHz" else "0")]
        if noise:
            lines += ["delete all", f"noise v(vout) vin dec 100 {target / 2:g} {target * 2:g}", "setplot previous",
                      "let md_n = onoise_spectrum^2", f"wrdata {folder}/model_noise_{suffix}.txt md_n", "destroy all"]
        else:
            lines += ["save vin vout", f"ac dec 400 {target / 2:g} {target * 2:g}", "let md_h = v(vout)/v(vin)",
                      f"wrdata {folder}/model_h_{suffix}.txt real(md_h) imag(md_h)", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- block figures

def read_blocks(log, mims):
    """{key: value or tuple} from the block deck's log; Missing for any figure not printed or not a number."""
    found = {}
    for key, value in KEY.findall(log):
        found[key] = value
    # values printed with two numbers come on the line's tail
    for line in log.split("\n"):
        m = re.match(r"^mb (\S+) = (\S+) (\S+)\s*$", line)
        if m:
            found[m[1]] = (m[2], m[3])
    need = []
    for _, _, sfx in RANGES:
        need += [f"g_{sfx}", f"tr_{sfx}", f"ua1_{sfx}", f"ub1_{sfx}", f"fo1_{sfx}", f"fg1_{sfx}", f"xa1_{sfx}", f"za1_{sfx}", f"ya1_{sfx}", f"xb1_{sfx}", f"yb1_{sfx}",
                 f"xa2_{sfx}", f"za2_{sfx}", f"ya2_{sfx}", f"za3_{sfx}", f"xb2_{sfx}", f"yb2_{sfx}", f"nxa_{sfx}",
                 f"nza_{sfx}", f"nxb_{sfx}"]
        need += [f"g_{sfx}_{v:.2f}" for v in VCTL_SWEEP] + [f"c{k}_{sfx}" for k in range(len(mims))]
    out = {}
    for key in need:
        if key not in found:
            raise Missing(f"block bench: no figure {key} (a trim that found no null prints no tr)")
        raw = found[key]
        try:
            value = complex(float(raw[0]), float(raw[1])) if isinstance(raw, tuple) else float(raw)
        except ValueError:
            raise Missing(f"block bench: figure {key} is not a number: {raw}") from None
        if not np.isfinite(value):
            raise Missing(f"block bench: figure {key} is not finite")
        out[key] = value
    return out


def follower(w, y_in, x_drive, z_drive, x_inject, z_inject, y_inject, with_z):
    """Follower parameters from the block bench's two AC runs at w (x loaded by RL to vcm):
    run 1 (y = 1): x = x_drive, z current z_drive, y's current y_in; run 2 (1 A into x, y = 0): x = x_inject,
    z current z_inject, y's current y_inject. The current x sources is Ix = x / RL less what is injected:
    Ix1 = x1 / RL, Ix2 = x2 / RL - 1. With x = k y - Zo Ix, Iy = Yin y + m Ix and Iz = kz Ix + Yzy y:
    Zo = x2 / (1 - x2 / RL), k = x1 (1 + Zo / RL); m = Iy2 / Ix2, Yin = Iy1 - m Ix1; kz = Iz2 / Ix2,
    Yzy = Iz1 - kz Ix1 (Iz drawn from z's node: minus vza's branch current, which flows from za to vcm;
    Iy drawn from y's source: minus vy's branch current)."""
    zo = x_inject / (1 - x_inject / RL)
    k = x_drive * (1 + zo / RL)
    tau = -np.tan(np.angle(k)) / w
    k0 = abs(k) * np.sqrt(1 + (w * tau) ** 2)
    ix1, ix2 = x_drive / RL, x_inject / RL - 1
    m = -y_inject / ix2
    yin = -y_in - m * ix1
    kw = {}
    if with_z:
        kz = -z_inject / ix2
        yzy = -z_drive - kz * ix1
        tauz = -np.tan(np.angle(kz)) / w
        kw = {"kz0": float(abs(kz) * np.sqrt(1 + (w * tauz) ** 2)), "tauz": float(tauz),
              "gzy": float(yzy.real), "czy": float(yzy.imag / w)}
    return gyrator.Follower(k0=float(k0), tau=float(tau), ro=float(zo.real), lo=float(zo.imag / w),
                            gin=float(yin.real), cin=float(yin.imag / w), m0=float(m.real), tm=float(m.imag / w),
                            **kw), k


def sections(fil, blocks, mims, temp):
    """{range: gyrator.Section} from the netlist and the block figures."""
    out = {}
    for name, target, sfx in RANGES:
        w = 2 * np.pi * target
        # the unit as a pi: series admittance -Y21 (its conductance Gu at f), each end's shunt Y11 + Y21, which
        # holds the follower on that end; the lone follower's input gives the follower's part
        y11, y21 = -blocks[f"ua1_{sfx}"], -blocks[f"ub1_{sfx}"]
        gu = (-y21).real
        y_follower = -blocks[f"fo1_{sfx}"]
        c_follower = y_follower.imag / w
        # an end's admittance over s (complex: the gate line's lag makes the end a conductance too, negative
        # since the line swings 1.14 times its node), the follower's input taken out
        c_end = (y11 + y21 - y_follower.real) / (1j * w) - c_follower
        if not gu > 0:
            raise Missing(f"block bench: the resistor unit's conductance is {gu:.3g} S ({name})")
        units, stray = fil.resistors(name)
        if stray:
            raise Missing(f"netlist: stray conductance between terminals in the {name} range: {stray}")
        for key in ("r2", "r3", "r4", "r6", "rq"):
            if not units.get(key, 0) > 1e-6:
                raise Missing(f"netlist: no resistor {key} in the {name} range")
        mim = {geo: abs(blocks[f"c{k}_{sfx}"]) / w for k, geo in enumerate(mims)}
        # a gate line moves as its follower's input times the follower's gain (above 1: the replica's body
        # effect), lagging: the unit's follower at the range's frequency
        k_gate = complex(blocks[f"fg1_{sfx}"])
        cmat = fil.capacitance(name, mim, c_end, c_follower, k_gate)
        a, k_a = follower(w, blocks[f"ya1_{sfx}"], blocks[f"xa1_{sfx}"], blocks[f"za1_{sfx}"],
                          blocks[f"xa2_{sfx}"], blocks[f"za2_{sfx}"], blocks[f"ya2_{sfx}"], True)
        # z's own output admittance loads n4: the current into z with 1 V on it
        yz = -blocks[f"za3_{sfx}"]
        a.gz, a.cz = float(yz.real), float(yz.imag / w)
        b, k_b = follower(w, blocks[f"yb1_{sfx}"], blocks[f"xb1_{sfx}"], 0j, blocks[f"xb2_{sfx}"], 0j,
                          blocks[f"yb2_{sfx}"], False)
        # noise: x's density referred to the follower's input; z's own part without the follower's
        sx_a, sz_a, sx_b = blocks[f"nxa_{sfx}"], blocks[f"nza_{sfx}"], blocks[f"nxb_{sfx}"]
        e_a = sx_a * abs(1 + a.zo(1j * w) / RL) ** 2 / abs(k_a) ** 2
        e_b = sx_b * abs(1 + b.zo(1j * w) / RL) ** 2 / abs(k_b) ** 2
        # x's current noise (the follower's noise over RL, and RL's own 4kT/RL, which x sources) is copied to z
        four_kt = 4 * gyrator.K_BOLTZMANN * (temp + 273.15)
        iz_a = sz_a - abs(a.kz(1j * w)) ** 2 * (sx_a / RL ** 2 + four_kt / RL)
        if iz_a <= 0:
            raise Missing(f"block bench: z's noise {sz_a:.3g} A^2/Hz is no more than x's copied to it ({name})")
        g = {key: units[key] * gu for key in ("r2", "r3", "r4", "r6", "rq")}
        out[name] = gyrator.Section(g=g, rs=RS, rcm=RCM, cmat=cmat, vccs_a=a, vccs_b=b, e_a=e_a, e_b=e_b, iz_a=iz_a,
                                    temp=temp, extra={"ct_total": float(cmat[0].sum().real), "gu": gu, "units": units, "mim": mim,
                                                      "gu_dc": abs(blocks[f"g_{sfx}"]) / DV, "c_end": c_end,
                                                      "c_follower": c_follower,
                                                      "c5": -cmat[3, 4].real, "c3": -cmat[1, 2].real, "ct": cmat[0].sum().real,
                                                      "k_gate": k_gate,
                                                      "d_a": 1 - k_a, "d_b": 1 - k_b})
    return out


# ---------------------------------------------------------------- transistor records

def transistor(folder, sfx, target):
    """(f0, Q, gain_db, band noise V) of the transistor filter's records."""
    try:
        h = wrdata.read(folder / f"model_h_{sfx}.txt", 4, 50)
        nz = wrdata.read(folder / f"model_noise_{sfx}.txt", 2, 20)
    except wrdata.BadRecord as error:
        raise Missing(str(error)) from None
    f, mag = h[:, 0], np.abs(h[:, 1] + 1j * h[:, 3])
    f0, q, gdb, flo, fhi = gyrator.peak_and_band(f, mag)
    return f0, q, gdb, gyrator.band_noise(nz[:, 0], nz[:, 1], flo, fhi, gdb)


# ---------------------------------------------------------------- run

def run_decks(folder, decks):
    """Run {stem: text} two at a time, the first listed first; {stem: log}."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {stem: pool.submit(spicerun.simulate, folder, stem, text, 1800) for stem, text in decks.items()}
        return {stem: job.result() for stem, job in jobs.items()}


def main():
    need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    if missing := [name for name in need if not os.environ.get(name)]:
        print(f"model.py: {', '.join(missing)} not set; signoff runs this bench", file=sys.stderr)
        return 2
    header, cells, folder = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    vctl = float(os.environ.get("MODEL_VCTL", "0.9"))
    start = time.time()
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        fil = netlist.Filter(Path(cells).read_text() + "\n" + TOP.read_text(), BENCH)
        mims = fil.mim_geometries()
        logs = run_decks(folder, {"model_noise": filter_deck(header, cells, vctl, folder, True),
                                  "model_response": filter_deck(header, cells, vctl, folder, False),
                                  "model_blocks": block_deck(header, cells, vctl, mims, fil.vccs)})
        blocks = read_blocks(logs["model_blocks"], mims)
        secs = sections(fil, blocks, mims, temp)
        results = {}
        for name, target, sfx in RANGES:
            results[name] = (gyrator.predict(secs[name], target)[:4], transistor(folder, sfx, target))
    except (Crash, Missing, netlist.NetlistError, gyrator.MeasureError, OSError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    lines = [f"model: vctl {vctl} V, netlist {cells}"]
    for name, target, sfx in RANGES:
        sec = secs[name]
        u, x = sec.extra["units"], sec.extra
        lines.append(f"model {name}: unit {1 / x['gu']:.1f} Ohm at {target / 1e6:g} MHz ({1 / x['gu_dc']:.1f} Ohm at DC), "
                     f"{x['c_end'].real * 1e15:.1f} fF and {-x['c_end'].imag * 2 * np.pi * target * 1e9:+.1f} nS an end, follower input {x['c_follower'] * 1e15:.1f} fF; units R2 {u['r2']:.3f} R3 {u['r3']:.3f} R4 {u['r4']:.3f} "
                     f"R6 {u['r6']:.3f} Rq {u['rq']:.3f}; a = {sec.imbalance():.3f}")
        lines.append(f"model {name}: Ct {x['ct'] * 1e12:.3f} pF (at p, loads included), C5 {x['c5'] * 1e12:.3f} pF, "
                     f"C3 {x['c3'] * 1e12:.3f} pF, C n3 n4 n5 n6 to ground "
                     + " ".join(f"{sec.cmat[i].sum().real * 1e15:.0f}" for i in range(1, 5)) + " fF; gate lines follow "
                     f"by {abs(x['k_gate']):.4f} at {np.degrees(np.angle(x['k_gate'])):+.2f} deg")
        a, b = sec.vccs_a, sec.vccs_b
        lines.append(f"model {name}: A k0 {a.k0:.5f} tau {a.tau * 1e9:.3f} ns Zo {a.ro:.2f} Ohm + s {a.lo * 1e6:.3f} uH "
                     f"kz0 {a.kz0:.5f} tauz {a.tauz * 1e9:.3f} ns Yzy {a.gzy * 1e6:.2f} uS + s {a.czy * 1e15:.1f} fF "
                     f"Cin {a.cin * 1e15:.1f} fF m {a.m0:.2e} + s {a.tm * 1e12:.2f} ps; z {a.gz * 1e6:.2f} uS, {a.cz * 1e15:.1f} fF; "
                     f"B k0 {b.k0:.5f} tau {b.tau * 1e9:.3f} ns Zo {b.ro:.2f} Ohm + s {b.lo * 1e6:.3f} uH Cin {b.cin * 1e15:.1f} fF "
                     f"m {b.m0:.2e} + s {b.tm * 1e12:.2f} ps ({'drawn' if fil.vccs else 'cells'})")
        lines.append(f"model {name}: noise eA {np.sqrt(sec.e_a) * 1e9:.2f} nV/rtHz, izA {np.sqrt(sec.iz_a) * 1e12:.2f} pA/rtHz, "
                     f"eB {np.sqrt(sec.e_b) * 1e9:.2f} nV/rtHz")
        lines.append(f"model {name}: unit conductance against vctl (uS): "
                     + " ".join(f"{v:.1f}:{abs(blocks[f'g_{sfx}_{v:.2f}']) / DV * 1e6:.1f}" for v in VCTL_SWEEP))
        ideal_l = gyrator.ideal_inductance(x["c5"], 1 / sec.g["r2"], 1 / sec.g["r3"], 1 / sec.g["r4"], 1 / sec.g["r6"],
                                           sec.rcm)
        f0_i, q_i = gyrator.ideal_f0_q(1 / sec.g["rq"], x["ct"], ideal_l)
        (f0_m, q_m, g_m, n_m), (f0_t, q_t, g_t, n_t) = results[name]
        inv_ql = gyrator.inductor_inv_q(sec, f0_m)
        first = gyrator.first_order_inv_ql(sec.imbalance(), x["d_a"], x["d_b"], x["c3"], x["c5"])
        lines.append(f"model {name}: ideal f0 {f0_i:.1f} Hz Q {q_i:.4f} (R6 with Rcm {sec.rcm:g} Ohm); inductor 1/Q_L {inv_ql:+.4f} "
                     f"(first order from the followers and C3 {first:+.4f})")
        lines.append(f"model {name}: model f0 {f0_m:.1f} Hz Q {q_m:.4f} gain {g_m:+.3f} dB noise {n_m * 1e6:.2f} uV; "
                     f"transistors f0 {f0_t:.1f} Hz Q {q_t:.4f} gain {g_t:+.3f} dB noise {n_t * 1e6:.2f} uV")
    for name, target, sfx in RANGES:
        (f0_m, q_m, g_m, n_m), (f0_t, q_t, g_t, n_t) = results[name]
        lines.append(f"f0_err_pct = {100 * (f0_m - f0_t) / f0_t:.4f}")
    for name, target, sfx in RANGES:
        (f0_m, q_m, g_m, n_m), (f0_t, q_t, g_t, n_t) = results[name]
        lines += [f"f0_err_{sfx}_pct = {100 * (f0_m - f0_t) / f0_t:.4f}", f"q_err_{sfx}_pct = {100 * (q_m - q_t) / q_t:.4f}",
                  f"noise_err_{sfx}_pct = {100 * (n_m - n_t) / n_t:.4f}", f"q_model_{sfx} = {q_m:.4f}",
                  f"q_transistors_{sfx} = {q_t:.4f}", f"noise_model_{sfx}_uv = {n_m * 1e6:.3f}",
                  f"noise_transistors_{sfx}_uv = {n_t * 1e6:.3f}"]
    for name, target, sfx in RANGES:
        for a_value in A_SWEEP:
            sec = secs[name].with_imbalance(a_value)
            try:
                f0, q, gdb, noise = gyrator.predict(sec, target)[:4]
                inv_ql = gyrator.inductor_inv_q(sec, f0)
                swing, ix = gyrator.swings(sec, f0)
                lines.append(f"model sweep {name} a {a_value:g}: f0 {f0:.1f} Hz, Q {q:.4f}, noise {noise * 1e6:.2f} uV, "
                             f"1/Q_L {inv_ql:+.4f}, largest node swing {swing.max():.3f} of p's, A's x current "
                             f"{ix:.3f} of p / X")
            except gyrator.MeasureError as error:
                lines.append(f"model sweep {name} a {a_value:g}: {error}")
    lines.append(f"model: run time {time.time() - start:.0f} s")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
