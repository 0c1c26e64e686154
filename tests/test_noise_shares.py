"""Tests of benches/noise_shares.py on a made-up integrated noise plot in ngspice's naming
(tests/cases/noise_band_standin): four devices of output powers 9, 5, 5 and 1 (1e-12 V^2), so VCCS A's fold
carries 70 % (flicker 20 %), VCCS B's pair 25 % (gate 5 %) and Rq 5 %."""

import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import noise_shares  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "noise_band_standin").read_text()
LOG = ("tuned q4_1mhz: vctl 0.8043 V, f0 999751 Hz, zero phase 999878 Hz, band 881900 to 1.1337E+06 Hz\n"
       "noise q4_1mhz: 4.5 uVrms at the input over the band, output 2E-11 V^2\n")


def reversed_lines(text):
    return "\n".join(reversed(text.splitlines())) + "\n"


class Shares(unittest.TestCase):
    def test_known_answer(self):
        kind, total, devices = noise_shares.parse(CASE)
        self.assertEqual(kind, "integrated")
        self.assertAlmostEqual(total, 20 ** 0.5 * 1e-6, delta=1e-12)
        whole, blocks, groups, instances, members, _ = noise_shares.budget(devices)
        self.assertAlmostEqual(whole, 20e-12, delta=1e-17)
        share = {block: power[0] / whole for block, power in blocks.items()}
        self.assertAlmostEqual(share["VCCS A fold"], 0.70, delta=1e-6)
        self.assertAlmostEqual(share["VCCS B pair"], 0.25, delta=1e-6)
        self.assertAlmostEqual(share["MOS resistors"], 0.05, delta=1e-6)
        self.assertEqual(share["bench"], 0)
        fold = blocks["VCCS A fold"]
        self.assertAlmostEqual(fold[1] / whole, 0.20, delta=1e-6)    # flicker of xmn1
        self.assertAlmostEqual(fold[2] / whole, 0.50, delta=1e-6)    # xrn1's thermal and xmn1's channel
        self.assertAlmostEqual(blocks["VCCS B pair"][3] / whole, 0.05, delta=1e-6)   # gate current
        self.assertAlmostEqual(groups[("VCCS A fold", "NMOS units, degeneration (xrn)")][0] / whole, 0.45, delta=1e-6)
        # a resistor's head and body are one device
        self.assertEqual(members[("VCCS A fold", "NMOS units, degeneration (xrn)")], {"xdut.xgic.xa.xrn1"})
        self.assertAlmostEqual(instances["xdut.xgic.xa.xrn1"][0] / whole, 0.45, delta=1e-6)

    def test_both_orders(self):
        forward = noise_shares.render(*noise_shares.parse(CASE), figure_uv=4.5)
        backward = noise_shares.render(*noise_shares.parse(reversed_lines(CASE)), figure_uv=4.5)
        self.assertEqual(forward, backward)
        for text in (CASE, reversed_lines(CASE)):
            _, blocks, groups, instances, _, _ = noise_shares.budget(noise_shares.parse(text)[2])
            self.assertEqual(noise_shares.ranked(blocks)[:3], ["VCCS A fold", "VCCS B pair", "MOS resistors"])
            self.assertEqual(noise_shares.ranked(instances)[0], "xdut.xgic.xa.xrn1")
        # without the fold's 70 %, 4.5 uV becomes 4.5 sqrt(0.3)
        self.assertIn("| VCCS A fold | 2 | 70.0 | 20.0 | 50.0 | 0.0 | 2.5 |", forward)

    def test_spectral_plot_reads_the_same(self):
        text = CASE.replace("onoise_total", "onoise").replace("onoise = ", "onoise_spectrum = ")
        kind, total, devices = noise_shares.parse(text)
        self.assertEqual(kind, "spectral")
        self.assertEqual(len(devices), 6)    # head and body of xrn1 apart


class Failures(unittest.TestCase):
    def test_garbled_number(self):
        text = CASE.replace("xmn1.msky130_fd_pr__nfet_01v8.id = 1.0000000000e-06",
                            "xmn1.msky130_fd_pr__nfet_01v8.id = 1.0000000000e-06x")
        with self.assertRaisesRegex(ValueError, "not a number"):
            noise_shares.parse(text)

    def test_garbled_line(self):
        with self.assertRaisesRegex(ValueError, "not 'name = value'"):
            noise_shares.parse(CASE + "onoise_total_r.xdut.xgic.xa.xrn2.rbody 1e-6\n")

    def test_sources_that_miss_their_total(self):
        text = CASE.replace("nfet_01v8.1overf = 2.0000000000e-06", "nfet_01v8.1overf = 1.0000000000e-06")
        with self.assertRaisesRegex(ValueError, "sources add to"):
            noise_shares.parse(text)

    def test_missing_device(self):
        text = "\n".join(line for line in CASE.splitlines() if "xrq1" not in line)
        with self.assertRaisesRegex(ValueError, "devices add to"):
            noise_shares.parse(text)

    def test_missing_total_and_empty_input(self):
        with self.assertRaisesRegex(ValueError, "circuit's total"):
            noise_shares.parse(CASE.replace("onoise_total = ", "onoise_totalx = "))
        with self.assertRaises(ValueError):
            noise_shares.parse("")

    def test_device_in_no_group(self):
        text = CASE.replace("xdut.xrq1.xha1", "xdut.xnew.xha1")
        with self.assertRaisesRegex(ValueError, "in no group"):
            noise_shares.budget(noise_shares.parse(text)[2])


class Folder(unittest.TestCase):
    def folder(self, band=True):
        tmp = tempfile.TemporaryDirectory()
        self.addCleanup(tmp.cleanup)
        path = Path(tmp.name)
        (path / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n")
        (path / "run.log").write_text(LOG)
        if band:
            (path / "noise_band_q4_1mhz").write_text(CASE)
        return path

    def run_main(self, path):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = noise_shares.main([str(path)])
        return status, out.getvalue(), err.getvalue()

    def test_report(self):
        status, out, _ = self.run_main(self.folder())
        self.assertEqual(status, 0)
        self.assertIn("### q4_1mhz: tt, 1.8 V, 27 C, vctl 0.8043 V, f0 0.9998 MHz, band 0.8819 to 1.1337 MHz", out)
        self.assertIn("| VCCS A fold: NMOS units, degeneration (xrn) | 1 | 45.0 |", out)

    def test_missing_band_file_fails(self):
        status, out, err = self.run_main(self.folder(band=False))
        self.assertEqual(status, 1)
        self.assertIn("noise_band_q4_1mhz", err)

    def test_band_integral_against_the_bench(self):
        path = self.folder()
        (path / "run.log").write_text(LOG.replace("output 2E-11 V^2", "output 4E-11 V^2"))
        self.assertEqual(self.run_main(path)[0], 1)


if __name__ == "__main__":
    unittest.main()
