"""Tests of the bias block bench's figures, in ngspice: benches/dc_bias.sp runs as it is on stand-ins for the
kit's devices (tests/cases/kit_standin.sp) and for the bias cell (tests/cases/bias_standin.sp), whose
currents, tuning deviation, margins, line poles, line noise and start-up have closed forms."""

import math
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from spicerun import FAILED  # noqa: E402

BENCH = ROOT / "benches" / "dc_bias.sp"
KIT = ROOT / "tests" / "cases" / "kit_standin.sp"
CELL = ROOT / "tests" / "cases" / "bias_standin.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
NAMES = ("itune_dev_07_pct", "itune_dev_09_pct", "itune_dev_11_pct", "itune_dev_13_pct", "iref_ua", "iref_p_ua",
         "idd_ua", "ibeta_ua", "istart_na", "itune_03_ua", "itune_09_ua", "itune_15_ua", "itune_dmin_ua",
         "ivctl_ua", "margin_mv", "iconv_15_ua", "pole_nb_khz", "pole_pb_khz", "noise_nb_nv", "noise_pb_nv",
         "startup_1us_ua", "startup_100us_ua", "settle_1us_us")
VDD = 1.8
KP_N = 100e-6           # stand-in nfet_01v8: Id = KP/2 (W/L) (Vgs - 0.4)^2 (1 + 0.01 Vds)
KP_P = 50e-6            # stand-in pfets: the same law with KP = 50 uA/V^2 and |Vt| = 0.4 V
RS = 10e3               # the stand-in's noiseless source resistance behind each core node
KT = 1.380649e-23 * (27 + 273.15)
DIVIDE = 500e3 / 510e3  # vctl = the source's value through 10 kOhm into the stand-in's 500 kOhm
STANDIN = {"VNB": 0.7, "VTN": 0.5, "S": 0.2, "RF": 100e3, "CF": 20e-12}


def run(mismatch=0, cell=None, **params):
    """The bench's figures and its log; RuntimeError if ngspice fails or a figure is missing."""
    kit = re.sub(r"^\.param MC_MM_SWITCH = \S+$", f".param MC_MM_SWITCH = {mismatch}", KIT.read_text(), flags=re.M)
    cell = cell if cell is not None else CELL.read_text()
    for name, value in params.items():
        cell, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value:g}", cell, flags=re.M)
        assert count == 1, name
    deck = f"* dc_bias bench on stand-ins\n.param vdd = {VDD}\n" + kit + cell + BENCH.read_text()
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "run.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout) if name in NAMES}
    if done.returncode or set(figures) != set(NAMES) or FAILED.search(log):
        raise RuntimeError(f"ngspice exited {done.returncode}:\n{log[-3000:]}")
    return figures


def itune_ua(vsrc, vtn=STANDIN["VTN"], s=STANDIN["S"], dnt=0.0, s2=0.0):
    """Four stand-in nfet units (W/L = 1) at Vds = 0.8 V on nt = VTN + S vctl + S2 vctl^2 + dnt."""
    vctl = vsrc * DIVIDE
    return 4 * KP_N / 2 * (vtn + s * vctl + s2 * vctl ** 2 + dnt - 0.4) ** 2 * (1 + 0.01 * 0.8) * 1e6


def least_rise(**curve):
    """(least rise over the bench's 10 mV steps of vsrc from 0.3 to 1.5 V, the step's lower vsrc)."""
    points = [0.3 + 0.01 * k for k in range(121)]
    return min((itune_ua(b, **curve) - itune_ua(a, **curve), a) for a, b in zip(points, points[1:]))


def line_time_constant(r):
    """A line's filter as the bench sees it from the stand-in's source: (RS + r) onto CF and 3 pF."""
    return (RS + r) * (STANDIN["CF"] + 3e-12)


def line_level(t, level, tau, tf):
    """A source rising as level (1 - exp(-t/tau)) through a first-order low-pass of time constant tf."""
    return level * (1 - (tau * math.exp(-t / tau) - tf * math.exp(-t / tf)) / (tau - tf))


