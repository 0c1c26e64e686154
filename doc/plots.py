"""The datasheet's plots, from the run folders of the response, ac, im3 and tuning benches.

The PNGs in doc/ (response.png, tuning.png, noise.png, spectrum.png) are generated: `make plots` runs the
benches and then this script; doc/gic_layout.png comes from layout/plot.py.

usage: plots.py TT_RUN TUNING_RUN OUT_FOLDER
  TT_RUN      signoff sim's --out folder of the response, ac and im3 benches at tt
              (spec/response/tt/response_{1m,2m,q8}.txt, spec/ac/tt/noise_q4_{1,2}mhz.txt,
              spec/im3/tt/im3_vout.txt)
  TUNING_RUN  signoff sim's --out folder of the tuning bench (spec/tuning/CORNER/tuning_{1m,2m}.txt)
Exits non-zero, naming the file, if a record is missing or cannot be read.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from wrdata import BadRecord, read as read_record, window  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6, 4)            # inches at 100 dpi: 600 x 400 px
F1, F2 = 1.95e6, 2.05e6  # benches/im3.sp's tones
T_REP, STEP, SLACK = 20e-6, 2e-9, 5e-9


def response(path):
    """Frequency and complex gain of a wrdata record of benches/response.sp."""
    data = read_record(path, 3, 100)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def table(path):
    """Columns by name of a text table with a line of names (benches/tuning.sp, ac.sp's noise files)."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BadRecord(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise BadRecord(f"{path}: {len(lines)} lines")
    try:
        data = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise BadRecord(f"{path}: a data line is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(lines[0]) or not np.all(np.isfinite(data)):
        raise BadRecord(f"{path}: expected {len(lines[0])} finite columns")
    return {name: data[:, index] for index, name in enumerate(lines[0])}


def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def mhz_axis(axis, ticks):
    import matplotlib.ticker
    axis.set_xscale("log")
    axis.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("frequency (MHz)")
    axis.grid(True, which="both", lw=0.3)


def save(plt, fig, path):
    """The figure as a PNG of 64 colours (a third of the size of matplotlib's full-colour file)."""
    import io
    from PIL import Image
    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=100)
    plt.close(fig)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").convert("P", palette=Image.Palette.ADAPTIVE, colors=64).save(path, optimize=True)
    print(f"plots: {path}, {Path(path).stat().st_size // 1024} kB")


def plot_response(plt, folder, out):
    fig, axis = plt.subplots(figsize=SIZE)
    for name, label in (("response_1m.txt", "1 MHz range, Q 4"), ("response_2m.txt", "2 MHz range, Q 4"),
                        ("response_q8.txt", "2 MHz range, Q 8 (qsel = 1)")):
        frequency, gain = response(folder / name)
        axis.plot(frequency / 1e6, 20 * np.log10(np.abs(gain)), lw=1.2, label=label)
    mhz_axis(axis, [0.3, 0.5, 1, 2, 3, 5, 8])
    axis.set_ylabel("vout / vin (dB)")
    axis.set_ylim(-35, 5)
    axis.set_title("Tuned response, tt (1.8 V, 27 C), extracted core", fontsize=10)
    axis.legend(fontsize=8)
    save(plt, fig, out)


def plot_tuning(plt, folder, out):
    corners = [corner for corner in CORNERS if (folder / corner).is_dir()]
    extra = sorted(path.name for path in folder.iterdir() if path.is_dir() and path.name not in CORNERS)
    if not corners:
        raise BadRecord(f"{folder}: no corner's run folder")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    for corner in corners + extra:
        for key, style in (("1m", "-"), ("2m", "--")):
            columns = table(folder / corner / f"tuning_{key}.txt")
            measured = columns["f0_hz"] > 0
            vctl = columns["vctl_v"][measured]
            label = corner if key == "1m" else None
            top.plot(vctl, columns["f0_hz"][measured] / 1e6, style, color=COLOURS.get(corner), lw=1.2, marker=".",
                     ms=3, label=label)
            bottom.plot(vctl, columns["q"][measured], style, color=COLOURS.get(corner), lw=1, marker=".", ms=3)
    for target in (1, 2):
        top.axhline(target, color="grey", lw=0.6, ls=":")
    top.set_ylabel("f0 (MHz)")
    top.set_title("f0 and Q against vctl, extracted core: 1 MHz range solid, 2 MHz range dashed", fontsize=9)
    top.legend(fontsize=7, ncol=5, loc="upper left")
    bottom.set_ylabel("Q")
    bottom.set_xlabel("vctl (V)")
    for axis in (top, bottom):
        axis.grid(True, lw=0.3)
    save(plt, fig, out)


def plot_noise(plt, folder, out):
    fig, axis = plt.subplots(figsize=SIZE)
    for tag, label, colour in (("q4_1mhz", "1 MHz range", "tab:blue"), ("q4_2mhz", "2 MHz range", "tab:orange")):
        columns = table(folder / f"noise_{tag}.txt")
        frequency = columns["frequency"] / 1e6
        axis.plot(frequency, columns["onoise_spectrum"] * 1e9, "-", color=colour, lw=1.2, label=f"{label}, at vout")
        axis.plot(frequency, columns["inoise_spectrum"] * 1e9, "--", color=colour, lw=1,
                  label=f"{label}, input-referred")
    mhz_axis(axis, [0.3, 0.5, 1, 2, 3, 5, 8])
    axis.set_yscale("log")
    axis.set_ylim(5, 2000)
    axis.set_ylabel("noise density (nV/rtHz)")
    axis.set_title("Noise, tuned, Q 4, tt, extracted core (input-referred to the source)", fontsize=10)
    axis.legend(fontsize=8)
    save(plt, fig, out)


def plot_spectrum(plt, folder, out):
    data = read_record(folder / "im3_vout.txt", 2, 1000)
    samples, count, length = window(data[:, 0], data[:, 1], T_REP, STEP, SLACK)
    amplitude = 2 * np.abs(np.fft.rfft(samples - samples.mean())) / count
    frequency = np.arange(len(amplitude)) / length
    tone = min(amplitude[int(round(F1 * length))], amplitude[int(round(F2 * length))])
    level = 20 * np.log10(np.maximum(amplitude, 1e-30) / tone)
    shown = (frequency > 0) & (frequency <= 8e6)
    fig, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency[shown] / 1e6, level[shown], color="black", lw=0.7)
    marks = (("IM3 (2f1-f2, 2f2-f1)", (2 * F1 - F2, 2 * F2 - F1), "tab:red"),
             ("2nd order (f2-f1, 2f1, f1+f2, 2f2)", (F2 - F1, 2 * F1, F1 + F2, 2 * F2), "tab:blue"))
    for name, places, colour in marks:
        values = [level[int(round(place * length))] for place in places]
        axis.plot(np.array(places) / 1e6, values, "o", mfc="none", color=colour, ms=6,
                  label=f"{name}: " + ", ".join(f"{value:.0f}" for value in values) + " dBc")
    axis.set_xlim(0, 8)
    axis.set_ylim(-120, 10)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("vout, dB below one tone (dBc)")
    axis.set_title("Two 70 mV tones at 1.95 and 2.05 MHz; 2 MHz range, Q 4, tt, extracted core", fontsize=9)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8, loc="upper right")
    save(plt, fig, out)


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    tt, tuning, out = Path(argv[1]), Path(argv[2]), Path(argv[3])
    plt = figure()
    try:
        plot_response(plt, tt / "spec" / "response" / "tt", out / "response.png")
        plot_tuning(plt, tuning / "spec" / "tuning", out / "tuning.png")
        plot_noise(plt, tt / "spec" / "ac" / "tt", out / "noise.png")
        plot_spectrum(plt, tt / "spec" / "im3" / "tt", out / "spectrum.png")
    except (BadRecord, KeyError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
