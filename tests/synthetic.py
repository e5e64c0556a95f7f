"""A synthetic whole-stage transient with known inputs, codes and residue errors."""

import numpy as np

from emmer import backend
from emmer.post_convert import SUPPLIES

PERIOD = 100e-9
STEP = 0.05e-9
VDD = 1.2


def square(time, start, stop):
    """1.2 V pulses, high from start to stop in each period, 100 ps edges."""
    phase = np.mod(time, PERIOD)
    rise = np.clip((phase - start) / 0.1e-9, 0, 1)
    fall = np.clip((phase - stop) / 0.1e-9, 0, 1)
    return VDD * (rise - fall)


def code_of(inputs, thresholds):
    return backend.stage_code(np.asarray(inputs)[:, None] > thresholds)


def stage_run(inputs, residue_error=None, supply_current=1e-3, threshold_shift=None):
    """One conversion a period: sample at 50 ns, end of amplify at 98 ns, release at 99 ns.

    threshold_shift moves the thresholds of every conversion (14 values) or of each (one row a
    conversion).
    """
    count = len(inputs)
    thresholds = np.broadcast_to(backend.thresholds(), (count, 14))
    if threshold_shift is not None:
        thresholds = thresholds + np.asarray(threshold_shift)
    thresholds = np.vstack([thresholds, thresholds[-1]])
    time = np.arange(0, count * PERIOD + 5e-9, STEP)
    cycle = (time // PERIOD).astype(int)
    inputs = list(inputs) + [inputs[-1]]
    vin = np.asarray(inputs)[cycle]
    error = np.zeros(count + 1)
    if residue_error is not None:
        error[:count] = residue_error
    per_cycle = backend.ideal_residue(np.asarray(inputs), code_of(inputs, thresholds)) + error
    # the residue appears 60 ns into its cycle and is held into the next one
    late = np.mod(time, PERIOD) >= 60e-9
    held_cycle = np.where(late, cycle, np.maximum(cycle - 1, 0))
    output = per_cycle[held_cycle]
    raw = {
        "time": time,
        "v(vinp_src)": 0.6 + vin / 2,
        "v(vinn_src)": 0.6 - vin / 2,
        "v(xdut.ck1e)": square(time, 0, 49e-9),
        "v(ph2e)": square(time, 52e-9, 98e-9),
        "v(ph2)": square(time, 52e-9, 99e-9),
        "v(xdut.ck2)": square(time, 52e-9, 99.5e-9),
        "v(xnextp.ph2b)": VDD - square(time, 52.05e-9, 99.05e-9),
        "v(voutp)": 0.6 + output / 2,
        "v(voutn)": 0.6 - output / 2,
        "v(nbp)": 0.6 + output / 2,
        "v(nbn)": 0.6 - output / 2,
        "v(ntp)": np.full_like(time, 0.35),
        "v(ntn)": np.full_like(time, 0.35),
        "v(vrefp)": np.full_like(time, 0.85),
        "v(vrefn)": np.full_like(time, 0.35),
    }
    for node, source in SUPPLIES:
        raw[f"v({node})"] = np.full_like(time, 1.2 if node == "vdd_src" else 0.6)
        raw[f"i({source})"] = np.full_like(time, -supply_current if node == "vdd_src" else 0.0)
    decided = np.mod(time, PERIOD) >= 51e-9
    for j in range(1, 15):
        above = (vin > thresholds[cycle, j - 1]) & decided
        raw[f"v(q{j})"] = np.where(above, VDD, 0.0)
    for unit in range(1, 9):
        raw[f"v(xdut.up{unit})"] = square(time, 52e-9, 99.5e-9)
        raw[f"v(xdut.dn{unit})"] = np.zeros_like(time)
    return raw


SAMPLE = 49.05e-9
LAT_RISE = 48.95e-9


def aperture_run(levels, rising, common_modes, shift, slope=15.7e6, lag=0.0):
    """Conversions whose input passes levels[n] at the sample, rising or falling at slope (V/s),
    about common_modes[n]; the array takes the input lag seconds before the sampling edge.

    shift(comparator, rising, common_mode) moves that comparator's threshold, in volts.
    """
    shifts = [[shift(k, up, cm) for k in range(1, 15)] for up, cm in zip(rising, common_modes)]
    raw = stage_run(levels, threshold_shift=shifts)
    time = raw["time"]
    cycle = np.minimum((time // PERIOD).astype(int), len(levels) - 1)
    signed = np.where(np.asarray(rising), slope, -slope)[cycle]
    vin = np.asarray(levels)[cycle] + signed * (time - (cycle * PERIOD + SAMPLE - lag))
    middle = np.asarray(common_modes)[cycle]
    raw["v(vinp_src)"] = middle + vin / 2
    raw["v(vinn_src)"] = middle - vin / 2
    raw["v(xdut.lat)"] = square(time, LAT_RISE - 0.05e-9, 99e-9)
    return raw