def settle_time(level, tau, tf=0.0):
    """Time at which a unit's square-law current, its gate rising as level (1 - exp(-t/tau)) through a
    low-pass of time constant tf, reaches 0.99 of its end value (bisection; the rise is monotonic)."""
    target = 0.4 + (level - 0.4) * math.sqrt(0.99)
    lo, hi = 0.0, 200 * tau
    for _ in range(100):
        mid = (lo + hi) / 2
        gate = line_level(mid, level, tau, tf) if tf else level * (1 - math.exp(-mid / tau))
        lo, hi = (mid, hi) if gate < target else (lo, mid)
    return (lo + hi) / 2


class Currents(unittest.TestCase):
    def test_reference_and_tuning_curve(self):
        figures = run()
        iref = KP_N / 2 * (STANDIN["VNB"] - 0.4) ** 2 * (1 + 0.01 * 0.4) * 1e6
        self.assertAlmostEqual(figures["iref_ua"], iref, delta=0.002 * iref)
        for name, vsrc in (("itune_03_ua", 0.3), ("itune_09_ua", 0.9), ("itune_15_ua", 1.5)):
            self.assertAlmostEqual(figures[name], itune_ua(vsrc), delta=0.002 * itune_ua(vsrc), msg=name)
        self.assertAlmostEqual(figures["ivctl_ua"], 1.5 / 510e3 * 1e6, delta=0.002)

    def test_least_rise_of_the_tuning_curve(self):
        # the square law rises least at its foot; a curve that flattens rises least at its top end
        for curve, where in (({}, 0.3), ({"s2": -0.065}, 1.49)):
            rise, at = least_rise(**curve)
            self.assertAlmostEqual(at, where, places=6)
            figures = run(**{name.upper(): value for name, value in curve.items()})
            self.assertAlmostEqual(figures["itune_dmin_ua"], rise, delta=0.002, msg=curve)

    def test_falling_curve_gives_a_negative_least_rise(self):
        # a falling square law falls fastest at the sweep's start, where its gate is highest
        curve = {"vtn": 0.8, "s": -0.1}
        rise, at = least_rise(**curve)
        self.assertAlmostEqual(at, 0.3, places=6)
        figures = run(S=-0.1, VTN=0.8)
        self.assertAlmostEqual(figures["itune_dmin_ua"], rise, delta=0.002)
        self.assertLess(figures["itune_dmin_ua"], 0)

    def test_supply_start_up_and_converter_currents(self):
        # pb probe: the lvt unit (W/L = 4) at Vsg = VSP; start-up pull-up: W/L = 1 at Vsg = 0.5 V, 1.8 V
        # across; converter at 1.5 V: the four xm5 units (Vsg 0.6 V, 1.8 V across) twice, plus vctl's
        # 1.5 V / 510 kOhm; an extra 20 uA drawn from vdd raises the supply and the beta multiplier's
        # share by 20 uA and leaves the converter alone
        base, more = run(), run(IDD=20e-6)
        iref_p = KP_P / 2 * 4 * (0.7 - 0.4) ** 2 * (1 + 0.01 * 0.4) * 1e6
        self.assertAlmostEqual(base["iref_p_ua"], iref_p, delta=0.002 * iref_p)
        istart = KP_P / 2 * (0.5 - 0.4) ** 2 * (1 + 0.01 * VDD) * 1e9
        self.assertAlmostEqual(base["istart_na"], istart, delta=0.002 * istart)
        iconv = 2 * 4 * KP_P / 2 * (0.6 - 0.4) ** 2 * (1 + 0.01 * VDD) * 1e6 + 1.5 / 510e3 * 1e6
        self.assertAlmostEqual(base["iconv_15_ua"], iconv, delta=0.002 * iconv)
        self.assertAlmostEqual(more["iconv_15_ua"], iconv, delta=0.002 * iconv)
        self.assertAlmostEqual(more["idd_ua"] - base["idd_ua"], 20, delta=0.01)
        self.assertAlmostEqual(more["ibeta_ua"] - base["ibeta_ua"], 20, delta=0.01)


