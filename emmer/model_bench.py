"""The model bench: block simulations of the stage at one corner, the error model built from them,
and the model against the transistor stage."""

import math
import os
import re
import resource
import subprocess
import sys

import numpy as np
from scipy.optimize import least_squares

from . import array_netlist, backend, converter, model
from .array_netlist import UNIT_NAMES, UNITS, device_order, read_array
from .conversions import ConversionError, extract
from .rawfile import RawFileError, read_raw
from .waveform import WaveformError, crossings, value_at

FRAGMENTS = os.path.join("benches", "model")
FIGURE_LINE = re.compile(r"^\s*(?:\w+\.)?(\w+)\s*=\s*(\S+)\s*$")

SEARCH_PERIOD = 10e-9
SEARCH_FIRST_LATCH = 5e-9
SEARCH_RESOLUTION = 1e-3
SEARCH_PASSES = 12
DECISION_AFTER_LATCH = 3e-9

CONVERSION_PERIOD = 100e-9
WARMUP = 2
NEAR_THRESHOLD = 4e-3
END_INPUT = 0.499

BIAS_SUM_MV = 5
BIAS_CM_MV = 10


class BenchError(Exception):
    pass


# simulation

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(folder, name, deck):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(os.path.join(folder, f"{name}.log")) as log:
        text = log.read()
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {name}.sp")
    for marker in ("Simulation interrupted", "Timestep too small", "timestep too small"):
        if marker in text:
            raise BenchError(f"{name}.sp: {marker}")
    return text


def read_values(text, names, where):
    """The last value printed under each name; a missing or non-finite one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{where}: {name} was not printed")
        try:
            value = float(found[name])
        except ValueError as error:
            raise BenchError(f"{where}: {name} = {found[name]!r} is not a number") from error
        if not math.isfinite(value):
            raise BenchError(f"{where}: {name} is not finite")
        values[name] = value
    return values


def header(environment):
    lines = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = environment.get(key)
        if not path or not os.path.isfile(path):
            raise BenchError(f"{key} does not name a file")
        lines.append(f".include {os.path.abspath(path)}")
    return "\n".join(lines)


def fragment(root, name):
    return f".include {os.path.abspath(os.path.join(root, FRAGMENTS, name))}"


# the drawn array

def effective_units(array, device_f):
    """Differential half-circuit capacitance of units 1 to 8 and the feedback unit, the mean of both
    sides' effective capacitances."""
    units = array_netlist.effective(array, device_f)
    values = [(units[("p", unit)] + units[("n", unit)]) / 2 for unit in UNIT_NAMES]
    return values[:8], values[8]


# amplify phase

def amplify_deck(environment, root, array):
    units = " ".join(device_order(array))
    return (f"model: amplify phase of the stage for the error model\n{header(environment)}\n"
            f".control\nset units = ( {units} )\n.endc\n{fragment(root, 'amplify.spice')}\n.end\n")


