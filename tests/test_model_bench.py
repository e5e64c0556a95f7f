import types
from pathlib import Path

import numpy as np
import pytest

from emmer import backend, model, model_bench
from emmer.array_netlist import UNITS, read_array
from emmer.model_bench import BenchError

CASES = Path(__file__).resolve().parent / "cases"


def test_values_read_from_a_log():
    text = "op1.bias_sum_mv = 3.71e+02\nunit_x3 = 1.25E-13\nhold       =  3.7e-01\nunit_x3 = 1.3E-13\n"
    values = model_bench.read_values(text, ["bias_sum_mv", "unit_x3", "hold"], "log")
    assert values == {"bias_sum_mv": 371.0, "unit_x3": 1.3e-13, "hold": 0.37}


def test_missing_or_garbled_values_fail():
    with pytest.raises(BenchError):
        model_bench.read_values("a = 1\n", ["a", "b"], "log")
    with pytest.raises(BenchError):
        model_bench.read_values("a = nan\n", ["a"], "log")
    with pytest.raises(BenchError):
        model_bench.read_values("a = 1.2.3\n", ["a"], "log")


def test_effective_units_average_both_sides():
    array = read_array(CASES / "array_extracted.spice")
    devices = {key: 125e-15 for key in UNITS}
    units, feedback = model_bench.effective_units(array, devices)
    # unit 3: p side 0.8 fF net, n side 1.1 fF net; feedback 0.5 fF on p, -0.25 fF on n
    assert units[2] == pytest.approx(125e-15 + (0.8e-15 + 1.1e-15) / 2, abs=1e-21)
    assert units[0] == pytest.approx(125e-15, abs=1e-21)
    assert feedback == pytest.approx(125e-15 + (0.5e-15 - 0.25e-15) / 2, abs=1e-21)


