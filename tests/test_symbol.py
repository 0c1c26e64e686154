"""Tests of the top cell's xschem symbol, cells/kalma_gyrator.sym: xschem netlists the testbench schematic
benches/kalma_gyrator_tb.sch in batch, and the instance of the symbol must list the subcircuit's ports of
cells/kalma_gyrator.spice in their order, each on the net of its name (the testbench labels every pin's net
by the pin it was drawn to). The symbol's own pins must carry those names in that order, with their
directions. A symbol with two pins swapped, built here in a temporary folder, must be caught.

xschem runs with an empty HOME (so no user's xschemrc; xschem then reads its system xschemrc from its own
share folder and copies it to the empty HOME) and the project's xschemrc, which adds cells/ to the symbol
path. A missing xschem, a netlist not written or an instance not found is a failure, not a skip.

Run: python3 -m unittest tests/test_symbol.py   (from the project root)
"""

import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "cells" / "kalma_gyrator.spice"
SYMBOL = ROOT / "cells" / "kalma_gyrator.sym"
BENCH = ROOT / "benches" / "kalma_gyrator_tb.sch"
RC = ROOT / "xschemrc"
INSTANCE = "xdut"
DIRECTIONS = {"vin": "in", "vout": "out", "vcm": "in", "vctl": "in", "rng": "in", "qsel": "in",
              "vdd": "inout", "vss": "inout"}
PIN = re.compile(r"^B\s+5\s+\S+\s+\S+\s+\S+\s+\S+\s+\{([^}]*)\}", re.M)


def spice_lines(text):
    """Lines with '+' continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def ports(path=SPICE, name="kalma_gyrator"):
    for line in spice_lines(path.read_text()):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"{path}: no .subckt {name}")


def symbol_pins(path):
    """(name, dir) of each pin box of a symbol, in the file's order (xschem's @pinlist order)."""
    pins = []
    for attributes in PIN.findall(path.read_text()):
        fields = dict(re.findall(r"(\w+)=(\S+)", attributes))
        pins.append((fields.get("name"), fields.get("dir")))
    return pins


def netlist(bench, rc, folder):
    """The SPICE netlist that xschem writes of the schematic bench, in batch, with an empty HOME."""
    xschem = shutil.which("xschem")
    if xschem is None:
        raise AssertionError("xschem is not on PATH")
    home = Path(folder) / "home"
    out = Path(folder) / "netlist"
    home.mkdir()
    out.mkdir()
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("XSCHEM") and key != "DISPLAY"}
    environment["HOME"] = str(home)
    done = subprocess.run([xschem, "--rcfile", str(rc), "-n", "-q", "-x", "-s", "-o", str(out),
                           "--netlist_filename", "tb.spice", str(bench)],
                          cwd=folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          timeout=120)
    written = out / "tb.spice"
    if not written.exists():
        raise AssertionError(f"xschem wrote no netlist (exit {done.returncode}):\n{done.stdout[-1500:]}"
                             f"{done.stderr[-1500:]}")
    if done.returncode:
        raise AssertionError(f"xschem exited {done.returncode}:\n{done.stderr[-1500:]}\n{written.read_text()[-1500:]}")
    return written.read_text()


def instance(text, name=INSTANCE):
    """Nets and model of the instance line NAME of a netlist."""
    for line in spice_lines(text):
        words = line.split()
        if words and words[0].lower() == name:
            nets = [word for word in words[1:] if "=" not in word]
            return nets[:-1], nets[-1]
    raise AssertionError(f"no instance {name} in the netlist:\n{text[-1500:]}")


def problems(port_names, pins, nets, model):
    """What does not match between the subcircuit's ports, the symbol's pins and the netlisted instance."""
    found = []
    names = [name for name, _ in pins]
    if names != port_names:
        found.append(f"symbol pins {names}, subcircuit ports {port_names}")
    wrong = [f"{name} is {direction}" for name, direction in pins if DIRECTIONS.get(name) != direction]
    if wrong:
        found.append("pin directions: " + ", ".join(wrong))
    if nets != port_names:
        found.append(f"instance nets {nets}, subcircuit ports {port_names}")
    if model != "kalma_gyrator":
        found.append(f"instance of {model}, not kalma_gyrator")
    return found


def check(folder_root):
    """Problems of the symbol and testbench under folder_root (cells/, benches/, xschemrc)."""
    folder_root = Path(folder_root)
    with tempfile.TemporaryDirectory() as folder:
        text = netlist(folder_root / "benches" / BENCH.name, folder_root / RC.name, folder)
    nets, model = instance(text)
    return problems(ports(), symbol_pins(folder_root / "cells" / SYMBOL.name), nets, model)


def copy_with(symbol_text, folder):
    """The project's symbol text, testbench and xschemrc laid out in folder."""
    (Path(folder) / "cells").mkdir()
    (Path(folder) / "benches").mkdir()
    (Path(folder) / "cells" / SYMBOL.name).write_text(symbol_text)
    shutil.copy(BENCH, Path(folder) / "benches" / BENCH.name)
    shutil.copy(RC, Path(folder) / RC.name)


class Symbol(unittest.TestCase):
    def test_ports_are_read(self):
        self.assertEqual(ports(), list(DIRECTIONS))

    def test_symbol_netlists_as_the_subcircuit(self):
        self.assertEqual(check(ROOT), [])

    def test_two_pins_swapped_in_order_are_caught(self):
        # the pin boxes of vcm and vctl exchanged in the file: @pinlist writes vctl's net before vcm's
        text = SYMBOL.read_text()
        lines = text.splitlines(keepends=True)
        vcm = next(i for i, line in enumerate(lines) if line.startswith("B ") and "name=vcm " in line)
        vctl = next(i for i, line in enumerate(lines) if line.startswith("B ") and "name=vctl " in line)
        lines[vcm], lines[vctl] = lines[vctl], lines[vcm]
        with tempfile.TemporaryDirectory() as folder:
            copy_with("".join(lines), folder)
            found = check(folder)
        self.assertTrue(any(item.startswith("instance nets") for item in found), found)

    def test_two_pin_names_swapped_are_caught(self):
        # the names of vin and vcm exchanged on their boxes: the nets keep their places, the labels do not
        text = SYMBOL.read_text().replace("name=vin ", "name=TMP ").replace("name=vcm ", "name=vin ")
        text = text.replace("name=TMP ", "name=vcm ")
        with tempfile.TemporaryDirectory() as folder:
            copy_with(text, folder)
            found = check(folder)
        self.assertTrue(any(item.startswith("symbol pins") for item in found), found)

    def test_missing_instance_fails(self):
        with self.assertRaises(AssertionError):
            instance("** empty\n.end\n")


if __name__ == "__main__":
    unittest.main()
