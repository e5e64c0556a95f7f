import numpy as np
import pytest

from emmer import backend


def test_thresholds_known():
    t = backend.thresholds()
    assert t[0] == pytest.approx(-13 / 32)
    assert t[7] == pytest.approx(1 / 32)
    assert t[-1] == pytest.approx(13 / 32)


def test_ideal_stage_gives_ideal_codes():
    vin = np.linspace(-0.4999, 0.4999, 4001)
    code = backend.stage_code(vin[:, None] > backend.thresholds()[None, :])
    residue = backend.ideal_residue(vin, code)
    assert np.all(backend.output_code(code, residue) == backend.ideal_code(vin))
    assert np.max(np.abs(residue)) < 0.5


def test_residue_sign_and_gain():
    assert backend.ideal_residue(0.1, 2) == pytest.approx(8 * 0.1 - 1.0)
    assert backend.ideal_residue(-0.1, -2) == pytest.approx(-8 * 0.1 + 1.0)


def test_code_error_within_redundancy_is_absorbed():
    vin = np.array([1 / 32 + 0.010])
    wrong = np.array([0])  # comparator 8 missed by 10 mV
    residue = backend.ideal_residue(vin, wrong)
    assert backend.output_code(wrong, residue)[0] == backend.ideal_code(vin)[0]


def test_backend_clips():
    assert backend.backend_code(0.7) == 63
    assert backend.backend_code(-0.7) == -64


def test_input_referred_scale():
    assert backend.input_referred_lsb(8 * backend.LSB) == pytest.approx(1.0)


def test_worst_abs_either_order():
    assert backend.worst_abs([0.1, -0.3]) == pytest.approx(0.3)
    assert backend.worst_abs([-0.3, 0.1]) == pytest.approx(0.3)
    assert backend.worst_abs([0.2, -0.1]) == pytest.approx(0.2)


def test_worst_abs_empty_fails():
    with pytest.raises(ValueError):
        backend.worst_abs([])


def test_stage_code_shape_checked():
    with pytest.raises(ValueError):
        backend.stage_code(np.zeros((3, 13), dtype=bool))
