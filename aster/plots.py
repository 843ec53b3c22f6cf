import argparse
import sys
from pathlib import Path

import numpy as np

from aster.function import FREQUENCIES, MeasurementError, level, parse, resample, windows

BANDS = {"1g9": "1.9 GHz", "2g4": "2.4 GHz", "3g5": "3.5 GHz", "5g2": "5.2 GHz"}
CONFIG = "aster_bank"
CORNER = "tt"


def run_folder(root, bench):
    return Path(root, f"{CONFIG}.sim.{bench}", "spec", bench, CORNER)


def columns(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * count:
        raise MeasurementError(f"{path}: {data.shape[1]} columns, expected {2 * count}")
    if data.shape[0] < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def figure(pyplot, caption):
    plot, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    plot.text(0.01, 0.01, caption, fontsize=7, color="0.35")
    return plot, axes


def s_parameters(pyplot, root, caption, out):
    plot, axes = figure(pyplot, caption)
    for band, label in BANDS.items():
        frequency, (s21, s11, s22) = columns(run_folder(root, f"band_{band}") / f"band_{band}_sp.dat", 3)
        line, = axes.plot(frequency / 1e9, s21, label=f"S21, {label} state")
        axes.plot(frequency / 1e9, s11, color=line.get_color(), linestyle="--")
        axes.plot(frequency / 1e9, s22, color=line.get_color(), linestyle=":")
    axes.axhline(10, color="0.5", linewidth=0.8)
    axes.axhline(-10, color="0.5", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S21 solid, S11 dashed, S22 dotted (dB)")
    axes.set_ylim(-40, 30)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    plot.tight_layout(rect=(0, 0.04, 1, 1))
    plot.savefig(out / "s_parameters.png")


def noise_figure(pyplot, root, caption, out):
    plot, axes = figure(pyplot, caption)
    for band, label in BANDS.items():
        frequency, (nf,) = columns(run_folder(root, f"band_{band}") / f"band_{band}_nf.dat", 1)
        axes.plot(frequency / 1e9, nf, label=f"{label} state")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.set_ylim(0, 8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    plot.tight_layout(rect=(0, 0.04, 1, 1))
    plot.savefig(out / "noise_figure.png")


def gain_steps(pyplot, root, caption, out):
    plot, axes = figure(pyplot, caption)
    for step in (0, 6, 12, 18):
        frequency, (s21,) = columns(run_folder(root, "gain_steps") / f"gain_steps_5g2_{step}db.dat", 1)
        axes.plot(frequency / 1e9, s21, label=f"{step} dB step")
    axes.axvline(5.2, color="0.5", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S21 of the 5.2 GHz state (dB)")
    axes.set_ylim(-40, 20)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    plot.tight_layout(rect=(0, 0.04, 1, 1))
    plot.savefig(out / "gain_steps.png")


def test_out(pyplot, record, caption, out):
    time, nodes = record
    # every 20th point is enough for a 2.6 us record at 6.4 inches
    keep = slice(None, None, 20)
    plot, axes = figure(pyplot, caption)
    axes.plot(time[keep] * 1e9, nodes["test_out"][keep] * 1e3, linewidth=0.8, label="TEST_OUT")
    gate = nodes["gate"][keep] > 0.5
    low, high = np.min(nodes["test_out"]) * 1e3, np.max(nodes["test_out"]) * 1e3
    axes.fill_between(time[keep] * 1e9, low, high, where=gate, color="0.9", label="tone on")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("TEST_OUT (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    plot.tight_layout(rect=(0, 0.04, 1, 1))
    plot.savefig(out / "test_out.png")


def detector_levels(record):
    time, nodes = record
    grid, values = resample(time, nodes["test_out"])
    for window in windows(time, nodes["step"], nodes["rst_n"], nodes["gate"]):
        off = level(grid, values, window.off_end) * 1e3
        on = level(grid, values, window.tone_end) * 1e3
        print(f"dwell {window.index}, {FREQUENCIES[window.band] / 1e9:.1f} GHz: "
              f"tone off {off:.1f} mV, tone on {on:.1f} mV")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m aster.plots",
        description="Draw the datasheet's curves from signoff sim runs at the typical corner.")
    parser.add_argument("root", help="folder that holds signoff's sim runs, normally build/signoff")
    parser.add_argument("--run", required=True, help="name of the run, printed under each plot")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    caption = f"signoff sim at tt, drawn blocks extracted, {args.run}"
    out = Path(args.out)
    try:
        s_parameters(pyplot, args.root, caption, out)
        noise_figure(pyplot, args.root, caption, out)
        gain_steps(pyplot, args.root, caption, out)
        # the function record is some 200,000 rows, so it is read once for both uses
        record = parse(run_folder(args.root, "function") / "function.dat")
        test_out(pyplot, record, caption, out)
        detector_levels(record)
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
