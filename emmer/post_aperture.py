"""Figures of the aperture bench: where each probed comparator's code changes for rising and falling
inputs at each input common mode, and the redundancy that is left."""

import argparse
import os
import sys
import tomllib
from dataclasses import dataclass

import numpy as np

from . import backend
from .conversions import ConversionError, extract, half_swing, need
from .rawfile import RawFileError, read_raw
from .waveform import WaveformError, crossings, value_at

REDUNDANCY = backend.REFERENCE / backend.STAGE_GAIN / 2
COMMON_MODES = (0.57, 0.60, 0.63)
MID = (7, 8)
OUTER = (1, 14)
COMMON_MODE_TOLERANCE = 5e-3
SLOPE_WINDOW = 0.1e-9


class ApertureError(ValueError):
    pass


@dataclass(frozen=True)
class Probe:
    comparator: int
    rising: bool
    common_mode: float
    sample: float
    above: bool
    slope: float
    lag: float


@dataclass(frozen=True)
class Change:
    """Where a comparator's code changes, as the array took the input: between low and high."""
    comparator: int
    rising: bool
    common_mode: float
    low: float
    high: float
    slope: float
    lag: float

    @property
    def threshold(self):
        return backend.thresholds()[self.comparator - 1]

    @property
    def error(self):
        return (self.low + self.high) / 2 - self.threshold

    @property
    def bound(self):
        return max(abs(self.low - self.threshold), abs(self.high - self.threshold))

    @property
    def width(self):
        return self.high - self.low


@dataclass(frozen=True)
class Split:
    """A comparator's error at one common mode, as a static part and an aperture part, each a band.

    The aperture part is half of the rising error less the falling one, positive when the
    comparators take the input earlier than the array.
    """
    comparator: int
    common_mode: float
    static: tuple
    aperture: tuple
    slope: float
    lag: float

    @property
    def static_bound(self):
        return max(abs(value) for value in self.static)

    @property
    def aperture_bound(self):
        return max(abs(value) for value in self.aperture)


def array_samples(conv):
    """The input as the array took it: the held residue referred back through the stage."""
    return (conv.held + conv.code * backend.REFERENCE) / backend.STAGE_GAIN


def code_change(samples, above):
    """The interval between the highest sample decided below and the lowest decided above.

    Where the decisions overlap, the interval spans the overlap, so that it holds the change
    whichever decision is taken as true.
    """
    samples = np.asarray(samples, dtype=float)
    above = np.asarray(above, dtype=bool)
    if not np.any(above) or np.all(above):
        side = "above" if np.all(above) else "below"
        raise ApertureError(f"every probe decided {side}, so the code change is not bracketed")
    low = np.max(samples[~above])
    high = np.min(samples[above])
    return min(low, high), max(low, high)


def probes(raw, conv, common_modes=COMMON_MODES):
    time = need(raw, "time")
    vin = need(raw, "v(vinp_src)") - need(raw, "v(vinn_src)")
    cm = (need(raw, "v(vinp_src)") + need(raw, "v(vinn_src)")) / 2
    edges = conv.sample_time
    slopes = (value_at(time, vin, edges + SLOPE_WINDOW) - value_at(time, vin, edges - SLOPE_WINDOW)) \
        / (2 * SLOPE_WINDOW)
    if np.any(slopes == 0):
        raise ApertureError("the input does not move at a sampling edge")
    samples = array_samples(conv)
    lags = (value_at(time, vin, edges) - samples) / slopes
    thresholds = backend.thresholds()
    result = []
    for index, edge in enumerate(edges):
        comparator = int(np.argmin(np.abs(samples[index] - thresholds))) + 1
        level = value_at(time, cm, edge)
        nearest = min(common_modes, key=lambda value: abs(value - level))
        if abs(nearest - level) > COMMON_MODE_TOLERANCE:
            raise ApertureError(f"input common mode {level:.4f} V at {edge * 1e9:.1f} ns is none of "
                                f"{', '.join(f'{value:.2f}' for value in common_modes)} V")
        result.append(Probe(comparator, bool(slopes[index] > 0), nearest, float(samples[index]),
                            bool(conv.decisions[index, comparator - 1]), float(slopes[index]),
                            float(lags[index])))
    return result


def changes(probe_list):
    groups = {}
    for probe in probe_list:
        groups.setdefault((probe.comparator, probe.rising, probe.common_mode), []).append(probe)
    result = []
    for (comparator, rising, common_mode), group in sorted(groups.items()):
        try:
            low, high = code_change([p.sample for p in group], [p.above for p in group])
        except ApertureError as error:
            direction = "rising" if rising else "falling"
            raise ApertureError(f"comparator {comparator}, {direction}, {common_mode:.2f} V: "
                                f"{error}") from None
        result.append(Change(comparator, rising, common_mode, low, high,
                             float(np.mean([abs(p.slope) for p in group])),
                             float(np.mean([p.lag for p in group]))))
    return result


def check_coverage(change_list, common_modes=COMMON_MODES):
    found = {(c.comparator, c.rising, c.common_mode) for c in change_list}
    for common_mode in common_modes:
        for name, comparators in (("mid-scale", MID), ("outer", OUTER)):
            if not any((k, True, common_mode) in found and (k, False, common_mode) in found
                       for k in comparators):
                raise ApertureError(f"no {name} comparator was probed both rising and falling at "
                                    f"{common_mode:.2f} V")


