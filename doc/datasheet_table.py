"""The datasheet's table of figures from whole runs:
python3 doc/datasheet_table.py RUN_FOLDER LABEL [RUN_FOLDER LABEL ...]

Each RUN_FOLDER is the folder that `signoff run CONFIG` or `signoff sim CONFIG BENCH --out DIR` writes
(build/signoff/NAME or DIR): its spec/BENCH/CORNER/run.log and post.log (command.log for a command bench)
hold each figure a bench printed at that corner
as "name = number", and its spec/values.csv the statistics of the rows with samples. LABEL names the run
in the table's last column. A figure is taken from the first folder that has its bench.

One line a figure of ENTRIES: min and max over the corners that ran it, typ at tt (or the one corner),
its limit, and its netlist and run. A figure that a bench printed more than once at a corner (one a range)
counts every print. Exits 1, writing nothing, when a figure of ENTRIES is missing at a corner where its
bench ran, when a value is not a number, or when no folder has an entry's bench."""

import csv
import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$", re.M)

EXTRACTED = "extracted core"
SCHEMATIC = "schematic"

# parameter, conditions, bench, figure, unit, limit, netlist; figure "values:ROW" reads spec/values.csv
ENTRIES = [
    ("Control voltage for f0 = 1.000 MHz", "1 MHz range, Q 4", "ac", "vc_1m", "V", "0.3 to 1.5", EXTRACTED),
    ("Control voltage for f0 = 2.000 MHz", "2 MHz range, Q 4", "ac", "vc_2m", "V", "0.3 to 1.5", EXTRACTED),
    ("f0 error at that control voltage", "1 MHz range", "ac", "f0_err_1m_pct", "%", "-1 to 1", EXTRACTED),
    ("f0 error at that control voltage", "2 MHz range", "ac", "f0_err_2m_pct", "%", "-1 to 1", EXTRACTED),
    ("Tuning slope at the tuned point", "1 MHz range", "tuning", "slope_1m_mhz_per_v", "MHz/V", "", EXTRACTED),
    ("Tuning slope at the tuned point", "2 MHz range", "tuning", "slope_2m_mhz_per_v", "MHz/V", "", EXTRACTED),
    ("Pole Q", "1 MHz range, tuned", "ac", "q_1m", "", "3.6 to 4.4", EXTRACTED),
    ("Pole Q", "2 MHz range, tuned", "ac", "q_2m", "", "3.6 to 4.4", EXTRACTED),
    ("Pole Q, Q 8 mode (stretch)", "2 MHz range, qsel = 1, tuned", "ac", "q8_2m", "", "7.2 to 8.8", EXTRACTED),
    ("Gain at f0", "2 MHz range, tuned", "ac", "gain_2m_db", "dB", "-1 to 1", EXTRACTED),
    ("Selectivity, gain at f0 over gain at 3 f0", "2 MHz range, from power-up, two tones", "function",
     "selectivity_db", "dB", ">= 18 (tt)", EXTRACTED),
    ("Input-referred noise over the -3 dB band", "1 MHz range, tuned", "ac", "noise_1m_uv", "uVrms", "<= 150",
     EXTRACTED),
    ("Input-referred noise over the -3 dB band", "2 MHz range, tuned", "ac", "noise_2m_uv", "uVrms", "<= 150",
     EXTRACTED),
    ("IM3, two 70 mV-peak tones at 1.95 and 2.05 MHz", "2 MHz range, tuned", "im3", "im3_dbc", "dBc", "<= -40",
     EXTRACTED),
    ("Second-order products, same two tones", "2 MHz range, tuned", "im3", "im2_dbc", "dBc", "own row",
     EXTRACTED),
    ("Supply rejection at f0 (gain from vin over gain from vdd)", "1 MHz range, tuned", "ac", "psrr_1m_db", "dB",
     ">= 8 (own)", EXTRACTED),
    ("Supply rejection at f0 (gain from vin over gain from vdd)", "2 MHz range, tuned", "ac", "psrr_2m_db", "dB",
     ">= 5 (own)", EXTRACTED),
    ("Supply current, largest over vctl 0.3, 0.9, 1.5 V", "both ranges", "startup", "idd_ma", "mA",
     "<= 1.5 (tt)", EXTRACTED),
    ("Supply current, largest over vctl", "1 MHz range", "startup", "idd_1m_ma", "mA", "", EXTRACTED),
    ("Supply current, largest over vctl", "2 MHz range", "startup", "idd_2m_ma", "mA", "", EXTRACTED),
    ("Bias core current after 1 us and 100 us supply ramps", "lesser of the two", "startup", "ibias_ua", "uA",
     ">= 1", EXTRACTED),
    ("Output offset, vout - vcm", "1 MHz range, vctl 0.9 V, after power-up", "startup", "vos_mv", "mV", "",
     EXTRACTED),
    ("Settling to within 2 mV of the final output after a 10 us supply ramp", "1 MHz range, vctl 0.9 V",
     "startup", "settle_us", "us", "", EXTRACTED),
    ("Decay of the resonator's ringing after a step", "vctl 0.3 and 1.5 V, both ranges, Q 4 and Q 8", "ring",
     "decay_db", "dB", ">= 20", EXTRACTED),
    ("Phase margin, VCCS A's follower loop", "both ranges, tuned and vctl 0.3, 1.5 V", "stability",
     "pm_vccs_a_deg", "deg", ">= 45", EXTRACTED),
    ("Phase margin, VCCS B's follower loop", "both ranges, tuned and vctl 0.3, 1.5 V", "stability",
     "pm_vccs_b_deg", "deg", ">= 45", EXTRACTED),
    ("Phase margin, regulated-cascode current followers", "both ranges, tuned and vctl 0.3, 1.5 V", "stability",
     "pm_follower_deg", "deg", ">= 45", EXTRACTED),
    ("Phase margin, level-shift followers", "both ranges, tuned and vctl 0.3, 1.5 V", "stability",
     "pm_lsfol_deg", "deg", ">= 45 (own)", EXTRACTED),
    ("Phase margin, offset servo", "both ranges, tuned and vctl 0.3, 1.5 V", "stability", "pm_servo_deg", "deg",
     ">= 45 (own)", EXTRACTED),
    ("Share of 30 mismatch samples within 3 % f0 and 10 % Q", "ss_cold, control held", "match",
     "values:matching", "", ">= 0.9333", EXTRACTED),
    ("f0 deviation, sigma of 30 mismatch samples", "ss_cold, 1 MHz range", "match", "values:f0_sigma_1m", "%",
     "<= 1.25 (own)", EXTRACTED),
    ("f0 deviation, sigma of 30 mismatch samples", "ss_cold, 2 MHz range", "match", "values:f0_sigma_2m", "%",
     "<= 1.25 (own)", EXTRACTED),
    ("Q deviation, sigma of 30 mismatch samples", "ss_cold, 1 MHz range", "match", "values:q_sigma_1m", "%",
     "<= 4 (own)", EXTRACTED),
    ("Q deviation, sigma of 30 mismatch samples", "ss_cold, 2 MHz range", "match", "values:q_sigma_2m", "%",
     "<= 4 (own)", EXTRACTED),
    ("Model's f0 against the transistors' at one vctl", "both ranges", "model", "f0_err_pct", "%", "-2 to 2",
     "model against " + EXTRACTED),
    ("VCCS A's overload ratio (1 % THD in z over the IM3 test's peak)", "loaded as in the gic at 2 MHz",
     "dc_vccs", "overload_ratio", "x", ">= 1.5 (own)", SCHEMATIC + " (block bench)"),
    ("Resistor unit's second harmonic, driven balanced", "140 mV peak across one unit, 2 MHz, tuned to X",
     "dc_mosres", "hd2_bal_dbc", "dBc", "<= -50 (own)", SCHEMATIC + " (block bench)"),
]


