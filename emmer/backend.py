"""Stage arithmetic: thresholds, the digital code, the ideal residue and the ideal back end."""

import numpy as np

FULL_SCALE = 1.0
BITS = 10
LSB = FULL_SCALE / 2**BITS
STAGE_GAIN = 8
REFERENCE = 0.5
RESIDUE_RANGE = 0.5
COMPARATORS = 14
SAMPLE_RATE = 10e6


def thresholds():
    """Differential thresholds of comparators 1 to 14, (2j - 15)/32 V."""
    j = np.arange(1, COMPARATORS + 1)
    return (2 * j - 15) / 32 * FULL_SCALE


def stage_code(decisions):
    """D = (comparators above) - 7, from a boolean array of shape (n, 14)."""
    decisions = np.asarray(decisions, dtype=bool)
    if decisions.ndim != 2 or decisions.shape[1] != COMPARATORS:
        raise ValueError("decisions must have one column a comparator")
    return decisions.sum(axis=1) - (COMPARATORS // 2)


def ideal_residue(vin, code):
    return STAGE_GAIN * np.asarray(vin, dtype=float) - np.asarray(code) * REFERENCE


def backend_code(residue):
    """Ideal back end: clips at the residue range and quantizes in output LSBs."""
    step = STAGE_GAIN * LSB
    half = int(round(RESIDUE_RANGE / step))
    return np.clip(np.floor(np.asarray(residue, dtype=float) / step), -half, half - 1).astype(int)


def output_code(code, residue):
    stage_step = 2**BITS // (2 * (COMPARATORS // 2 + 1))
    raw = 2 ** (BITS - 1) + stage_step * np.asarray(code) + backend_code(residue)
    return np.clip(raw, 0, 2**BITS - 1)


def ideal_code(vin):
    raw = np.floor(np.asarray(vin, dtype=float) / LSB).astype(int) + 2 ** (BITS - 1)
    return np.clip(raw, 0, 2**BITS - 1)


def input_referred_lsb(residue_error):
    return np.asarray(residue_error, dtype=float) / STAGE_GAIN / LSB


def worst_abs(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values to take the worst of")
    return float(np.max(np.abs(values)))
