"""Tests of doc/datasheet_table.py on run folders written here: min, typ and max over the corners in both
orders, a figure printed once a range, the statistics of values.csv, and a missing or garbled figure, which
must fail."""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_table as dt  # noqa: E402

ENTRIES = [("Pole Q", "tuned", "ac", "q_2m", "", "3.6 to 4.4", dt.EXTRACTED),
           ("Model f0", "both ranges", "model", "f0_err_pct", "%", "-2 to 2", "model"),
           ("Share", "ss_cold", "match", "values:matching", "", ">= 0.9333", dt.EXTRACTED)]


def write(folder, bench, corner, text, log="run.log"):
    path = Path(folder) / "spec" / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / log).write_text(text)


class Table(unittest.TestCase):
    def setUp(self):
        self.saved = dt.ENTRIES
        dt.ENTRIES = ENTRIES
        self.folder = tempfile.mkdtemp()
        (Path(self.folder) / "spec").mkdir()
        (Path(self.folder) / "spec" / "values.csv").write_text(
            'row,where,value,unit,netlist\nmatching,"ss_cold, mean of 30 samples",0.9667,,schematic\n')

    def tearDown(self):
        dt.ENTRIES = self.saved

    def rows(self):
        return {line.split(" | ")[0][2:]: line.split(" | ") for line in dt.table([(self.folder, "run A")]).splitlines()[2:]}

    def fill(self, q):
        for corner, value in zip(dt.CORNERS, q):
            write(self.folder, "ac", corner, f"some line\nq_2m = {value}\nq_1m = 9\nvctl = $&tn_vc\n")
            write(self.folder, "model", corner, "f0_err_pct = 0.5\nf0_err_pct = -1.25\n")

    def test_min_typ_max_in_both_orders(self):
        for q in ((3.9, 4.2, 4.1, 3.7, 3.66), (3.9, 3.66, 3.7, 4.1, 4.2)):
            self.fill(q)
            row = self.rows()["Pole Q"]
            self.assertEqual(row[2:5], ["3.66", "3.9", "4.2"])
            self.assertEqual(row[-1], "run A |")

    def test_one_print_a_range_counts_both(self):
        self.fill((4, 4, 4, 4, 4))
        row = self.rows()["Model f0"]
        self.assertEqual(row[2:5], ["-1.25", "0.5 / -1.25", "0.5"])

    def test_command_bench_reads_its_command_log(self):
        # a command bench (model) leaves command.log, not run.log
        self.fill((4, 4, 4, 4, 4))
        for corner in dt.CORNERS:
            (Path(self.folder) / "spec" / "model" / corner / "run.log").unlink()
            write(self.folder, "model", corner, "f0_err_pct = 0.25\nf0_err_pct = -0.75\n", log="command.log")
        row = self.rows()["Model f0"]
        self.assertEqual(row[2:5], ["-0.75", "0.25 / -0.75", "0.25"])

    def test_post_script_figures_count(self):
        # a deck with a post script: its figure is in post.log beside the deck's run.log
        self.fill((4, 4, 4, 4, 4))
        for corner, value in zip(dt.CORNERS, (4.1, 3.8, 4.3, 3.95, 4.0)):
            write(self.folder, "ac", corner, "q_1m = 9\n")
            write(self.folder, "ac", corner, f"q_2m = {value}\n", log="post.log")
        row = self.rows()["Pole Q"]
        self.assertEqual(row[2:5], ["3.8", "4.1", "4.3"])

    def test_statistic_from_values(self):
        self.fill((4, 4, 4, 4, 4))
        row = self.rows()["Share"]
        self.assertEqual(row[2:5], ["0.9667", "0.9667", "0.9667"])
        self.assertIn("mean of 30 samples", row[1])

    def test_missing_figure_at_a_corner_fails(self):
        self.fill((4, 4, 4, 4, 4))
        write(self.folder, "ac", "ss_hot", "q_1m = 4\n")
        with self.assertRaises(dt.Missing):
            dt.table([(self.folder, "run A")])

    def test_garbled_value_fails(self):
        self.fill((4, 4, 4, 4, 4))
        write(self.folder, "ac", "ff_hot", "q_2m = 4.1.2\n")
        with self.assertRaises(dt.Missing):
            dt.table([(self.folder, "run A")])
        write(self.folder, "ac", "ff_hot", "q_2m = nan\n")
        with self.assertRaises(dt.Missing):
            dt.table([(self.folder, "run A")])

    def test_missing_bench_fails(self):
        self.fill((4, 4, 4, 4, 4))
        for corner in dt.CORNERS:
            (Path(self.folder) / "spec" / "model" / corner / "run.log").unlink()
        with self.assertRaises(dt.Missing):
            dt.table([(self.folder, "run A")])

    def test_command_line_fails_without_writing(self):
        self.assertEqual(dt.main([self.folder, "run A"]), 1)
        self.assertEqual(dt.main([self.folder]), 2)


if __name__ == "__main__":
    unittest.main()
