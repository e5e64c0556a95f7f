import json

import numpy as np
import pytest

from emmer import backend, converter, model

UNIT = 125e-15


def test_ideal_stage_gives_ideal_codes():
    p = model.ideal_parameters()
    vin = np.linspace(-0.4999, 0.4999, 20011)
    assert np.array_equal(converter.convert(p, vin), backend.ideal_code(vin))


def test_ideal_residue_is_eight_times_input_less_code():
    p = model.ideal_parameters()
    vin = np.array([-0.45, -0.2, 0.01, 0.05, 0.3, 0.47])
    code = model.stage_code(p, vin)
    assert list(code) == [-7, -3, 0, 1, 5, 7]
    assert model.residue(p, vin) == pytest.approx(8 * vin - 0.5 * code, abs=1e-12)


def test_units_follow_their_comparators():
    above = np.zeros((1, 14), dtype=bool)
    above[0, :11] = True  # comparators 1 to 11 above: units 1 to 4 up
    assert list(model.unit_levels(above)[0]) == [1, 1, 1, 1, 0, 0, 0, 0]
    above = np.zeros((1, 14), dtype=bool)
    above[0, :3] = True  # comparators 4 to 14 below: units 1 to 4 down
    assert list(model.unit_levels(above)[0]) == [-1, -1, -1, -1, 0, 0, 0, 0]


def test_one_large_unit_moves_only_its_codes():
    units = [UNIT] * 8
    units[2] = UNIT * 1.01
    p = model.ideal_parameters(unit_f=tuple(units))
    # unit 3 is down at -0.3 V and up at +0.3 V, and at the common mode at 0.1 V
    vin = np.array([-0.3, 0.1, 0.3])
    static = model.static_residue(p, vin, model.unit_levels(model.decisions(p, vin)))
    ideal = (8 + 0.01) * vin - 0.5 * model.stage_code(p, vin) - 0.5 * 0.01 * np.array([-1, 0, 1])
    assert static == pytest.approx(ideal, abs=1e-12)


def test_one_percent_gain_error_gives_064_lsb_at_each_transition():
    p = model.ideal_parameters(unit_f=(UNIT * 1.01,) * 8)
    assert model.gain_error(p) == pytest.approx(0.01)
    result = converter.figures(p, points_per_lsb=256)
    assert result["gain_dnl_lsb"] == pytest.approx(0.64, abs=1e-9)
    dnl, _ = converter.linearity(p, points_per_lsb=256)
    wide = np.sort(np.argsort(-np.abs(dnl))[:14]) + 1
    assert list(wide) == [96 + 64 * k for k in range(14)]
    assert dnl[wide - 1] == pytest.approx(0.64, abs=0.03)
    assert np.max(np.abs(np.delete(dnl, wide - 1))) < 0.03


def test_finite_loop_gain_lowers_the_residue():
    p = model.ideal_parameters(loop_gain=99.0)
    assert model.gain_error(p) == pytest.approx(-0.01)
    assert model.residue(p, [0.05])[0] == pytest.approx(0.99 * (8 * 0.05 - 0.5))


def test_feedback_factor():
    p = model.ideal_parameters(parasitic_f=437.5e-15)
    assert model.feedback_factor(p) == pytest.approx(0.08)


def test_linear_settling_leaves_exponential_error():
    p = model.ideal_parameters(slew_v_per_s=1e12, settling_tau_s=4.5e-9, amplify_s=45e-9)
    assert model.settling_error(p, 0.4) == pytest.approx(0.4 * np.exp(-10), rel=1e-9)
    assert model.settling_error(p, -0.4) == pytest.approx(-0.4 * np.exp(-10), rel=1e-9)


def test_slewing_uses_up_amplify_time():
    # 0.5 V at 100 V/us with tau 2 ns: 0.3 V of slewing in 3 ns, then 0.2 V settles over 42 ns
    p = model.ideal_parameters(slew_v_per_s=1e8, settling_tau_s=2e-9, amplify_s=45e-9)
    assert model.settling_error(p, 0.5) == pytest.approx(0.2 * np.exp(-21), rel=1e-9)
    q = model.ideal_parameters(slew_v_per_s=1e7, settling_tau_s=2e-9, amplify_s=45e-9, delay_s=5e-9)
    assert model.settling_error(q, 0.5) == pytest.approx(0.5 - 1e7 * 40e-9, rel=1e-9)


def test_offset_adds_at_the_output():
    p = model.ideal_parameters(offset_v=1e-3)
    assert model.residue(p, [0.2])[0] == pytest.approx(8 * 0.2 - 1.5 + 1e-3)


def test_decisions_use_the_given_thresholds():
    shifted = backend.thresholds() + 0.01
    p = model.ideal_parameters(thresholds_v=tuple(shifted))
    assert model.stage_code(p, [0.035])[0] == 0
    assert model.stage_code(p, [0.045])[0] == 1
    assert model.residue(p, [0.035])[0] == pytest.approx(0.28)


def test_ideal_quantizer_sndr():
    vin, cycles = converter.sine_input(4096)
    sndr, sfdr = converter.spectrum_figures(backend.ideal_code(vin), cycles)
    assert sndr == pytest.approx(61.96, abs=0.2)
    assert sfdr > 70


def test_coherent_cycles_are_prime_below_nyquist():
    assert converter.coherent_cycles(4096) == 2039
    assert converter.coherent_cycles(65536) == 32749


