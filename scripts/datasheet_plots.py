"""Datasheet curves from a sign-off run's folders, written as small PNGs into doc/."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from emmer import backend  # noqa: E402
from emmer.conversions import ConversionError, extract  # noqa: E402
from emmer.rawfile import RawFileError, read_raw  # noqa: E402
from emmer.waveform import WaveformError  # noqa: E402

TYPICAL = "tt_1p20V_27C"
SIZE = (5.0, 3.2)
DPI = 100


class PlotError(ValueError):
    pass


def run_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"no run folder {folder}")
    return folder


def read_loop(path):
    """Frequency, loop gain magnitude and phase in degrees from stability's wrdata file."""
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != 4 or table.shape[0] < 10:
        raise PlotError(f"{path}: expected four columns of frequency, gain, frequency, phase")
    if not np.allclose(table[:, 0], table[:, 2]):
        raise PlotError(f"{path}: the gain and phase columns are on different frequencies")
    return table[:, 0], table[:, 1], table[:, 3]


def plot_loop(run, out):
    frequency, gain, phase = read_loop(
        os.path.join(run_folder(run, "stability", TYPICAL), "stability_loop.txt"))
    figure, left = plt.subplots(figsize=SIZE)
    left.semilogx(frequency, 20 * np.log10(gain), color="tab:blue")
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("loop gain (dB)", color="tab:blue")
    left.axhline(0, color="grey", linewidth=0.5)
    right = left.twinx()
    right.semilogx(frequency, phase, color="tab:red")
    right.set_ylabel("loop phase (deg)", color="tab:red")
    right.set_ylim(-200, 20)
    left.set_title("amplify-phase differential loop, tt_1p20V_27C")
    left.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_residue(run, out):
    folder = run_folder(run, "convert", TYPICAL)
    try:
        conv = extract(read_raw(os.path.join(folder, "convert.raw")), warmup=2)
    except (OSError, RawFileError, ConversionError, WaveformError) as error:
        raise PlotError(f"convert at {TYPICAL}: {error}") from error
    vin = np.linspace(-0.5, 0.5, 2001)
    ideal_code = np.clip(np.searchsorted(backend.thresholds(), vin) - 7, -7, 7)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(vin, backend.ideal_residue(vin, ideal_code), color="grey", linewidth=0.8,
              label="ideal, nominal thresholds")
    axes.plot(conv.vin, conv.held, "o", color="tab:blue", markersize=3,
              label="held residue, transistors")
    axes.axhline(backend.RESIDUE_RANGE, color="tab:red", linewidth=0.5)
    axes.axhline(-backend.RESIDUE_RANGE, color="tab:red", linewidth=0.5)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("differential residue (V)")
    axes.set_title("residue against input, tt_1p20V_27C")
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


PLOTS = {
    "residue.png": plot_residue,
    "loop_gain.png": plot_loop,
}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", default="build/signoff/stage")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    failed = False
    for name, plot in PLOTS.items():
        try:
            plot(args.run, os.path.join(args.out, name))
        except PlotError as error:
            print(f"datasheet plots: {name}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
