"""Per-conversion records of a whole-stage transient."""

from dataclasses import dataclass

import numpy as np

from . import backend
from .waveform import crossings, value_at, mean_between

DECISION_DELAY = 25e-9
LATE = 5e-9
EDGE_WINDOW = 2e-9


class ConversionError(ValueError):
    pass


@dataclass
class Conversions:
    sample_time: np.ndarray
    end_time: np.ndarray
    release_time: np.ndarray
    vin: np.ndarray
    code: np.ndarray
    decisions: np.ndarray
    held: np.ndarray
    output_at_release: np.ndarray
    output_at_next_sample: np.ndarray
    release_margin: np.ndarray
    output_late: np.ndarray
    output_cm: np.ndarray
    ref_span: np.ndarray


def need(raw, name):
    if name not in raw:
        raise ConversionError(f"vector {name} is missing")
    return raw[name]


def half_swing(signal):
    swing = np.max(signal) - np.min(signal)
    if swing < 0.5:
        raise ConversionError("clock swing below 0.5 V")
    return np.min(signal) + swing / 2


def extract(raw, warmup):
    time = need(raw, "time")
    ph1e = need(raw, "v(xdut.ck1e)")
    ph2e = need(raw, "v(ph2e)")
    ph2 = need(raw, "v(ph2)")
    level = half_swing(ph2e)

    samples = crossings(time, ph1e, level, "fall")
    ends = crossings(time, ph2e, level, "fall")
    releases = crossings(time, ph2, level, "fall")
    if samples.size == 0:
        raise ConversionError("no sampling edge")

    records = []
    for sample in samples:
        end = ends[ends > sample]
        if end.size == 0:
            break
        end = end[0]
        release = releases[releases > end]
        if release.size == 0:
            break
        records.append((sample, end, release[0]))
    records = records[warmup:]
    if len(records) < 1:
        raise ConversionError("no complete conversion after the warm-up")
    sample, end, release = (np.array(column) for column in zip(*records))

    vin = value_at(time, need(raw, "v(vinp_src)") - need(raw, "v(vinn_src)"), sample)
    decisions = np.array(
        [value_at(time, need(raw, f"v(q{j})"), sample + DECISION_DELAY) > level for j in range(1, 15)]
    ).T
    code = backend.stage_code(decisions)

    # the next stage's top plates float once PH2E has fallen, and its bottom plates still follow
    # the output until PH2 falls; halfway between, its capacitors hold the sampled residue
    bottom = need(raw, "v(nbp)") - need(raw, "v(nbn)")
    top = need(raw, "v(ntp)") - need(raw, "v(ntn)")
    held = value_at(time, bottom - top, (end + release) / 2)

    output = need(raw, "v(voutp)") - need(raw, "v(voutn)")
    first_gate = release_edges(raw, time, gate_start_level(ph2e), end)
    output_at_release = value_at(time, output, first_gate - 0.02e-9)
    # the next stage samples on its top plate: its held charge stops following the output once
    # PH2E starts to fall
    next_sample = first_crossing_after(time, ph2e, gate_start_level(ph2e), end - EDGE_WINDOW)
    # the next stage's transmission gate is off once PH2 is low and its own ph2b is high
    ph2b = need(raw, "v(xnextp.ph2b)")
    load_off = np.maximum(first_crossing_after(time, ph2, swing_level(ph2, 0.1), end),
                          first_crossing_after(time, ph2b, swing_level(ph2b, 0.9), end, "rise"))
    output_at_next_sample = value_at(time, output, next_sample - 0.02e-9)
    output_late = value_at(time, output, end - LATE)
    output_cm = value_at(time, (need(raw, "v(voutp)") + need(raw, "v(voutn)")) / 2, end)
    ref_span = value_at(time, need(raw, "v(vrefp)") - need(raw, "v(vrefn)"), end)

    return Conversions(sample, end, release, vin, code, decisions, held,
                       output_at_release, output_at_next_sample, first_gate - load_off,
                       output_late, output_cm, ref_span)


def crossings_after(time, signal, level, starts, edge="fall"):
    """First crossing of level after each start, NaN where there is none."""
    found = np.append(crossings(time, signal, level, edge), np.nan)
    index = np.searchsorted(found[:-1], starts, side="right")
    return found[index]


def first_crossing_after(time, signal, level, starts, edge="fall"):
    result = crossings_after(time, signal, level, starts, edge)
    if np.any(np.isnan(result)):
        name = "falling" if edge == "fall" else "rising"
        raise ConversionError(f"no {name} edge after the end of amplify")
    return result


def swing_level(clock, fraction):
    """The level a fraction of the swing above the bottom of a clock."""
    low, high = np.min(clock), np.max(clock)
    return low + fraction * (high - low)


def gate_start_level(clock):
    """A falling gate has started to move once it is 10 % of the swing below the top."""
    return swing_level(clock, 0.9)


def release_edges(raw, time, level, ends):
    """Time at which the first DAC or feedback gate starts to fall after each end of amplify."""
    gates = [name for name in raw if name.startswith("v(xdut.up") or name.startswith("v(xdut.dn")]
    gates.append("v(xdut.ck2)")
    falls = np.array([crossings_after(time, need(raw, name), level, ends) for name in gates])
    if np.any(np.all(np.isnan(falls), axis=0)):
        raise ConversionError("no DAC gate falls after the end of amplify")
    return np.nanmin(falls, axis=0)


def residue_errors(conv):
    """Input-referred residue error of each conversion in LSB, common offset removed."""
    error = backend.input_referred_lsb(conv.held - backend.ideal_residue(conv.vin, conv.code))
    return error - np.mean(error)


def gain_error(conv):
    """Static gain error of the held residue, a least-squares fit of held = (1 + e) ideal + offset."""
    ideal = backend.ideal_residue(conv.vin, conv.code)
    if ideal.size < 3 or np.ptp(ideal) < 0.1:
        raise ConversionError("too little residue spread to fit a gain")
    slope, _ = np.polyfit(ideal, conv.held, 1)
    return slope - 1


def output_errors(conv):
    return backend.output_code(conv.code, conv.held) - backend.ideal_code(conv.vin)


def power_mw(raw, supplies, start, stop):
    """Mean power delivered by the named sources: pairs of (node, source)."""
    time = need(raw, "time")
    total = 0.0
    for node, source in supplies:
        delivered = -need(raw, f"v({node})") * need(raw, f"i({source})")
        total += mean_between(time, delivered, start, stop)
    return total * 1e3