class Missing(Exception):
    """A figure, bench or file the table needs is not in the runs."""


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise Missing(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise Missing(f"{where}: {text}")
    return value


def bench_corners(folder, bench):
    """{corner: [(name, text, where)]} of a bench's run logs in a run folder (samples' folders are left out):
    a deck's run.log and its post script's post.log, or a command bench's command.log."""
    found = {}
    for corner in CORNERS:
        run = Path(folder) / "spec" / bench / corner
        logs = [run / log for log in ("run.log", "post.log", "command.log") if (run / log).is_file()]
        if logs:
            found[corner] = [(name, value, f"{log}: {name}") for log in logs
                             for name, value in LINE.findall(log.read_text())]
    return found


def statistic(folder, row):
    """The values.csv figure of a row with samples: [(where, value)]."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        return []
    with open(path, newline="") as handle:
        return [(one["where"], number(one["value"], f"{path}: {row}")) for one in csv.DictReader(handle)
                if one["row"] == row]


def figures(runs, bench, figure):
    """(values at each corner {corner: [values]}, run label) from the first run that has the bench."""
    for folder, label in runs:
        if figure.startswith("values:"):
            found = statistic(folder, figure.split(":", 1)[1])
            if found:
                return {where: [value] for where, value in found}, label
            continue
        seen = bench_corners(folder, bench)
        if not seen:
            continue
        values = {}
        for corner, printed in seen.items():
            mine = [number(value, where) for name, value, where in printed if name == figure]
            if not mine:
                raise Missing(f"{folder}: bench {bench} printed no {figure} at {corner}")
            values[corner] = mine
        return values, label
    raise Missing(f"no run has the bench {bench} (figure {figure})")


def fmt(value):
    return f"{value:.4g}"


def table(runs):
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Netlist | Run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for parameter, conditions, bench, figure, unit, bound, netlist in ENTRIES:
        values, label = figures(runs, bench, figure)
        every = [value for corner in values for value in values[corner]]
        typical = values.get("tt") or (next(iter(values.values())) if len(values) == 1 else None)
        typ = " / ".join(fmt(value) for value in typical) if typical else ""
        where = ", ".join(values) if len(values) < 5 else "5 corners"
        lines.append(f"| {parameter} | {conditions}; {where} | {fmt(min(every))} | {typ} | {fmt(max(every))} | "
                     f"{unit} | {bound} | {netlist} | {label} |")
    return "\n".join(lines)


def main(argv):
    if not argv or len(argv) % 2:
        print(__doc__.split("\n")[1], file=sys.stderr)
        return 2
    try:
        text = table(list(zip(argv[0::2], argv[1::2])))
    except Missing as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
