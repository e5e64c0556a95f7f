"""Error model of the stage, differential half circuit, from the block simulations' parameters."""

import json
import math
from dataclasses import asdict, dataclass

import numpy as np

from . import backend

BOLTZMANN = 1.380649e-23
UNITS = 8
CODED_UNITS = 7


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class StageParameters:
    """Every value is a differential half-circuit quantity in SI units."""

    unit_f: tuple
    feedback_f: float
    parasitic_f: float
    reference_v: float
    loop_gain: float
    slew_v_per_s: float
    settling_tau_s: float
    amplify_s: float
    delay_s: float
    offset_v: float
    thresholds_v: tuple
    sampled_noise_v: float
    amplifier_noise_v: float
    sampling_tau_s: float

    def __post_init__(self):
        vectors = {"unit_f": UNITS, "thresholds_v": backend.COMPARATORS}
        for name, value in asdict(self).items():
            values = np.atleast_1d(np.asarray(value, dtype=float))
            if name in vectors and values.shape != (vectors[name],):
                raise ParameterError(f"{name} needs {vectors[name]} values, not {values.size}")
            if name not in vectors and values.shape != (1,):
                raise ParameterError(f"{name} must be one number")
            if not np.all(np.isfinite(values)):
                raise ParameterError(f"{name} is not a finite number")
        positive = ("unit_f", "feedback_f", "reference_v", "loop_gain", "slew_v_per_s",
                    "settling_tau_s", "amplify_s")
        for name in positive:
            if np.any(np.asarray(getattr(self, name)) <= 0):
                raise ParameterError(f"{name} must be positive")
        for name in ("parasitic_f", "delay_s", "sampled_noise_v", "amplifier_noise_v"):
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} must not be negative")
        if np.any(np.diff(self.thresholds_v) <= 0):
            raise ParameterError("thresholds must rise from comparator 1 to 14")
        if self.delay_s >= self.amplify_s:
            raise ParameterError("the step starts after the end of amplify")


def ideal_parameters(**changes):
    """An ideal stage: equal units, no parasitic error, infinite loop gain, no offset or noise."""
    values = dict(
        unit_f=(125e-15,) * UNITS, feedback_f=125e-15, parasitic_f=0.0,
        reference_v=backend.REFERENCE, loop_gain=1e30, slew_v_per_s=1e12,
        settling_tau_s=1e-15, amplify_s=45e-9, delay_s=0.0, offset_v=0.0,
        thresholds_v=tuple(backend.thresholds()), sampled_noise_v=0.0, amplifier_noise_v=0.0,
        sampling_tau_s=0.0,
    )
    values.update(changes)
    return StageParameters(**values)


def read_parameters(path):
    try:
        with open(path) as handle:
            values = json.load(handle)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: {error}") from error
    return parameters_from_dict(values, path)


def parameters_from_dict(values, where="parameters"):
    if not isinstance(values, dict):
        raise ParameterError(f"{where}: not a table of parameters")
    names = StageParameters.__dataclass_fields__
    missing = sorted(set(names) - set(values))
    if missing:
        raise ParameterError(f"{where}: missing {', '.join(missing)}")
    try:
        chosen = {name: values[name] for name in names}
        for name in ("unit_f", "thresholds_v"):
            chosen[name] = tuple(float(value) for value in chosen[name])
        for name in names:
            if name not in ("unit_f", "thresholds_v"):
                chosen[name] = float(chosen[name])
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{where}: {error}") from error
    return StageParameters(**chosen)


def write_parameters(parameters, path):
    with open(path, "w") as handle:
        json.dump(asdict(parameters), handle, indent=1)
        handle.write("\n")


def feedback_factor(p):
    """beta = C_f / (sum C_k + C_f + C_p)."""
    return p.feedback_f / (sum(p.unit_f) + p.feedback_f + p.parasitic_f)


def closed_loop_gain(p):
    """Residue per volt of input: sum C_k / C_f, reduced by the finite loop gain T0."""
    return sum(p.unit_f) / p.feedback_f / (1 + 1 / p.loop_gain)


def gain_error(p):
    """Relative error of the residue gain against 8."""
    return closed_loop_gain(p) / backend.STAGE_GAIN - 1


def decisions(p, vin):
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    return vin[:, None] > np.asarray(p.thresholds_v)[None, :]


def unit_levels(above):
    """d_k of units 1 to 8: +1 when comparator 7 + k is above, -1 when comparator 8 - k is below.

    Unit 8 stays at the common mode.
    """
    above = np.asarray(above, dtype=bool)
    up = above[:, 7:]
    down = ~above[:, 6::-1]
    levels = np.zeros((above.shape[0], UNITS))
    levels[:, :CODED_UNITS] = up.astype(float) - down.astype(float)
    return levels


def static_residue(p, vin, levels):
    """Charge balance on the feedback unit: sum_k C_k (Vin - d_k Vref) / C_f."""
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    units = np.asarray(p.unit_f)
    charge = units.sum() * vin - p.reference_v * (levels @ units)
    return charge / p.feedback_f


def settling_error(p, target):
    """Part of an output step from zero not yet covered at the end of amplify.

    The step starts delay_s into amplify. The output slews while its error exceeds SR x tau, then
    settles with the loop's time constant.
    """
    target = np.asarray(target, dtype=float)
    size = np.abs(target)
    available = p.amplify_s - p.delay_s
    linear = p.slew_v_per_s * p.settling_tau_s
    slewing = np.maximum(size - linear, 0) / p.slew_v_per_s
    remaining = np.where(
        slewing >= available,
        size - p.slew_v_per_s * available,
        np.minimum(size, linear) * np.exp(-np.maximum(available - slewing, 0) / p.settling_tau_s),
    )
    return np.sign(target) * remaining


def tracked_sine(p, amplitude, frequency, phase):
    """The sine that the array holds: the top plates follow the input through R_top x C_sum.

    Amplitude and phase of the first-order lag at the input frequency; the comparators see the
    input itself.
    """
    lag = 2 * math.pi * frequency * p.sampling_tau_s
    return amplitude / math.hypot(1, lag), phase - math.atan(lag)


def tracking_error(p, amplitude, frequency):
    """Largest difference between the input and the array's tracked sample of a sine."""
    held, shift = tracked_sine(p, amplitude, frequency, 0.0)
    return abs(amplitude - held * complex(math.cos(shift), math.sin(shift)))


def residue(p, vin, noise=None, held=None):
    """Residue at the end of amplify.

    The comparators decide on vin; the array holds held (vin where it is not given), to which
    noise, an input-referred sample, is added.
    """
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    levels = unit_levels(decisions(p, vin))
    sampled = vin if held is None else np.atleast_1d(np.asarray(held, dtype=float))
    sampled = sampled if noise is None else sampled + noise
    settled = static_residue(p, sampled, levels) / (1 + 1 / p.loop_gain)
    return settled - settling_error(p, settled) + p.offset_v


def stage_code(p, vin):
    return backend.stage_code(decisions(p, vin))


def noise_v(p):
    """Input-referred rms noise: sampled kT/C and the amplifier's noise in amplify."""
    return math.hypot(p.sampled_noise_v, p.amplifier_noise_v)


def sampled_noise(kelvin, summing_p_f, summing_n_f, sampling_f):
    """kT/C of both summing nodes, referred to the input through the sampling units of one side."""
    return math.sqrt(BOLTZMANN * kelvin * (summing_p_f + summing_n_f)) / sampling_f
