"""Figures of the aperture bench: where the code changes for rising and falling inputs."""

import argparse
import os
import sys

import numpy as np

from . import backend
from .conversions import ConversionError, extract
from .rawfile import RawFileError, read_raw
from .waveform import WaveformError

REDUNDANCY = backend.REFERENCE / backend.STAGE_GAIN / 2


class ApertureError(ValueError):
    pass


def array_samples(conv):
    """The input as the array took it: the held residue referred back through the stage."""
    return (conv.held + conv.code * backend.REFERENCE) / backend.STAGE_GAIN


def change_point(samples, decided):
    """Midpoint between the last sample before and the first after the one change of a decision.

    The samples must move monotonically; exactly one change is allowed.
    """
    samples = np.asarray(samples, dtype=float)
    decided = np.asarray(decided, dtype=bool)
    steps = np.diff(samples)
    if samples.size < 3 or not (np.all(steps > 0) or np.all(steps < 0)):
        raise ApertureError("the samples do not move monotonically")
    changes = np.nonzero(decided[1:] != decided[:-1])[0]
    if changes.size != 1:
        raise ApertureError(f"{changes.size} changes of the decision, expected one")
    index = changes[0]
    return (samples[index] + samples[index + 1]) / 2, abs(samples[index + 1] - samples[index])


def figures(raw, warmup):
    conv = extract(raw, warmup)
    samples = array_samples(conv)
    thresholds = backend.thresholds()
    rising = slice(0, None, 2)
    falling = slice(1, None, 2)
    rise, rise_step = change_point(samples[rising], conv.decisions[rising, 7])
    fall, fall_step = change_point(samples[falling], conv.decisions[falling, 6])
    rise_error = rise - thresholds[7]
    fall_error = fall - thresholds[6]
    worst = max(abs(rise_error), abs(fall_error))
    return {
        "threshold_rise_error_mv": rise_error * 1e3,
        "threshold_fall_error_mv": fall_error * 1e3,
        "aperture_error_mv": worst * 1e3,
        "search_step_mv": max(rise_step, fall_step) * 1e3,
        "range_margin_mv": (REDUNDANCY - worst) * 1e3,
        "residue_max_mv": float(np.max(np.abs(conv.held))) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", nargs="?", default=None)
    parser.add_argument("--warmup", type=int, default=2)
    args = parser.parse_args(argv)
    path = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "aperture.raw")
    try:
        result = figures(read_raw(path), args.warmup)
    except (OSError, RawFileError, ConversionError, WaveformError, ValueError) as error:
        print(f"aperture post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