def splits(change_list):
    by_key = {(c.comparator, c.rising, c.common_mode): c for c in change_list}
    result = []
    for (comparator, rising, common_mode), rise in sorted(by_key.items()):
        if not rising or (comparator, False, common_mode) not in by_key:
            continue
        fall = by_key[(comparator, False, common_mode)]
        threshold = rise.threshold
        static = ((rise.low + fall.low) / 2 - threshold, (rise.high + fall.high) / 2 - threshold)
        aperture = ((rise.low - fall.high) / 2, (rise.high - fall.low) / 2)
        result.append(Split(comparator, common_mode, static, aperture,
                            (rise.slope + fall.slope) / 2, (rise.lag + fall.lag) / 2))
    return result


def lat_lead(raw, conv):
    """Mean time by which LAT rises ahead of each sampling edge."""
    time = need(raw, "time")
    lat = need(raw, "v(xdut.lat)")
    rises = crossings(time, lat, half_swing(lat), "rise")
    leads = []
    for edge in conv.sample_time:
        before = rises[rises < edge + 1e-9]
        if before.size == 0:
            raise ApertureError(f"no LAT edge near the sample at {edge * 1e9:.1f} ns")
        leads.append(edge - before[-1])
    return float(np.mean(leads))


def decision_time(raw, conv, probe_list):
    """Longest time from LAT to a probed comparator's output rising, over the probes decided above."""
    time = need(raw, "time")
    lat = need(raw, "v(xdut.lat)")
    rises = crossings(time, lat, half_swing(lat), "rise")
    level = half_swing(need(raw, "v(ph2e)"))
    slowest = 0.0
    for edge, probe in zip(conv.sample_time, probe_list):
        if not probe.above:
            continue
        latch = rises[rises < edge + 1e-9][-1]
        output = crossings(time, need(raw, f"v(q{probe.comparator})"), level, "rise")
        output = output[(output > latch) & (output < edge + 20e-9)]
        if output.size:
            slowest = max(slowest, output[0] - latch)
    return slowest


def row_limit(config, name):
    """The max of a [[spec]] row of the sign-off configuration, in mV."""
    with open(config, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for row in rows:
        if row.get("name") == name:
            if row.get("unit") != "mV" or "max" not in row:
                raise ApertureError(f"row {name} in {config} has no max in mV")
            return float(row["max"]) * 1e-3
    raise ApertureError(f"no row {name} in {config}")


def figures(raw, warmup, threshold_limit, offset_limit, common_modes=COMMON_MODES):
    conv = extract(raw, warmup)
    probe_list = probes(raw, conv, common_modes)
    change_list = changes(probe_list)
    check_coverage(change_list, common_modes)
    split_list = splits(change_list)

    worst = max(change_list, key=lambda c: c.bound)
    static = max(split_list, key=lambda s: s.static_bound)
    aperture = max(split_list, key=lambda s: s.aperture_bound)
    threshold_error = threshold_limit + static.static_bound
    total = threshold_error + aperture.aperture_bound + offset_limit

    result = {}
    for change in change_list:
        direction = "rise" if change.rising else "fall"
        name = f"error_{change.comparator}_{direction}_{round(change.common_mode * 1000)}"
        result[f"{name}_mv"] = change.error * 1e3
    result.update({
        "resolution_mv": max(c.width for c in change_list) * 1e3,
        "code_change_error_mv": worst.bound * 1e3,
        "range_margin_mv": (REDUNDANCY - worst.bound) * 1e3,
        "static_error_mv": static.static_bound * 1e3,
        "aperture_error_mv": aperture.aperture_bound * 1e3,
        "aperture_ps": max(s.aperture_bound / s.slope for s in split_list) * 1e12,
        "array_lag_ps": float(np.mean([s.lag for s in split_list])) * 1e12,
        "lat_lead_ps": lat_lead(raw, conv) * 1e12,
        "decision_ns": decision_time(raw, conv, probe_list) * 1e9,
        "probes": len(probe_list),
        "threshold_sum_mv": threshold_error * 1e3,
        "offset_sum_mv": offset_limit * 1e3,
        "redundancy_sum_mv": total * 1e3,
        "residue_max_mv": float(np.max(np.abs(conv.held))) * 1e3,
    })
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", nargs="?", default=None)
    parser.add_argument("--warmup", type=int, default=1)
    parser.add_argument("--config", default="signoff/stage.toml")
    parser.add_argument("--threshold-row", default="subadc_budget")
    parser.add_argument("--offset-row", default="stage_offset")
    args = parser.parse_args(argv)
    path = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "aperture.raw")
    try:
        threshold_limit = row_limit(args.config, args.threshold_row)
        offset_limit = row_limit(args.config, args.offset_row)
        result = figures(read_raw(path), args.warmup, threshold_limit, offset_limit)
    except (OSError, tomllib.TOMLDecodeError, RawFileError, ConversionError, WaveformError,
            ValueError) as error:
        print(f"aperture post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
