"""kalma_gyrator match: f0 and Q of one mismatch sample against the nominal circuit, control held.

A command bench: signoff runs it once for each corner and sample, from the project's root, with
SIGNOFF_HEADER (models, .option seed, .temp, .param vdd; section ss_mm, MC_MM_SWITCH=1, in a sample
run), SIGNOFF_NETLIST (the cells) and SIGNOFF_DIR (this run's folder) set.

1. Nominal deck: the header, then .param MC_MM_SWITCH=0 (the last .param wins, so mismatch is off),
   tuned with benches/tune.inc to 1.000 MHz (1 MHz range) and 2.000 MHz (2 MHz range), Q 4.
2. Sample deck: the header as given, the same vctl in each range, f0 and Q by the same sweep.
3. Prints in_window = 1 if in both ranges |f0 deviation| <= 3 % and |Q deviation| <= 10 %, else 0;
   f0_dev_pct and q_dev_pct, the larger absolute deviations of the two ranges; and each range's signed
   deviations, f0_dev_1m_pct, q_dev_1m_pct, f0_dev_2m_pct, q_dev_2m_pct (percent of the nominal), whose
   sigma over the samples the project's own rows judge. A range that cannot be measured prints neither
   of its two, so those rows fail.

Exit 0 with in_window = 0 for a sample it cannot measure; exit 1 for a nominal circuit it cannot
tune or measure, and for any ngspice error or missing result.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
from spicerun import BENCH, Crash  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TUNE = ROOT / "benches" / "tune.inc"
TOP = ROOT / "cells" / "kalma_gyrator.spice"    # the top cell; SIGNOFF_NETLIST holds the cells below it
F0_WINDOW_PCT = 3.0
Q_WINDOW_PCT = 10.0
RANGES = (("1MHz", 1e6, 0), ("2MHz", 2e6, 1))    # name, target, rng high
SUFFIX = {"1MHz": "1m", "2MHz": "2m"}              # the ranges in figure names

RESULT = re.compile(r"^match_result (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)


def deck(title, header, nominal, vfix):
    """A deck that tunes (vfix None) or applies vfix[range], and prints one result line for each range."""
    lines = [f"* kalma_gyrator match: {title}", f'.include "{header}"']
    if nominal:
        lines.append(".param MC_MM_SWITCH=0")
    lines += [f'.include "{os.environ["SIGNOFF_NETLIST"]}"', f'.include "{TOP}"', BENCH, ".control", "let m_vdd = 0", "op", "let m_vdd = v(vdd)", "destroy all"]
    for name, target, high in RANGES:
        lines += [f"set tn_target = {target:g}", "alter vrng dc = " + ("$&m_vdd" if high else "0"), "alter vqsel dc = 0"]
        lines += [f"set tn_vfix = {vfix[name]:.6f}"] if vfix else ["unset tn_vfix"]
        lines += [f'.include "{TUNE}"', f'echo "match_result {name} $&tn_ok $&tn_mok $&tn_vc $&tn_f0 $&tn_q"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, stem, text):
    """Run one deck in folder; {range: (ok, mok, vc, f0, q)}. Crash on any ngspice failure."""
    log = spicerun.simulate(folder, stem, text, timeout=1800)
    return parse(log, f"{stem} (see {folder / (stem + '.log')})")


def parse(log, source):
    """{range: (ok, mok, vc, f0, q)} from a deck's log; Crash unless each range has one readable line."""
    found = {}
    for match in RESULT.finditer(log):
        if match[1] in found:
            raise Crash(f"{source}: two result lines for {match[1]}")
        try:
            found[match[1]] = tuple(float(word) for word in match.groups()[1:])
        except ValueError:
            raise Crash(f"{source}: unreadable result line: {match[0]}") from None
    if set(found) != {name for name, _, _ in RANGES}:
        raise Crash(f"{source}: results for {sorted(found)} only")
    return found


def deviations(nominal, sample):
    """{range: (f0_dev_pct, q_dev_pct) or None}: the sample's signed deviations from the nominal circuit,
    None for a range without a peak and both -3 dB points."""
    out = {}
    for name, _, _ in RANGES:
        ok, mok, vc, f0, q = sample[name]
        out[name] = (100 * (f0 / nominal[name][3] - 1), 100 * (q / nominal[name][4] - 1)) if mok and f0 > 0 and q > 0 else None
    return out


def judge(nominal, sample):
    """(inside, f0_dev_pct, q_dev_pct, lines): the sample against the nominal circuit, range by range.
    inside needs both ranges measured and within the windows; the deviations are the larger absolute
    ones of the two ranges (None if a range could not be measured)."""
    devs, lines = deviations(nominal, sample), []
    for name, _, _ in RANGES:
        ok, mok, vc, f0, q = sample[name]
        if devs[name] is None:
            lines.append(f"match: sample {name}: no peak or no -3 dB band at vctl {vc:.6f} V")
        else:
            lines.append(f"match: sample {name}: f0 {f0:.1f} Hz ({devs[name][0]:+.3f} %), Q {q:.4f} ({devs[name][1]:+.3f} %)")
    if None in devs.values():
        return False, None, None, lines
    f0_dev = [one[0] for one in devs.values()]
    q_dev = [one[1] for one in devs.values()]
    inside = all(abs(one) <= F0_WINDOW_PCT for one in f0_dev) and all(abs(one) <= Q_WINDOW_PCT for one in q_dev)
    return inside, max(map(abs, f0_dev)), max(map(abs, q_dev)), lines


def figures(nominal, sample):
    """The figure lines of one sample: in_window, the larger absolute deviations, and the signed
    deviations of each range that could be measured."""
    inside, f0_dev, q_dev, _ = judge(nominal, sample)
    out = [f"in_window = {int(inside)}"]
    if f0_dev is not None:
        out += [f"f0_dev_pct = {f0_dev:.4f}", f"q_dev_pct = {q_dev:.4f}"]
    for name, dev in deviations(nominal, sample).items():
        if dev is not None:
            out += [f"f0_dev_{SUFFIX[name]}_pct = {dev[0]:.4f}", f"q_dev_{SUFFIX[name]}_pct = {dev[1]:.4f}"]
    return out


def main():
    if missing := [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]:
        print(f"match.py: {', '.join(missing)} not set; signoff runs this bench", file=sys.stderr)
        return 2
    header, folder = os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_DIR"])
    try:
        nominal = simulate(folder, "match_nominal", deck("nominal, mismatch off", header, True, None))
        for name, (ok, mok, vc, f0, q) in nominal.items():
            print(f"match: nominal {name}: vctl {vc:.6f} V, f0 {f0:.1f} Hz, Q {q:.4f}")
            if not (ok and mok and f0 > 0 and q > 0):
                raise Crash(f"the nominal circuit could not be tuned and measured in the {name} range")
        sample = simulate(folder, "match_sample", deck("sample, mismatch as the header gives it", header, False,
                                                        {name: result[2] for name, result in nominal.items()}))
    except Crash as error:
        print(f"match.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(judge(nominal, sample)[3] + figures(nominal, sample)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