def test_spectrum_of_a_known_harmonic():
    points, cycles = 1024, 131
    n = np.arange(points)
    record = np.sin(2 * np.pi * cycles * n / points) + 0.001 * np.sin(2 * np.pi * 3 * cycles * n / points + 1)
    sndr, sfdr = converter.spectrum_figures(record, cycles)
    assert sndr == pytest.approx(60.0, abs=0.01)
    assert sfdr == pytest.approx(60.0, abs=0.01)


def test_spectrum_refuses_bad_records():
    with pytest.raises(ValueError):
        converter.spectrum_figures(np.zeros(1000), 3)
    with pytest.raises(ValueError):
        converter.spectrum_figures(np.ones(1024), 3)
    with pytest.raises(ValueError):
        converter.spectrum_figures(np.random.default_rng(1).normal(size=1024), 600)


def test_noise_is_seeded_and_lowers_sndr():
    p = model.ideal_parameters(sampled_noise_v=300e-6, amplifier_noise_v=400e-6)
    assert model.noise_v(p) == pytest.approx(500e-6)
    first = converter.dynamic_figures(p)
    assert converter.dynamic_figures(p) == first
    # quantization noise of 282 uV and 500 uV of input noise
    expected = 61.96 - 10 * np.log10(1 + (500e-6 / (backend.LSB / np.sqrt(12))) ** 2)
    assert first[0] == pytest.approx(expected, abs=0.3)


def test_sampled_noise_of_a_known_capacitance():
    # kT/C of 1 pF at 300 K is 64.4 uV; two nodes of 0.5 pF against 1 pF of sampling units
    assert model.sampled_noise(300, 0.5e-12, 0.5e-12, 1e-12) == pytest.approx(
        np.sqrt(1.380649e-23 * 300 / 1e-12), rel=1e-9)


def test_parameters_round_trip(tmp_path):
    p = model.ideal_parameters(offset_v=2e-4)
    path = tmp_path / "model_parameters.json"
    model.write_parameters(p, path)
    assert model.read_parameters(path) == p


def test_missing_parameter_fails(tmp_path):
    values = json.loads(json.dumps(model.ideal_parameters().__dict__, default=list))
    del values["loop_gain"]
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(values))
    with pytest.raises(model.ParameterError):
        model.read_parameters(path)


def test_garbled_parameters_fail(tmp_path):
    values = json.loads(json.dumps(model.ideal_parameters().__dict__, default=list))
    for name, value in (("loop_gain", "high"), ("unit_f", [UNIT] * 7), ("offset_v", None),
                        ("settling_tau_s", -1e-9), ("slew_v_per_s", float("nan"))):
        broken = dict(values, **{name: value})
        with pytest.raises(model.ParameterError):
            model.parameters_from_dict(broken)
    path = tmp_path / "model_parameters.json"
    path.write_text("{ not json")
    with pytest.raises(model.ParameterError):
        model.read_parameters(path)


def test_thresholds_must_rise():
    thresholds = list(backend.thresholds())
    thresholds[3], thresholds[4] = thresholds[4], thresholds[3]
    with pytest.raises(model.ParameterError):
        model.ideal_parameters(thresholds_v=tuple(thresholds))


def test_records_fail_on_a_missing_file(tmp_path):
    assert converter.main([str(tmp_path / "model_parameters.json")]) == 1
    assert converter.main([str(tmp_path)]) == 1


def test_tracking_lag_of_one_radian_leaves_its_known_error():
    # omega tau = 1: the array holds A / sqrt(2) at -45 deg, a difference of A / sqrt(2)
    frequency = 5e6
    p = model.ideal_parameters(sampling_tau_s=1 / (2 * np.pi * frequency))
    held, shift = model.tracked_sine(p, 0.5, frequency, 0.0)
    assert held == pytest.approx(0.5 / np.sqrt(2))
    assert shift == pytest.approx(-np.pi / 4)
    assert model.tracking_error(p, 0.5, frequency) == pytest.approx(0.5 / np.sqrt(2))


def test_tracking_error_grows_with_the_time_constant():
    short = model.ideal_parameters(sampling_tau_s=0.2e-9)
    long = model.ideal_parameters(sampling_tau_s=0.4e-9)
    first, second = (model.tracking_error(p, 0.5, 5e6) for p in (short, long))
    assert first == pytest.approx(0.5 * 2 * np.pi * 5e6 * 0.2e-9, rel=1e-3)
    assert second == pytest.approx(2 * first, rel=1e-3)


def test_array_sample_sets_the_charge_and_the_input_sets_the_code():
    p = model.ideal_parameters()
    # the comparators see 10 mV (code 0), the array holds 12 mV
    assert model.residue(p, 0.010, held=0.012)[0] == pytest.approx(8 * 0.012)
    assert model.stage_code(p, 0.010)[0] == 0


def test_lagging_array_keeps_a_full_scale_sine_within_the_redundancy():
    p = model.ideal_parameters(sampling_tau_s=0.2e-9)
    sndr, _ = converter.dynamic_figures(p)
    assert sndr == pytest.approx(61.96, abs=0.2)


def test_linearity_reaches_both_end_codes_with_an_offset():
    # an output offset of 3 LSB at the input moves every code, not the widths
    p = model.ideal_parameters(offset_v=3 * backend.LSB * backend.STAGE_GAIN)
    dnl, inl = converter.linearity(p, points_per_lsb=16)
    assert backend.worst_abs(dnl) < 0.1
    assert backend.worst_abs(inl) < 0.1
