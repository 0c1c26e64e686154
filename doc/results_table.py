"""The README's results table from whole runs:
python3 doc/results_table.py CONFIG VALUES.csv LABEL [CONFIG VALUES.csv LABEL ...]

Each CONFIG is a signoff configuration (its rows and, through include, the locked ones); VALUES.csv is the
spec/values.csv that `signoff run CONFIG` or `signoff sim` leaves; LABEL names the netlist of its figures
in the table ("-" keeps the one signoff wrote), and may end in ";ROW=LABEL" items for single rows. One line a row, one column a corner; a row's status is
judged here from its limits, against every figure."""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_cold_lowr", "ff_hot_lowv", "ff_cold_highr", "ff_hot_highr",
           "ss_cold_highv", "ss_hot_highv", "ss_hot_lowrc", "ss_cold_lowrc")


def rows(config):
    """[(name, min, max, stretch)] of a configuration and the files it includes, locked rows first."""
    data = tomllib.loads(Path(config).read_text())
    out = []
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        out += rows(included)
    return out + [(one["name"], one.get("min"), one.get("max"), one.get("stretch", False)) for one in data.get("spec", [])]


def limit(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"≥ {low:g}" if low is not None else f"≤ {high:g}"


def table(pairs):
    """Markdown table of the rows of each configuration in pairs [(config, values.csv, label)]; a configuration
    named twice takes the figures of both files (a later file's figure for the same row and corner wins)."""
    figures, configs = {}, []
    for config, values, label in pairs:
        if config not in configs:
            configs.append(config)
        label, *items = label.split(";")
        own = dict(item.split("=", 1) for item in items)
        with open(values, newline="") as handle:
            for one in csv.DictReader(handle):
                figures.setdefault(config, {}).setdefault(one["row"], {})[one["where"]] = (
                    float(one["value"]), one["unit"], own.get(one["row"], one["netlist"] if label == "-" else label))
    body, used = [], []
    for config in configs:
        for name, low, high, stretch in rows(config):
            seen = figures[config].get(name)
            if not seen:
                body.append((name, limit(low, high), {}, "", "not in these runs"))
                continue
            used += [corner for corner in seen if corner not in used]
            missed = [corner for corner, (value, _, _) in seen.items()
                      if (low is not None and value < low) or (high is not None and value > high)]
            status = ("missed at " + ", ".join(missed) if missed else "met") + (" (stretch)" if stretch else "")
            unit = next(iter(seen.values()))[1]
            netlists = sorted({netlist for _, _, netlist in seen.values()})
            body.append((name, limit(low, high) + (f" {unit}" if unit else ""), seen, "/".join(netlists), status))
    corners = [corner for corner in CORNERS if corner in used] + [corner for corner in used if corner not in CORNERS]
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Netlist | Status |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    for name, bound, seen, netlist, status in body:
        cells = [f"{seen[corner][0]:.4g}" if corner in seen else "" for corner in corners]
        lines.append(f"| {name} | {bound} | " + " | ".join(cells) + f" | {netlist} | {status} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3 or len(argv) % 3:
        print(__doc__.split("\n")[1], file=sys.stderr)
        return 2
    print(table(list(zip(argv[0::3], argv[1::3], argv[2::3]))))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
