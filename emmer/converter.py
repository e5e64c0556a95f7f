"""The 10-bit converter made of the stage model and the ideal back end: linearity and spectrum."""

import argparse
import glob
import os
import sys

import numpy as np

from . import backend, model

CODES = 2**backend.BITS
SEED = 20261222
FULL_SCALE_SINE = backend.FULL_SCALE / 2 - backend.LSB
# the ramp runs this far past both ends, so that an offset of a few LSB still reaches the end codes
RAMP_MARGIN_LSB = 16


def convert(p, vin, rng=None, held=None):
    """10-bit output codes; held is the array's sample where it differs from the comparators'
    input, and with rng the stage's input-referred noise is added to each sample."""
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    noise = None
    if rng is not None:
        noise = rng.normal(0.0, model.noise_v(p), vin.shape)
    return backend.output_code(model.stage_code(p, vin), model.residue(p, vin, noise, held))


def linearity(p, points_per_lsb=64):
    """DNL and INL of codes 1 to 1022 from a dense noiseless ramp.

    A code's lower transition is the first ramp input at which the output reaches it, so a stage
    transition that steps the output back counts as one wide code.
    """
    count = (CODES + 2 * RAMP_MARGIN_LSB) * points_per_lsb
    step = backend.LSB / points_per_lsb
    vin = -backend.FULL_SCALE / 2 - RAMP_MARGIN_LSB * backend.LSB + (np.arange(count) + 0.5) * step
    reached = np.maximum.accumulate(convert(p, vin))
    if reached[0] != 0 or reached[-1] != CODES - 1:
        raise ValueError("the ramp does not reach both end codes")
    widths = np.bincount(reached, minlength=CODES)[1:-1] * step / backend.LSB
    dnl = widths / np.mean(widths) - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)))[:-1]
    return dnl, inl


def coherent_cycles(points):
    """The largest prime count of sine cycles below points / 2."""
    for cycles in range(points // 2 - 1, 2, -1):
        if all(cycles % factor for factor in range(2, int(cycles**0.5) + 1)):
            return cycles
    raise ValueError("no prime cycle count")


def sine(points, cycles, amplitude, phase):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points + phase)


def sine_input(points, amplitude=None, phase=0.3):
    cycles = coherent_cycles(points)
    if amplitude is None:
        amplitude = FULL_SCALE_SINE
    return sine(points, cycles, amplitude, phase), cycles


def spectrum_figures(codes, cycles):
    """SNDR and SFDR in dB of a coherent record of codes, whose sine sits in bin cycles."""
    codes = np.asarray(codes, dtype=float)
    points = codes.size
    if points < 16 or points & (points - 1):
        raise ValueError("the record length must be a power of two")
    if not 0 < cycles < points // 2:
        raise ValueError("the sine's bin must lie between dc and Nyquist")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:-1] *= 2
    signal = power[cycles]
    others = np.delete(power[1:], cycles - 1)
    if signal <= 0 or others.sum() <= 0:
        raise ValueError("no signal or no noise in the record")
    return 10 * np.log10(signal / others.sum()), 10 * np.log10(signal / others.max())


def sine_record(p, points=4096, seed=SEED, phase=0.3):
    """Codes of a coherent full-scale near-Nyquist sine with seeded noise, and its bin."""
    vin, cycles = sine_input(points, phase=phase)
    amplitude, shift = model.tracked_sine(p, FULL_SCALE_SINE, sine_frequency(points, cycles), phase)
    held = sine(points, cycles, amplitude, shift)
    return convert(p, vin, np.random.default_rng(seed), held), cycles


def dynamic_figures(p, points=4096, seed=SEED, phase=0.3):
    return spectrum_figures(*sine_record(p, points, seed, phase))


def sine_frequency(points, cycles):
    return cycles / points * backend.SAMPLE_RATE


def figures(p, points=4096, points_per_lsb=256, seed=SEED):
    dnl, inl = linearity(p, points_per_lsb)
    sndr, sfdr = dynamic_figures(p, points, seed)
    return {
        "sndr_db": sndr,
        "sfdr_db": sfdr,
        "dnl_lsb": backend.worst_abs(dnl),
        "inl_lsb": backend.worst_abs(inl),
        "gain_error_pct": 100 * model.gain_error(p),
        "gain_dnl_lsb": abs(model.gain_error(p)) * backend.REFERENCE / backend.STAGE_GAIN / backend.LSB,
        "tracking_error_mv": 1e3 * model.tracking_error(
            p, FULL_SCALE_SINE, sine_frequency(points, coherent_cycles(points))),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="long records of the model from its parameters")
    parser.add_argument("parameters", nargs="+", help="model_parameters.json files or folders")
    parser.add_argument("--points", type=int, default=2**16)
    parser.add_argument("--points-per-lsb", type=int, default=256)
    args = parser.parse_args(argv)
    paths = []
    for name in args.parameters:
        if os.path.isdir(name):
            paths += sorted(glob.glob(os.path.join(name, "**", "model_parameters.json"), recursive=True))
        else:
            paths.append(name)
    if not paths:
        print("converter: no parameter files", file=sys.stderr)
        return 1
    status = 0
    print("parameters  sndr_db  sfdr_db  dnl_lsb  inl_lsb  gain_error_pct  gain_dnl_lsb  tracking_error_mv")
    for path in paths:
        try:
            result = figures(model.read_parameters(path), args.points, args.points_per_lsb)
        except (OSError, ValueError) as error:
            print(f"converter: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{path}  " + "  ".join(f"{value:.4f}" for value in result.values()))
    return status


if __name__ == "__main__":
    sys.exit(main())
