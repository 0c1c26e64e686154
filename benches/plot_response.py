"""Plot tuned responses written by benches/response.sp (wrdata: frequency, real, imaginary).

usage: plot_response.py OUT.png RUN_FOLDER [RUN_FOLDER ...]
Each RUN_FOLDER holds response_1m.txt and response_2m.txt (and response_q8.txt, the Q 8 mode); its name (the
corner) labels the curves.
Exits non-zero if a folder has neither file or a file cannot be read.
"""

import sys
from pathlib import Path

import numpy as np


def read(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 3 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected finite columns frequency, real, imaginary")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    for folder in map(Path, argv[2:]):
        files = [folder / name for name in ("response_1m.txt", "response_2m.txt", "response_q8.txt") if (folder / name).exists()]
        if not files:
            print(f"{folder}: no response file", file=sys.stderr)
            return 1
        for path in files:
            frequency, gain = read(path)
            axis.semilogx(frequency / 1e6, 20 * np.log10(np.abs(gain)), lw=1, label=f"{folder.name} {path.stem[-2:]}")
    ticks = [0.3, 0.5, 1, 2, 3, 5, 8]
    axis.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("vout / vin (dB)")
    axis.set_ylim(-40, 5)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8, ncol=2)
    fig.tight_layout()
    fig.savefig(argv[1], dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