def two_pole_loop(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def injections(loop):
    """Tian's two injections at an ideal break, where the current loop gain is unbounded."""
    vx = -loop / (1 + loop)
    ix = np.full_like(loop, -1 / (1 + 1e12))
    return vx, ix


def test_loop_figures_of_a_two_pole_loop():
    frequency = np.logspace(3, 10, 281)
    loop = two_pole_loop(frequency, 5000, 1e5, 8e8)
    vx, ix = injections(loop)
    figures = model_bench.loop_figures(frequency, model_bench.tian_loop(vx, ix))
    assert figures["loop_gain"] == pytest.approx(5000, rel=1e-3)
    crossover = figures["crossover_hz"]
    assert abs(two_pole_loop(crossover, 5000, 1e5, 8e8)) == pytest.approx(1, abs=0.01)
    margin = 180 - np.degrees(np.arctan(crossover / 1e5) + np.arctan(crossover / 8e8))
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert 55 < figures["phase_margin_deg"] < 65


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(3, 10, 281)
    vx, ix = injections(np.full(frequency.shape, 0.5 + 0j))
    with pytest.raises(BenchError):
        model_bench.loop_figures(frequency, model_bench.tian_loop(vx, ix))


def test_settling_fit_recovers_a_known_step():
    time = np.arange(0, 60e-9, 0.02e-9)
    output = model_bench.step_response(time, 2e-9, 1e8, 2.5e-9, -0.5)
    slew = model_bench.slew_rate(time, output, 0, 55e-9)
    assert slew == pytest.approx(1e8, rel=0.01)
    delay, tau = model_bench.fit_settling(time, output, 1e-9, 55e-9, slew)
    assert delay == pytest.approx(1e-9, rel=0.05)
    assert tau == pytest.approx(2.5e-9, rel=0.05)


def test_small_step_fails():
    time = np.arange(0, 60e-9, 0.02e-9)
    output = model_bench.step_response(time, 2e-9, 1e8, 2.5e-9, 0.05)
    with pytest.raises(BenchError):
        model_bench.fit_settling(time, output, 1e-9, 55e-9, 1e8)


def clock(time, high_from, high_to, period=100e-9):
    phase = np.mod(time, period)
    return 1.2 * np.clip((phase - high_from) / 0.1e-9, 0, 1) * np.clip((high_to - phase) / 0.1e-9, 0, 1)


def step_raw(step_cycle, size):
    time = np.arange(0, 590e-9, 0.05e-9)
    cycle = (time // 100e-9).astype(int)
    in_amplify = np.mod(time, 100e-9) > 53e-9
    output = np.where(in_amplify, 1e-4, 0.0)
    output = np.where(in_amplify & (cycle == step_cycle), size, output)
    return {"time": time, "v(ck2)": clock(time, 53e-9, 99.5e-9), "v(ph2e)": clock(time, 52e-9, 98e-9),
            "v(voutp)": 0.6 + output / 2, "v(voutn)": 0.6 - output / 2}


@pytest.mark.parametrize("size", [-0.5, 0.5])
def test_step_cycle_and_idle_end(size):
    (start, end), idle = model_bench.step_cycle(step_raw(1, size))
    assert start == pytest.approx(153.05e-9, abs=0.1e-9)
    assert end == pytest.approx(197.95e-9, abs=0.1e-9)
    assert idle == pytest.approx(497.95e-9, abs=0.1e-9)


def test_search_closes_on_known_thresholds():
    truth = backend.thresholds() + np.array([0.3, -0.4, 1.7, -2.9, 5.2, -12.6, 0.0,
                                             0.45, -0.05, 3.3, -7.1, 0.9, 13.0, -0.6]) * 1e-3
    search = model_bench.ThresholdSearch(backend.thresholds())
    passes = 0
    while search.active():
        passes += 1
        for k in search.active():
            value = search.trial(k)
            search.record(k, value, bool(value > truth[k]))
        assert passes < 12
    assert search.thresholds() == pytest.approx(truth, abs=0.5e-3)
    assert search.undecided == 0


def test_search_needs_two_passes_near_the_start():
    truth = backend.thresholds() + 0.2e-3
    search = model_bench.ThresholdSearch(backend.thresholds())
    for _ in range(2):
        for k in search.active():
            value = search.trial(k)
            search.record(k, value, bool(value > truth[k]))
    assert not search.active()


def test_undecided_counts_below():
    search = model_bench.ThresholdSearch([0.0])
    search.record(0, -0.5e-3, None)
    search.record(0, 0.5e-3, True)
    assert search.undecided == 1
    assert search.thresholds()[0] == pytest.approx(0.0)


def test_open_search_fails():
    search = model_bench.ThresholdSearch([0.0, 0.1])
    search.record(0, -0.5e-3, False)
    with pytest.raises(BenchError):
        search.thresholds()


def decision_raw(levels):
    """One latch edge a 10 ns cycle at 5 ns; comparator k's outputs split by levels[k] after it."""
    time = np.arange(0, 145e-9, 0.05e-9)
    raw = {"time": time, "v(lat)": clock(time, 5e-9, 10e-9, 10e-9)}
    after = np.mod(time - 5e-9, 10e-9) < 5e-9
    for k in range(1, 15):
        level = levels.get(k)
        q = np.where(after & (level is True), 1.2, 0.0)
        qb = np.where(after & (level is False), 1.2, 0.0)
        raw[f"v(q{k})"], raw[f"v(qb{k})"] = q, qb
    return raw


def test_decisions_are_read_at_their_latch_edges():
    raw = decision_raw({3: True, 5: False, 9: None})
    assert model_bench.read_decisions(raw, [3, 5, 9]) == [True, False, None]
    with pytest.raises(BenchError):
        model_bench.read_decisions(raw, list(range(1, 16)))


def test_stage_inputs_sit_either_side_of_thresholds():
    thresholds = backend.thresholds() + 1e-3
    inputs = model_bench.stage_inputs(thresholds)
    assert inputs[0] < thresholds[7] < inputs[1]
    assert inputs[2] < thresholds[0] < inputs[3]
    assert min(inputs) == -model_bench.END_INPUT and max(inputs) == model_bench.END_INPUT
    assert len(inputs) == 9


def conversions(vin, held):
    p = model.ideal_parameters()
    return types.SimpleNamespace(vin=np.array(vin), held=np.array(held),
                                 code=model.stage_code(p, np.array(vin)))


def test_agreement_is_the_worst_difference_in_both_orders():
    p = model.ideal_parameters()
    vin = [0.1, -0.2, 0.3]
    ideal = model.residue(p, vin)
    step = 8 * backend.LSB
    for first, second in ((0.05, -0.2), (-0.2, 0.05)):
        held = ideal + step * np.array([first, second, 0.0])
        _, _, worst = model_bench.agreement(p, conversions(vin, held))
        assert worst == pytest.approx(0.2)


def test_bench_fails_without_its_netlist(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert model_bench.main([]) == 1


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(BenchError):
        text = model_bench.run_ngspice(str(tmp_path), "broken",
                                       "broken\nv1 a 0 1\nr1 a 0 1k\nq1 a b c nomodel\n"
                                       ".control\nop\nprint v(a)\n.endc\n.end\n")
        model_bench.read_values(text, ["v"], "broken.sp")
