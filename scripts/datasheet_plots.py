"""Datasheet curves from a sign-off run's folders, written as small PNGs into doc/."""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from emmer import backend, converter, model  # noqa: E402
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


def worst_model_corner(run):
    """The corner of the lowest model SNDR in the run's values, and its parameters."""
    path = os.path.join(run, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.DictReader(handle) if row["row"] == "sndr"]
        worst = min(rows, key=lambda row: float(row["value"]))
    except (OSError, KeyError, ValueError) as error:
        raise PlotError(f"{path}: no model SNDR ({error})") from error
    corner = worst["where"].split()[0]
    folder = run_folder(run, "model", corner)
    try:
        return corner, model.read_parameters(os.path.join(folder, "model_parameters.json"))
    except (OSError, model.ParameterError) as error:
        raise PlotError(f"model at {corner}: {error}") from error


def plot_linearity(run, out):
    corner, parameters = worst_model_corner(run)
    dnl, inl = converter.linearity(parameters)
    codes = np.arange(1, dnl.size + 1)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    upper.plot(codes, dnl, linewidth=0.6, color="tab:blue")
    upper.set_ylabel("DNL (LSB)")
    lower.plot(codes, inl, linewidth=0.6, color="tab:red")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("output code")
    upper.set_title(f"10-bit linearity from the model, {corner}")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_spectrum(run, out):
    corner, parameters = worst_model_corner(run)
    points = 4096
    codes, cycles = converter.sine_record(parameters, points)
    sndr, sfdr = converter.spectrum_figures(codes, cycles)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-30)
    frequency = np.arange(power.size) / points * backend.SAMPLE_RATE / 1e6
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency, power_db, linewidth=0.5, color="tab:blue")
    axes.set_ylim(-130, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"near-Nyquist sine from the model, {corner}\n"
                   f"SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB, {points} points", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


PLOTS = {
    "residue.png": plot_residue,
    "loop_gain.png": plot_loop,
    "model_linearity.png": plot_linearity,
    "model_spectrum.png": plot_spectrum,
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
