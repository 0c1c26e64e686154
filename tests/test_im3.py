"""Tests of the two-tone DFT measurement in benches/im3.py (IM3 and IM2), on synthetic records.

Run: python3 -m unittest tests/test_im3.py   (from the project root)
"""

import importlib.util
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "im3.py"
spec = importlib.util.spec_from_file_location("im3", SCRIPT)
im3 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(im3)

FIGURE = re.compile(r"(?m)^\s*\w+\s*=")
TONE = 0.070


# the second-order products by the script's names, at their frequencies written out here
SECOND = {"d2": 0.1e6, "h21": 3.9e6, "s2": 4.0e6, "h22": 4.1e6}


def record(tones=(TONE, TONE), lo_dbc=None, hi_dbc=None, second=None, start=20.00056e-6, stop=60e-6, seed=1):
    """Time and v(vout) as the transient gives them: steps of 0.3 to 2 ns, at a 0.9 V level.
    Products are in dB below the smaller tone; second maps second-order products (SECOND's names) to dBc."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3e-9, 2e-9, int((stop - start) / 1.1e-9) + 1000)
    time = start + np.concatenate(([0], np.cumsum(steps)))
    time = np.append(time[time < stop], stop)
    phase = rng.uniform(0, 2 * math.pi, 8)
    value = 0.9 + tones[0] * np.sin(2 * math.pi * im3.F1 * time + phase[0]) + tones[1] * np.sin(2 * math.pi * im3.F2 * time + phase[1])
    reference = min(tones)
    products = [(lo_dbc, im3.F_LO, phase[2]), (hi_dbc, im3.F_HI, phase[3])]
    products += [((second or {}).get(name), frequency, angle) for (name, frequency), angle in zip(SECOND.items(), phase[4:])]
    for dbc, frequency, angle in products:
        if dbc is not None:
            value += reference * 10 ** (dbc / 20) * np.sin(2 * math.pi * frequency * time + angle)
    return time, value


def write(folder, time, value, name="im3_vout.txt"):
    path = Path(folder) / name
    lines = [" time              v(vout)          "] + [f" {t:.10e}  {v:.10e} " for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path=None, folder=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder or Path(path).parent))
    command = [sys.executable, str(SCRIPT)] + ([str(path)] if path else [])
    return subprocess.run(command, capture_output=True, text=True, env=environment, timeout=120)


def reading(time, value):
    amplitude = im3.spectrum(time, value)
    return im3.im3_dbc(amplitude), amplitude


def reading2(time, value):
    amplitude = im3.spectrum(time, value)
    return im3.im2_dbc(amplitude), amplitude


def level(amplitude, name, tone=TONE):
    return 20 * math.log10(max(amplitude[name], 1e-30) / tone)


class KnownLevels(unittest.TestCase):
    def test_minus_45_and_minus_60_dbc(self):
        for level in (-45.0, -60.0):
            with self.subTest(level=level):
                value, _ = reading(*record(lo_dbc=level, hi_dbc=level))
                self.assertAlmostEqual(value, level, delta=0.3)

    def test_script_prints_the_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            done = run(write(folder, *record(lo_dbc=-45.0, hi_dbc=-52.0, second={"s2": -57.0, "d2": -63.0})))
        self.assertEqual(done.returncode, 0, done.stderr)
        for name, expected in (("im3_dbc", -45.0), ("im2_dbc", -57.0)):
            printed = re.findall(rf"(?m)^{name} = (\S+)$", done.stdout)
            self.assertEqual(len(printed), 1, done.stdout)
            self.assertAlmostEqual(float(printed[0]), expected, delta=0.3)
        self.assertEqual(len(FIGURE.findall(done.stdout)), 2, "only im3_dbc and im2_dbc are printed as figures")

    def test_no_products_reads_far_below(self):
        value, _ = reading(*record())
        self.assertLess(value, -80)


class Scale(unittest.TestCase):
    def test_tone_amplitudes_absolute(self):
        # A lost factor 2 of the one-sided spectrum, or a scale by N/2, fails here
        _, amplitude = reading(*record(tones=(TONE, TONE / 2)))
        self.assertAlmostEqual(amplitude["f1"], TONE, delta=0.01 * TONE)
        self.assertAlmostEqual(amplitude["f2"], TONE / 2, delta=0.01 * TONE)

    def test_doubled_product_reads_6_db_higher(self):
        first, _ = reading(*record(lo_dbc=-50.0))
        second, _ = reading(*record(lo_dbc=-50.0 + 20 * math.log10(2)))
        self.assertAlmostEqual(second - first, 20 * math.log10(2), delta=0.1)
        self.assertAlmostEqual(first, -50.0, delta=0.3)

    def test_a_factor_two_error_is_caught(self):
        # Mutant: the script without its factor 2 of the one-sided spectrum must fail the checks above
        source = SCRIPT.read_text()
        self.assertIn("2 * abs(transform", source)
        mutant_spec = importlib.util.spec_from_loader("im3_mutant", loader=None)
        mutant = importlib.util.module_from_spec(mutant_spec)
        mutant.__file__ = str(SCRIPT)
        exec(compile(source.replace("2 * abs(transform", "abs(transform"), "im3_mutant", "exec"), mutant.__dict__)
        amplitude = mutant.spectrum(*record(tones=(TONE, TONE / 2)))
        with self.assertRaises(AssertionError):
            self.assertAlmostEqual(amplitude["f1"], TONE, delta=0.01 * TONE)


class Worst(unittest.TestCase):
    def test_lower_product_only(self):
        value, amplitude = reading(*record(lo_dbc=-48.0))
        self.assertAlmostEqual(value, -48.0, delta=0.3)
        self.assertLess(20 * math.log10(amplitude["hi"] / TONE), -80)

    def test_upper_product_only(self):
        value, amplitude = reading(*record(hi_dbc=-53.0))
        self.assertAlmostEqual(value, -53.0, delta=0.3)
        self.assertLess(20 * math.log10(amplitude["lo"] / TONE), -80)

    def test_unequal_products_both_orders(self):
        for lo, hi in ((-47.0, -58.0), (-58.0, -47.0)):
            with self.subTest(lo=lo, hi=hi):
                value, _ = reading(*record(lo_dbc=lo, hi_dbc=hi))
                self.assertAlmostEqual(value, -47.0, delta=0.3)

    def test_against_the_smaller_tone(self):
        for tones in ((TONE, 0.5 * TONE), (0.5 * TONE, TONE)):
            with self.subTest(tones=tones):
                value, _ = reading(*record(tones=tones, lo_dbc=-50.0, hi_dbc=-55.0))
                self.assertAlmostEqual(value, -50.0, delta=0.3)


class SecondOrder(unittest.TestCase):
    def test_each_product_on_its_own_bin(self):
        # one product at a time: it reads its level on its own bin, and every other bin reads nothing,
        # so a product looked for on a wrong bin (a neighbour 25 kHz off, a third-order bin) fails
        for name in SECOND:
            with self.subTest(product=name):
                value, amplitude = reading2(*record(second={name: -55.0}))
                self.assertAlmostEqual(value, -55.0, delta=0.3)
                self.assertAlmostEqual(level(amplitude, name), -55.0, delta=0.3)
                for other in set(SECOND) - {name}:
                    self.assertLess(level(amplitude, other), -80)
                self.assertLess(im3.im3_dbc(amplitude), -80)

    def test_levels_absolute(self):
        # -40 and -70 dBc read within 0.3 dB: a lost factor 2 (6 dB) fails
        for dbc in (-40.0, -70.0):
            with self.subTest(dbc=dbc):
                value, _ = reading2(*record(second={"d2": dbc, "h22": dbc}))
                self.assertAlmostEqual(value, dbc, delta=0.3)

    def test_doubled_product_reads_6_db_higher(self):
        first, _ = reading2(*record(second={"s2": -60.0}))
        second, _ = reading2(*record(second={"s2": -60.0 + 20 * math.log10(2)}))
        self.assertAlmostEqual(second - first, 20 * math.log10(2), delta=0.1)

    def test_unequal_products_both_orders(self):
        # the worst is picked wherever it stands, low in the spectrum or high
        for worst in SECOND:
            for rest in (-62.0, -75.0):
                with self.subTest(worst=worst, rest=rest):
                    levels = {name: (-49.0 if name == worst else rest) for name in SECOND}
                    value, _ = reading2(*record(second=levels))
                    self.assertAlmostEqual(value, -49.0, delta=0.3)
        for d2, h22 in ((-47.0, -58.0), (-58.0, -47.0)):
            with self.subTest(d2=d2, h22=h22):
                value, _ = reading2(*record(second={"d2": d2, "h22": h22}))
                self.assertAlmostEqual(value, -47.0, delta=0.3)

    def test_against_the_smaller_tone(self):
        for tones in ((TONE, 0.5 * TONE), (0.5 * TONE, TONE)):
            with self.subTest(tones=tones):
                value, _ = reading2(*record(tones=tones, second={"h21": -50.0, "s2": -56.0}))
                self.assertAlmostEqual(value, -50.0, delta=0.3)

    def test_orders_kept_apart(self):
        # third-order products leave IM2 alone, second-order ones IM3
        value, _ = reading2(*record(lo_dbc=-40.0, hi_dbc=-40.0))
        self.assertLess(value, -80)
        value, _ = reading(*record(second={name: -40.0 for name in SECOND}))
        self.assertLess(value, -80)

    def test_no_products_reads_far_below(self):
        value, _ = reading2(*record())
        self.assertLess(value, -80)

    def test_a_wrong_bin_is_caught(self):
        # Mutants: the difference product looked for at half its frequency, the sum at 2 f2; each must
        # fail the check of test_each_product_on_its_own_bin
        source = SCRIPT.read_text()
        for right, wrong, name in (('"d2": F2 - F1', '"d2": (F2 - F1) / 2', "d2"),
                                   ('"s2": F1 + F2', '"s2": F2 + F2', "s2")):
            with self.subTest(mutant=wrong):
                self.assertIn(right, source)
                mutant_spec = importlib.util.spec_from_loader("im3_mutant", loader=None)
                mutant = importlib.util.module_from_spec(mutant_spec)
                mutant.__file__ = str(SCRIPT)
                exec(compile(source.replace(right, wrong), "im3_mutant", "exec"), mutant.__dict__)
                amplitude = mutant.spectrum(*record(second={name: -55.0}))
                with self.assertRaises(AssertionError):
                    self.assertAlmostEqual(level(amplitude, name), -55.0, delta=0.3)


class Refusals(unittest.TestCase):
    def refused(self, done):
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertIsNone(FIGURE.search(done.stdout), done.stdout)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            self.refused(run(Path(folder) / "im3_vout.txt"))
            self.refused(run(folder=folder))

    def test_empty_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "im3_vout.txt"
            path.write_text("")
            self.refused(run(path))
            path.write_text(" time              v(vout)          \n")
            self.refused(run(path))

    def test_garbled_line(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, *record(lo_dbc=-50.0))
            lines = path.read_text().split("\n")
            for bad in ("  2.0001e-05  8.9e-01  3.1e-01", "  2.0001e-05", "  2.0001e-05  0.8x9", "Error: simulation aborted"):
                with self.subTest(bad=bad):
                    path.write_text("\n".join(lines[:5000] + [bad] + lines[5001:]))
                    self.refused(run(path))

    def test_nan(self):
        with tempfile.TemporaryDirectory() as folder:
            time, value = record(lo_dbc=-50.0)
            value[7000] = math.nan
            self.refused(run(write(folder, time, value)))
            path = Path(folder) / "im3_vout.txt"
            path.write_text(path.read_text().replace(f"{value[7001]:.10e}", "nan", 1))
            self.refused(run(path))

    def test_not_whole_periods(self):
        with tempfile.TemporaryDirectory() as folder:
            for stop in (50e-6, 59.9e-6, 30e-6):
                with self.subTest(stop=stop):
                    self.refused(run(write(folder, *record(lo_dbc=-50.0, stop=stop))))

    def test_time_backwards(self):
        with tempfile.TemporaryDirectory() as folder:
            time, value = record(lo_dbc=-50.0)
            time[9000], time[9001] = time[9001], time[9000]
            self.refused(run(write(folder, time, value)))

    def test_untuned_marker_leaves_the_deck_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "im3_untuned.txt").write_text("not bracketed\n")
            done = run(folder=folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIsNone(FIGURE.search(done.stdout), done.stdout)


if __name__ == "__main__":
    unittest.main()
