"""IM3 and IM2 of the two-tone transient of benches/im3.sp.

Reads time and v(vout) as written by ngspice's wrdata (one header line of names allowed),
resamples the record onto a uniform 2 ns grid by linear interpolation, and takes one DFT
over exactly the whole record. The tones (1.95 and 2.05 MHz), the third-order products
2 f1 - f2 = 1.85 MHz and 2 f2 - f1 = 2.15 MHz, and the second-order ones f2 - f1 = 100 kHz,
2 f1 = 3.9 MHz, f1 + f2 = 4.0 MHz and 2 f2 = 4.1 MHz all have whole periods in 20 us (1/50 kHz,
the period they share), so a record of whole 20 us periods puts each on its own bin with no
leakage, and no window is used.

Prints im3_dbc = the larger third-order product over the smaller tone, and im2_dbc = the
largest second-order product over the smaller tone, both in dB at the output. The Tsividis
connection of every resistor cancels even orders, so im2_dbc is the figure that sees it fail.
Exits 1, printing no figure, on a missing, empty or garbled file, a NaN, or a record that is
not a whole number of 20 us periods. A file im3_untuned.txt beside the record means the deck
found no tuning and printed the failing figures itself: then it prints a note and exits 0.

Usage: python3 benches/im3.py [FILE]   (default: $SIGNOFF_DIR/im3_vout.txt)
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import BadRecord, read as read_record, window  # noqa: E402

F1, F2 = 1.95e6, 2.05e6
F_LO, F_HI = 2 * F1 - F2, 2 * F2 - F1
# second order: difference, the tones' own second harmonics and their sum
SECOND = {"d2": F2 - F1, "h21": 2 * F1, "s2": F1 + F2, "h22": 2 * F2}
T_REP = 20e-6            # 1/50 kHz: whole periods of every tone and product
STEP = 2e-9              # resampling grid, the transient's largest step
SLACK = 5e-9             # the record may miss whole periods by this much
LEAST_POINTS = 1000


def read(path):
    """Times and values of a two-column wrdata file."""
    data = read_record(path, 2, LEAST_POINTS)
    return data[:, 0], data[:, 1]


def spectrum(time, value):
    """Amplitudes (V peak) at F1, F2, F_LO, F_HI and the second-order products over the whole record."""
    samples, count, length = window(time, value, T_REP, STEP, SLACK)
    transform = np.fft.rfft(samples - samples.mean())
    amplitude = {}
    for name, frequency in (("f1", F1), ("f2", F2), ("lo", F_LO), ("hi", F_HI), *SECOND.items()):
        index = frequency * length
        if abs(index - round(index)) > 1e-6:
            raise BadRecord(f"{frequency / 1e6:g} MHz has no whole number of periods in the record")
        amplitude[name] = 2 * abs(transform[int(round(index))]) / count
    return amplitude


def dbc(amplitude, products):
    """The largest of the products over the smaller tone, in dB."""
    tone = min(amplitude["f1"], amplitude["f2"])
    product = max(amplitude[key] for key in products)
    if not tone > 0 or not math.isfinite(tone):
        raise BadRecord("no tone in the record")
    return 20 * math.log10(max(product, 1e-30) / tone)


def im3_dbc(amplitude):
    return dbc(amplitude, ("lo", "hi"))


def im2_dbc(amplitude):
    return dbc(amplitude, SECOND)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "im3_vout.txt")
    if len(argv) < 2 and os.path.exists(os.path.join(folder, "im3_untuned.txt")):
        print("im3: the deck found no tuning, so its failing figure stands")
        return 0
    try:
        amplitude = spectrum(*read(path))
        third = im3_dbc(amplitude)
        second = im2_dbc(amplitude)
    except BadRecord as error:
        print(f"im3.py: {error}", file=sys.stderr)
        return 1
    tone = min(amplitude["f1"], amplitude["f2"])
    level = {key: 20 * math.log10(max(value, 1e-30) / tone) for key, value in amplitude.items()}
    print("im3: tones {:.3f} and {:.3f} mV peak, products at 1.85 and 2.15 MHz {:.1f} and {:.1f} dBc".format(
        amplitude["f1"] * 1e3, amplitude["f2"] * 1e3, level["lo"], level["hi"]))
    print("im2: products at 0.1, 3.9, 4.0 and 4.1 MHz {:.1f}, {:.1f}, {:.1f} and {:.1f} dBc".format(
        *(level[key] for key in SECOND)))
    print(f"im3_dbc = {third:.3f}")
    print(f"im2_dbc = {second:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
