import numpy as np
import pytest

from emmer import backend, post_convert
from emmer.conversions import ConversionError, extract

from synthetic import stage_run

INPUTS = [0.0, 0.0, -0.3, 0.1, 0.2, -0.05, 0.45, 0.0]


def test_ideal_stage_has_no_error():
    _, _, result = post_convert.figures(stage_run(INPUTS), warmup=2)
    assert result["output_error_lsb"] == 0
    assert result["residue_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["conversions"] == len(INPUTS) - 2


def test_known_residue_error_input_referred():
    error = np.zeros(len(INPUTS))
    error[4] = 8 * backend.LSB * 0.6  # 0.6 LSB at the input
    _, _, result = post_convert.figures(stage_run(INPUTS, error), warmup=2)
    mean = 0.6 / (len(INPUTS) - 2)
    assert result["residue_error_lsb"] == pytest.approx(0.6 - mean, rel=1e-3)


def test_worst_of_opposite_errors_in_both_orders():
    for first, second in ((0.3, -0.9), (-0.9, 0.3)):
        error = np.zeros(len(INPUTS))
        error[3] = 8 * backend.LSB * first
        error[5] = 8 * backend.LSB * second
        _, _, result = post_convert.figures(stage_run(INPUTS, error), warmup=2)
        mean = (first + second) / (len(INPUTS) - 2)
        assert result["residue_error_lsb"] == pytest.approx(0.9 + mean, rel=1e-3)


def test_codes_and_inputs_read_at_the_sample():
    conv = extract(stage_run(INPUTS), warmup=2)
    assert conv.vin == pytest.approx(INPUTS[2:], abs=1e-9)
    assert list(conv.code) == [-5, 2, 3, -1, 7, 0]


def test_power_from_supply():
    _, _, result = post_convert.figures(stage_run(INPUTS, supply_current=2e-3), warmup=2)
    assert result["power_mw"] == pytest.approx(2.4, rel=1e-6)


def test_missing_vector_fails():
    raw = stage_run(INPUTS)
    del raw["v(q7)"]
    with pytest.raises(ConversionError):
        extract(raw, warmup=2)


def test_main_fails_on_garbled_file(tmp_path):
    path = tmp_path / "convert.raw"
    path.write_text("garbage\n")
    assert post_convert.main([str(path)]) == 1


def test_main_fails_on_missing_file(tmp_path):
    assert post_convert.main([str(tmp_path / "none.raw")]) == 1


def test_release_order_known():
    _, _, result = post_convert.figures(stage_run(INPUTS), warmup=2)
    # the next stage's ph2b is high 99.14 ns into the cycle, after PH2 is low at 99.09 ns, and the
    # DAC gates start to fall at 99.51 ns
    assert result["release_after_load_ns"] == pytest.approx(0.37, abs=0.02)


def test_release_waits_for_the_later_load_gate():
    from synthetic import square
    raw = stage_run(INPUTS)
    raw["v(xnextp.ph2b)"] = 1.2 - square(raw["time"], 52e-9, 98.9e-9)
    _, _, result = post_convert.figures(raw, warmup=2)
    # now PH2 at 99.09 ns is the later one
    assert result["release_after_load_ns"] == pytest.approx(0.42, abs=0.02)


def test_missing_load_gate_fails():
    raw = stage_run(INPUTS)
    del raw["v(xnextp.ph2b)"]
    with pytest.raises(ConversionError):
        extract(raw, warmup=2)


def test_release_before_load_is_negative():
    raw = stage_run(INPUTS)
    from synthetic import square
    for unit in range(1, 9):
        raw[f"v(xdut.up{unit})"] = square(raw["time"], 52e-9, 98.5e-9)
    _, _, result = post_convert.figures(raw, warmup=2)
    assert result["release_after_load_ns"] < -0.4


def test_gain_error_known_both_signs():
    conv = extract(stage_run(INPUTS), warmup=2)
    ideal = backend.ideal_residue(conv.vin, conv.code)
    for gain in (-0.004, 0.0025):
        error = np.zeros(len(INPUTS))
        error[2:] = gain * ideal + 1e-3
        _, _, result = post_convert.figures(stage_run(INPUTS, error), warmup=2)
        assert result["gain_error_pct"] == pytest.approx(gain * 100, abs=1e-4)


def test_gain_error_needs_spread():
    flat = [0.0] * 8
    with pytest.raises(ConversionError):
        post_convert.figures(stage_run(flat), warmup=2)


def test_held_against_output_before_the_next_stage_samples():
    raw = stage_run(INPUTS)
    time = raw["time"]
    phase = np.mod(time, 100e-9)
    # a kick on the output after PH2E has started to fall does not count
    kicked = (phase > 98.05e-9) & (phase < 99.5e-9)
    raw["v(voutp)"] = raw["v(voutp)"] + np.where(kicked, 0.002, 0.0)
    _, _, result = post_convert.figures(raw, warmup=2)
    assert result["held_vs_output_lsb"] == pytest.approx(0, abs=1e-6)

    # a held value 0.4 LSB off in one conversion does
    shifted = (time > 4 * 100e-9 + 98.05e-9) & (time < 5 * 100e-9)
    raw["v(nbp)"] = raw["v(nbp)"] + np.where(shifted, 8 * backend.LSB * 0.4, 0.0)
    _, _, result = post_convert.figures(raw, warmup=2)
    mean = 0.4 / (len(INPUTS) - 2)
    assert result["held_vs_output_lsb"] == pytest.approx(0.4 - mean, rel=1e-3)