class Mismatch(unittest.TestCase):
    def test_nominal_run_deviates_by_nothing(self):
        figures = run(DNT=5e-3)
        for point in ("07", "09", "11", "13"):
            self.assertEqual(figures[f"itune_dev_{point}_pct"], 0)

    def test_deviation_of_a_sample_both_signs(self):
        for dnt in (2e-3, -3e-3):
            figures = run(mismatch=1, DNT=dnt)
            for point, vsrc in (("07", 0.7), ("09", 0.9), ("11", 1.1), ("13", 1.3)):
                dev = 100 * (itune_ua(vsrc, dnt=dnt) / itune_ua(vsrc) - 1)
                self.assertAlmostEqual(figures[f"itune_dev_{point}_pct"], dev, delta=0.01, msg=(dnt, point))


class Margin(unittest.TestCase):
    def test_least_margin_in_both_orders(self):
        for m1, m2 in ((0.3, 0.2), (0.2, 0.3)):
            figures = run(M1=m1, M2=m2)
            self.assertAlmostEqual(figures["margin_mv"], 200, delta=1)

    def test_missing_device_fails(self):
        # a cell without one of the devices the margin reads must void the run, not pass it
        cell = re.sub(r"^xm2a .*\n", "", CELL.read_text(), flags=re.M)
        with self.assertRaises(RuntimeError):
            run(cell=cell)


class Lines(unittest.TestCase):
    def test_poles_and_noise_of_each_line(self):
        # nb: RF onto CF and the bench's 3 pF; pb: RFP onto CFP and 3 pF; ten times apart, not swapped.
        # The pole is read from the core node, so RF alone sets it; the line's noise is RF's, through
        # RS + RF onto the capacitance (RS is the core node's own resistance, noiseless here). The pole
        # is the first point of the 50-a-decade sweep below -3 dB: at most 4.7 % above the true one.
        figures = run(RFP=10e3)
        for name, r in (("nb", 100e3), ("pb", 10e3)):
            c = STANDIN["CF"] + 3e-12
            pole = 1 / (2 * math.pi * r * c) / 1e3
            self.assertGreaterEqual(figures[f"pole_{name}_khz"], pole * 0.999, msg=name)
            self.assertLessEqual(figures[f"pole_{name}_khz"], pole * 1.048, msg=name)
            noise = math.sqrt(4 * KT * r) / abs(1 + 2j * math.pi * 1e6 * line_time_constant(r)) * 1e9
            self.assertAlmostEqual(figures[f"noise_{name}_nv"], noise, delta=0.01 * noise, msg=name)


class Startup(unittest.TestCase):
    def test_core_copies_after_the_ramps(self):
        # the core node rises with TAU = 4 us into the line filter, (RS + RF)(CF + 3 pF) = 2.5 us: the
        # 1 us copy is read at 21 us
        tau, tf = 4e-6, line_time_constant(STANDIN["RF"])
        figures = run(TAU=tau)
        nb = line_level(21e-6, STANDIN["VNB"], tau, tf)
        early = KP_N / 2 * (nb - 0.4) ** 2 * (1 + 0.01 * 0.4) * 1e6
        self.assertAlmostEqual(figures["startup_1us_ua"], early, delta=0.005 * early)
        late = KP_N / 2 * (STANDIN["VNB"] - 0.4) ** 2 * (1 + 0.01 * 0.4) * 1e6
        self.assertAlmostEqual(figures["startup_100us_ua"], late, delta=0.002 * late)

    def test_settling_is_the_later_of_the_two_copies(self):
        # nb lags its core node by the line filter, (RS + 1 kOhm) onto 23 pF = 0.25 us; nt is ideal
        nt_level = STANDIN["VTN"] + STANDIN["S"] * 0.9 * DIVIDE
        for tau, taut in ((8e-6, 3e-6), (3e-6, 8e-6)):
            figures = run(RF=1e3, TAU=tau, TAUT=taut)
            nb_time = settle_time(STANDIN["VNB"], tau, line_time_constant(1e3))
            later = max(nb_time, settle_time(nt_level, taut)) * 1e6 - 1
            self.assertAlmostEqual(figures["settle_1us_us"], later, delta=0.1, msg=(tau, taut))


if __name__ == "__main__":
    unittest.main()