def read_loop_file(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error
    if data.shape[1] < 3 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected frequency, real and imaginary columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def tian_loop(vx, ix):
    """Loop gain from Tian's voltage and current injections."""
    tv = -vx / (vx + 1)
    ti = -(1 + ix) / ix
    return (tv * ti - 1) / (tv + ti + 2)


def loop_figures(frequency, loop):
    """Loop gain at the lowest frequency, the first falling crossover and the phase margin there."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if magnitude[0] <= 1 or below.size == 0:
        raise BenchError("the loop gain does not fall through one")
    i = below[0]
    x0, x1 = np.log10(frequency[i]), np.log10(frequency[i + 1])
    y0, y1 = np.log10(magnitude[i]), np.log10(magnitude[i + 1])
    fraction = y0 / (y0 - y1)
    crossover = 10 ** (x0 + fraction * (x1 - x0))
    at_crossover = phase[i] + fraction * (phase[i + 1] - phase[i])
    return {"loop_gain": float(magnitude[0]), "crossover_hz": float(crossover),
            "phase_margin_deg": float(180 + at_crossover)}


def step_cycle(raw):
    """Start and end of amplify in the cycle of the largest output step, and the last idle end."""
    time = raw["time"]
    ck2, ph2e = raw["v(ck2)"], raw["v(ph2e)"]
    output = raw["v(voutp)"] - raw["v(voutn)"]
    starts = crossings(time, ck2, (ck2.max() + ck2.min()) / 2, "rise")
    ends = crossings(time, ph2e, (ph2e.max() + ph2e.min()) / 2, "fall")
    pairs = [(start, ends[ends > start][0]) for start in starts if np.any(ends > start)]
    if len(pairs) < 3:
        raise BenchError("fewer than three amplify phases in the step transient")
    held = np.array([value_at(time, output, end) for _, end in pairs])
    step = int(np.argmax(np.abs(held)))
    idle = [index for index in range(len(pairs)) if abs(index - step) > 1]
    if not idle:
        raise BenchError("no idle amplify phase apart from the step")
    return pairs[step], pairs[idle[-1]][1]


def step_response(t, start, slew, tau, final):
    """Output of a step from zero that starts at start, slews at slew, then settles with tau."""
    size = abs(final)
    linear = min(size, slew * tau)
    slewing = (size - linear) / slew
    elapsed = np.maximum(t - start, 0)
    covered = np.where(elapsed < slewing, slew * elapsed,
                       size - linear * np.exp(-(elapsed - slewing) / tau))
    return math.copysign(1, final) * covered


def slew_rate(time, output, start, end, window=0.5e-9):
    grid = np.arange(start, end, window / 10)
    sampled = np.interp(grid, time, output)
    return float(np.max(np.abs(sampled[10:] - sampled[:-10])) / window)


def fit_settling(time, output, start, end, slew):
    """Delay and time constant of the slew-then-settle response fitted to the measured step."""
    grid = np.linspace(start, end, 400)
    measured = np.interp(grid, time, output) - np.interp(start, time, output)
    final = measured[-1]
    if abs(final) < 0.1:
        raise BenchError("the test-mode step is below 0.1 V")

    def misfit(x):
        return step_response(grid, start + x[0] * 1e-9, slew, x[1] * 1e-9, final) - measured

    fit = least_squares(misfit, x0=[1.0, 2.0], bounds=([0, 0.05], [20, 40]))
    if not fit.success:
        raise BenchError(f"the settling fit failed: {fit.message}")
    return fit.x[0] * 1e-9, fit.x[1] * 1e-9


def check_bias(values):
    if values["ph2_level"] < 0.9 or values["ph1_level"] > 0.1:
        raise BenchError("the amplify-phase operating point is not in ph2")
    if abs(values["bias_sum_mv"] - values["bias_vcmi_mv"]) > BIAS_SUM_MV:
        raise BenchError(f"summing nodes more than {BIAS_SUM_MV} mV from VCMI")
    if abs(values["bias_cm_mv"] - values["bias_vcm_mv"]) > BIAS_CM_MV:
        raise BenchError(f"output common mode more than {BIAS_CM_MV} mV from VCM")
    if values["top_level"] < 0.9:
        raise BenchError("the top-plate switches are off at the sampling-phase bias")


def amplify_block(folder, environment, root, array):
    text = run_ngspice(folder, "amplify", amplify_deck(environment, root, array))
    unit_names = [f"unit_{name}" for name in device_order(array)]
    names = ["bias_sum_mv", "bias_vcmi_mv", "bias_cm_mv", "bias_vcm_mv", "ph2_level", "ph1_level",
             "kelvin", "onoise_total", "top_level", "summing_p", "summing_n", "top_switch_p",
             "top_switch_n"] + unit_names
    values = read_values(text, names, "amplify.sp")
    check_bias(values)

    devices = {}
    for index, (side, unit) in enumerate(UNITS):
        value = values[unit_names[index]]
        if value <= 0:
            raise BenchError(f"unit {side}{unit} of the drawn array was not found in the run")
        devices[(side, unit)] = value
    units, feedback = effective_units(array, devices)

    frequency, vx = read_loop_file(os.path.join(folder, "loop_voltage.txt"))
    frequency_i, ix = read_loop_file(os.path.join(folder, "loop_current.txt"))
    if frequency.shape != frequency_i.shape or not np.allclose(frequency, frequency_i):
        raise BenchError("the two injections ran at different frequencies")
    loop = loop_figures(frequency, tian_loop(vx, ix))

    try:
        raw = read_raw(os.path.join(folder, "amplify_step.raw"))
        (start, end), idle_end = step_cycle(raw)
        time = raw["time"]
        output = raw["v(voutp)"] - raw["v(voutn)"]
        reference = value_at(time, raw["v(vrefp)"] - raw["v(vrefn)"], end)
        offset = value_at(time, output, idle_end)
    except (OSError, KeyError, RawFileError, WaveformError) as error:
        raise BenchError(f"amplify step: {error}") from error
    slew = slew_rate(time, output, start, end)
    delay, tau = fit_settling(time, output, start, end, slew)

    sampling = sum(units)
    summing = (values["summing_p"] + values["summing_n"]) / 2
    top_switch = (values["top_switch_p"] + values["top_switch_n"]) / 2
    if top_switch <= 0:
        raise BenchError("the top-plate switches show no resistance at the sampling-phase bias")
    parameters = dict(
        unit_f=tuple(units), feedback_f=feedback, parasitic_f=summing - sampling - feedback,
        reference_v=float(reference), loop_gain=loop["loop_gain"], slew_v_per_s=slew,
        settling_tau_s=tau, amplify_s=float(end - start), delay_s=delay, offset_v=float(offset),
        sampled_noise_v=model.sampled_noise(values["kelvin"], values["summing_p"],
                                            values["summing_n"], sampling),
        amplifier_noise_v=values["onoise_total"] / (sampling / feedback),
        sampling_tau_s=top_switch * summing,
    )
    extra = {"crossover_mhz": loop["crossover_hz"] / 1e6,
             "top_switch_ohm": top_switch,
             "phase_margin_deg": loop["phase_margin_deg"],
             "step_v": float(value_at(time, output, end))}
    return parameters, extra


# comparator thresholds

def search_pwl(trials):
    """Input PWL of one search pass: trial k is held from 2 ns after latch k - 1 to latch k."""
    points = [(0.0, trials[0])]
    for index in range(1, len(trials)):
        change = SEARCH_FIRST_LATCH + (index - 1) * SEARCH_PERIOD + 2e-9
        points += [(change, trials[index - 1]), (change + 0.15e-9, trials[index])]
    plus = " ".join(f"{t * 1e9:.3f}n {{vcm{v / 2:+.7f}}}" for t, v in points)
    minus = " ".join(f"{t * 1e9:.3f}n {{vcm{-v / 2:+.7f}}}" for t, v in points)
    return f"vsinp vinp_src 0 pwl({plus})\nvsinn vinn_src 0 pwl({minus})\n"


def search_deck(environment, root, trials):
    # steps of 0.2 ns at most: with 1 ns, passes at ss_1p08V_m40C and ff_1p32V_85C stopped with a
    # step too small on VDD
    stop = SEARCH_FIRST_LATCH + (len(trials) - 1) * SEARCH_PERIOD + DECISION_AFTER_LATCH + 1e-9
    return (f"model: sub-ADC threshold search for the error model\n{header(environment)}\n"
            f"{search_pwl(trials)}{fragment(root, 'thresholds.spice')}\n"
            f".control\nset num_threads=1\ntran 50p {stop * 1e9:.1f}n 0 0.2n\n"
            f"set filetype=binary\nwrite thresholds.raw\n.endc\n.end\n")


def read_decisions(raw, comparators):
    """Decision of comparator comparators[i] at latch edge i: True above, False below, None undecided."""
    time, latch = raw["time"], raw["v(lat)"]
    swing = latch.max() - latch.min()
    if swing < 0.5:
        raise BenchError("the latch clock does not switch")
    edges = crossings(time, latch, latch.min() + swing / 2, "rise")
    if edges.size < len(comparators):
        raise BenchError(f"{edges.size} latch edges for {len(comparators)} decisions")
    result = []
    for edge, comparator in zip(edges, comparators):
        at = edge + DECISION_AFTER_LATCH
        difference = (value_at(time, raw[f"v(q{comparator})"], at)
                      - value_at(time, raw[f"v(qb{comparator})"], at))
        result.append(None if abs(difference) < swing / 2 else bool(difference > 0))
    return result


class ThresholdSearch:
    """Brackets each threshold between inputs decided below and above.

    The first two trials sit half a resolution either side of the start; while every decision
    falls on one side the trials move on by a resolution, then by twice as much each time, and a
    bracket is then halved until it is no wider than the resolution.
    """

    def __init__(self, start, resolution=SEARCH_RESOLUTION):
        self.start = np.asarray(start, dtype=float)
        self.resolution = resolution
        self.low = [None] * self.start.size
        self.high = [None] * self.start.size
        self.sided = [0] * self.start.size
        self.undecided = 0

    def active(self):
        return [k for k in range(self.start.size) if not self.done(k)]

    def done(self, k):
        return (self.low[k] is not None and self.high[k] is not None
                and self.high[k] - self.low[k] <= self.resolution * (1 + 1e-6))

    def trial(self, k):
        low, high = self.low[k], self.high[k]
        if low is None and high is None:
            return float(self.start[k]) - self.resolution / 2
        if low is not None and high is not None:
            return (low + high) / 2
        widen = self.resolution * 2 ** (self.sided[k] - 1)
        return high - widen if low is None else low + widen

    def record(self, k, value, above):
        # an undecided comparator counts as below, since it sits within a step of its threshold
        if above is None:
            self.undecided += 1
            above = False
        if above:
            self.high[k] = value if self.high[k] is None else min(self.high[k], value)
        else:
            self.low[k] = value if self.low[k] is None else max(self.low[k], value)
        if self.low[k] is None or self.high[k] is None:
            self.sided[k] += 1

    def thresholds(self):
        if self.active():
            raise BenchError("a threshold search did not close")
        return np.array([(low + high) / 2 for low, high in zip(self.low, self.high)])


def ladder_deck(environment, root):
    return (f"model: sub-ADC ladder span for the error model\n{header(environment)}\n"
            f"{search_pwl([0.0])}{fragment(root, 'thresholds.spice')}\n"
            f".control\nset num_threads=1\nop\nlet ladder_span = v(vrefp_ladder) - v(vrefn_ladder)\n"
            f"let source_span = v(vrefpl_src) - v(vrefnl_src)\nprint ladder_span source_span\n"
            f".endc\n.end\n")


def threshold_block(folder, environment, root):
    """Thresholds of the 14 comparators, searched from the nominal ones scaled to the ladder's span."""
    text = run_ngspice(folder, "ladder", ladder_deck(environment, root))
    span = read_values(text, ["ladder_span", "source_span"], "ladder.sp")
    if span["ladder_span"] <= 0 or span["source_span"] <= 0:
        raise BenchError("the ladder has no span")
    search = ThresholdSearch(backend.thresholds() * span["ladder_span"] / span["source_span"])
    passes = 0
    while search.active():
        if passes == SEARCH_PASSES:
            raise BenchError(f"the threshold search did not close in {SEARCH_PASSES} passes")
        active = search.active()
        trials = [search.trial(k) for k in active]
        passes += 1
        run_ngspice(folder, f"thresholds_{passes}", search_deck(environment, root, trials))
        try:
            raw = read_raw(os.path.join(folder, "thresholds.raw"))
            above = read_decisions(raw, [k + 1 for k in active])
        except (OSError, KeyError, RawFileError, WaveformError) as error:
            raise BenchError(f"threshold pass {passes}: {error}") from error
        for k, value, decision in zip(active, trials, above):
            search.record(k, value, decision)
    return search.thresholds(), search.undecided, passes


# whole stage

def stage_inputs(thresholds):
    """DC inputs: both sides of the centre threshold 8 and the outer threshold 1, mid-codes, both ends."""
    centre, outer = thresholds[7], thresholds[0]
    middle = backend.REFERENCE / backend.STAGE_GAIN
    return [centre - NEAR_THRESHOLD, centre + NEAR_THRESHOLD, outer - NEAR_THRESHOLD,
            outer + NEAR_THRESHOLD, -END_INPUT, END_INPUT, 0.0, 3 * middle, -5 * middle]


def stage_pwl(inputs):
    """Two warm-up conversions at the first input, then one input a period, changed 10 ns after
    the sampling edge."""
    values = [inputs[0]] * WARMUP + list(inputs)
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        change = (index - 1) * CONVERSION_PERIOD + 60e-9
        points += [(change, values[index - 1]), (change + 2e-9, values[index])]
    plus = " ".join(f"{t * 1e9:.1f}n {{vcm{v / 2:+.7f}}}" for t, v in points)
    minus = " ".join(f"{t * 1e9:.1f}n {{vcm{-v / 2:+.7f}}}" for t, v in points)
    return f"vsinp vinp_src 0 pwl({plus})\nvsinn vinn_src 0 pwl({minus})\n"


def stage_deck(environment, root, inputs):
    conversions = WARMUP + len(inputs)
    stop = (conversions - 1) * CONVERSION_PERIOD + 105e-9
    return (f"model: whole stage at DC inputs for the error model\n{header(environment)}\n"
            f"{stage_pwl(inputs)}{fragment(root, 'stage.spice')}\n"
            f".control\nset num_threads=1\ntran 0.1n {stop * 1e9:.1f}n 0 1n\n"
            f"set filetype=binary\nwrite stage.raw\n.endc\n.end\n")


def stage_block(folder, environment, root, inputs):
    run_ngspice(folder, "stage", stage_deck(environment, root, inputs))
    try:
        conv = extract(read_raw(os.path.join(folder, "stage.raw")), WARMUP)
    except (OSError, RawFileError, ConversionError, WaveformError) as error:
        raise BenchError(f"whole stage: {error}") from error
    if len(conv.vin) != len(inputs):
        raise BenchError(f"{len(conv.vin)} conversions, expected {len(inputs)}")
    return conv


# model against the transistors

def agreement(parameters, conv):
    """Model residue and code at the transistor stage's sampled inputs, and the worst difference."""
    residue = model.residue(parameters, conv.vin)
    code = model.stage_code(parameters, conv.vin)
    difference = backend.input_referred_lsb(residue - conv.held)
    return residue, code, backend.worst_abs(difference)


def table(conv, residue, code):
    lines = ["input  vin_mv  code  model_code  transistor_mv  model_mv  difference_lsb"]
    for index in range(len(conv.vin)):
        difference = backend.input_referred_lsb(residue[index] - conv.held[index])
        lines.append(f"{index + 1:5d}  {conv.vin[index] * 1e3:8.3f}  {conv.code[index]:+d}  "
                     f"{code[index]:+d}  {conv.held[index] * 1e3:9.3f}  {residue[index] * 1e3:9.3f}"
                     f"  {difference:+.4f}")
    return "\n".join(lines)


def run(folder, environment, root):
    cpu = {}
    mark = children_cpu()
    array = read_array(environment.get("SIGNOFF_NETLIST", ""))
    amplify, extra = amplify_block(folder, environment, root, array)
    cpu["cpu_amplify_s"] = children_cpu() - mark

    mark = children_cpu()
    thresholds, undecided, passes = threshold_block(folder, environment, root)
    cpu["cpu_thresholds_s"] = children_cpu() - mark
    parameters = model.StageParameters(thresholds_v=tuple(thresholds), **amplify)
    model.write_parameters(parameters, os.path.join(folder, "model_parameters.json"))

    mark = children_cpu()
    conv = stage_block(folder, environment, root, stage_inputs(thresholds))
    cpu["cpu_stage_s"] = children_cpu() - mark

    residue, code, worst = agreement(parameters, conv)
    figures = {"agreement_lsb": worst}
    figures.update(converter.figures(parameters))
    figures.update({
        "loop_gain_db": 20 * math.log10(parameters.loop_gain),
        "crossover_mhz": extra["crossover_mhz"],
        "phase_margin_deg": extra["phase_margin_deg"],
        "slew_v_per_us": parameters.slew_v_per_s * 1e-6,
        "settling_tau_ns": parameters.settling_tau_s * 1e9,
        "step_delay_ns": parameters.delay_s * 1e9,
        "amplify_ns": parameters.amplify_s * 1e9,
        "step_mv": extra["step_v"] * 1e3,
        "reference_mv": parameters.reference_v * 1e3,
        "feedback_factor": model.feedback_factor(parameters),
        "parasitic_ff": parameters.parasitic_f * 1e15,
        "noise_uv": model.noise_v(parameters) * 1e6,
        "sampled_noise_uv": parameters.sampled_noise_v * 1e6,
        "amplifier_noise_uv": parameters.amplifier_noise_v * 1e6,
        "top_switch_ohm": extra["top_switch_ohm"],
        "sampling_tau_ps": parameters.sampling_tau_s * 1e12,
        "offset_mv": parameters.offset_v / backend.STAGE_GAIN * 1e3,
        "threshold_error_mv": backend.worst_abs(thresholds - backend.thresholds()) * 1e3,
        "undecided": undecided,
        "search_passes": passes,
        "code_mismatches": int(np.sum(code != conv.code)),
    })
    figures.update(cpu)
    return conv, residue, code, thresholds, figures


def main(argv=None):
    environment = dict(os.environ)
    folder = environment.get("SIGNOFF_DIR", ".")
    root = os.getcwd()
    try:
        conv, residue, code, thresholds, figures = run(folder, environment, root)
    except (BenchError, model.ParameterError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    print(table(conv, residue, code))
    for index, value in enumerate(thresholds, start=1):
        print(f"threshold_{index}_mv = {value * 1e3:.3f}")
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model bench: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
