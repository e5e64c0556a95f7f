"""Figures of the testmode bench: unit errors read by the test mode against those computed from the
extracted array's capacitances."""

import argparse
import os
import sys

import numpy as np

from . import backend
from .array_netlist import UNITS as ARRAY_UNITS, effective, read_array
from .conversions import ConversionError, extract, need, swing_level
from .post_array import read_caps
from .rawfile import RawFileError, read_raw
from .waveform import WaveformError, crossings, value_at

GAIN_TOLERANCE = 0.05
UNITS = 7
TEST_INPUTS = ["test"] + [f"tup{unit}" for unit in range(1, 9)] + [f"tdn{unit}" for unit in range(1, 9)]


class ReadingError(ValueError):
    pass


def read_names(path):
    with open(path) as handle:
        names = handle.read().lower().split()
    if len(names) != len(ARRAY_UNITS):
        raise ReadingError(f"{path}: {len(names)} unit names, expected {len(ARRAY_UNITS)}")
    return names


def unit_capacitances(array, names, values):
    """Each unit's capacitance, p1 to p8, pf, n1 to n8, nf: the device value read in the run under
    its name, with its bottom plate's extracted coupling to the summing nodes."""
    if len(names) != len(values) or len(set(names)) != len(names):
        raise ReadingError("the device names and values read in the run do not pair up")
    read = dict(zip(names, values))
    stray = sorted(set(read) - set(array.devices.values()))
    if stray:
        raise ReadingError(f"{', '.join(stray)} read in the run but no unit device in the netlist")
    device_f = {}
    for side, unit in ARRAY_UNITS:
        device = array.devices[(side, unit)]
        if device not in read:
            raise ReadingError(f"unit {side}{unit}, device {device}, was not read in the run")
        device_f[(side, unit)] = read[device]
    units = effective(array, device_f)
    return (np.array([device_f[key] for key in ARRAY_UNITS]),
            np.array([units[key] for key in ARRAY_UNITS]))


def computed_errors(caps):
    """Residue of unit k up against unit 8 down, k = 1..7: -(C_k - C_8)/C_f x the reference."""
    positive, negative = caps[:9], caps[9:]
    unit = positive[:8] + negative[:8]
    feedback = positive[8] + negative[8]
    return -(unit[:UNITS] - unit[7]) / feedback * backend.REFERENCE


def fit(readings, computed):
    """Least-squares common gain g of readings = g x computed, and the residuals."""
    readings = np.asarray(readings, dtype=float)
    computed = np.asarray(computed, dtype=float)
    if readings.shape != (UNITS,) or computed.shape != (UNITS,):
        raise ReadingError("need seven readings and seven computed errors")
    power = float(np.dot(computed, computed))
    if power < UNITS * (1e-6) ** 2:
        raise ReadingError("the computed unit errors are all below 1 uV: no mismatch to read")
    gain = float(np.dot(readings, computed)) / power
    return gain, readings - gain * computed


def expected_inputs(reading):
    """Test inputs that are high for a reading: 0 is the offset, k moves unit k up and unit 8 down."""
    high = {"test"}
    if reading > 0:
        high |= {f"tup{reading}", "tdn8"}
    return high


def check_test_inputs(raw, warmup):
    """Each reading's conversion, from the previous ph2 fall to its own, must move its test inputs
    only while ph2 is off and hold its own pattern at the end of amplify."""
    time = need(raw, "time")
    ph2 = need(raw, "v(ph2)")
    conv = extract(raw, 0)
    last = warmup + UNITS
    if conv.release_time.size <= last:
        raise ReadingError(f"{conv.release_time.size} conversions, expected {last + 1}")
    start = conv.release_time[warmup - 1] if warmup > 0 else time[0]
    stop = conv.release_time[last]
    inside = (time >= start) & (time <= stop)
    off, middle, on = (swing_level(ph2, fraction) for fraction in (0.1, 0.5, 0.9))

    for name in TEST_INPUTS:
        signal = need(raw, f"v({name})")

        # an edge is its span from 10 % to 90 %; its crossings catch one between two time points
        moving = [crossings(time, signal, level, edge)
                  for level in (off, middle, on) for edge in ("rise", "fall")]
        moving = np.concatenate(moving + [time[inside & (signal > off) & (signal < on)]])
        moving = moving[(moving >= start) & (moving <= stop)]
        late = moving[value_at(time, ph2, moving) >= off]
        if late.size:
            raise ReadingError(f"{name} moves at {np.min(late) * 1e9:.2f} ns while ph2 is on")

        for reading in range(UNITS + 1):
            index = warmup + reading
            wanted = name in expected_inputs(reading)
            if (value_at(time, signal, conv.end_time[index]) > middle) != wanted:
                level = "low" if wanted else "high"
                raise ReadingError(f"{name} is {level} in conversion {index}, reading {reading}")


def figures(raw, caps, warmup):
    check_test_inputs(raw, warmup)
    conv = extract(raw, warmup)
    if len(conv.held) != UNITS + 1:
        raise ReadingError(f"{len(conv.held)} conversions after the warm-up, expected {UNITS + 1}")
    offset = conv.held[0]
    readings = conv.held[1:] - offset
    computed = computed_errors(caps)
    gain, residual = fit(readings, computed)
    result = {
        "offset_mv": offset / backend.STAGE_GAIN * 1e3,
        "fit_gain": gain,
        "agreement_lsb": backend.worst_abs(residual) / backend.STAGE_GAIN / backend.LSB,
        "reading_max_mv": float(np.max(np.abs(readings))) * 1e3,
        "cm_first_mv": conv.output_cm[0] * 1e3,
        "cm_last_mv": conv.output_cm[-1] * 1e3,
    }
    return readings, computed, result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--warmup", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        raw = read_raw(os.path.join(args.folder, "testmode.raw"))
        array = read_array(os.path.join(args.folder, "cells.spice"))
        names = read_names(os.path.join(args.folder, "testmode_units.txt"))
        values = read_caps(os.path.join(args.folder, "testmode_caps.txt"))
        devices, caps = unit_capacitances(array, names, values)
        readings, computed, result = figures(raw, caps, args.warmup)
    except (OSError, RawFileError, ConversionError, WaveformError, ValueError) as error:
        print(f"testmode post: {error}", file=sys.stderr)
        return 1
    print("unit  device  device_ff  coupling_ff")
    for index, (side, unit) in enumerate(ARRAY_UNITS):
        print(f"{side}{unit:<3}  {array.devices[(side, unit)]:>6}  {devices[index] * 1e15:9.4f}  "
              f"{(caps[index] - devices[index]) * 1e15:11.4f}")
    print("unit  reading_uv  computed_uv")
    for unit in range(UNITS):
        print(f"{unit + 1:4d}  {readings[unit]*1e6:10.1f}  {computed[unit]*1e6:11.1f}")
    print(f"fit_gain = {result['fit_gain']:.5f}")
    if abs(result["fit_gain"] - 1) > GAIN_TOLERANCE:
        # an inverted or dead test path fits perfectly with the wrong gain, so it must not report agreement
        print(f"testmode post: fitted gain {result['fit_gain']:.3f} is not within "
              f"{GAIN_TOLERANCE:.0%} of +1", file=sys.stderr)
        return 1
    for name, value in result.items():
        if name != "fit_gain":
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
