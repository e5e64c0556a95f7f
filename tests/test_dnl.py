import numpy as np
import pytest

from emmer.dnl import dnl_lsb, step_errors_lsb, transfer

SYSTEMATIC_ONE_PERCENT = 0.01 * 0.5 / 8 / (1 / 1024)


def test_ideal_array_has_no_step_error():
    assert dnl_lsb(np.ones(8)) == pytest.approx(0, abs=1e-4)


def test_ideal_transfer_is_the_input():
    vin = np.linspace(-0.49, 0.49, 101)
    assert transfer(np.ones(8), vin) == pytest.approx(vin)


def test_systematic_one_percent_gives_known_dnl():
    assert dnl_lsb(np.full(8, 1.01)) == pytest.approx(SYSTEMATIC_ONE_PERCENT, rel=1e-3)


def test_one_unit_error_lands_on_its_two_thresholds():
    ratios = np.ones(8)
    ratios[2] = 1.01
    steps = step_errors_lsb(ratios)
    # unit 3 moves up at comparator 10 and down at comparator 5
    assert abs(steps[9]) == pytest.approx(SYSTEMATIC_ONE_PERCENT, rel=1e-3)
    assert abs(steps[4]) == pytest.approx(SYSTEMATIC_ONE_PERCENT, rel=1e-3)
    assert np.max(np.abs(np.delete(steps, [4, 9]))) < 0.01


def test_worst_found_in_both_orders():
    for first, second in ((0.002, -0.006), (-0.006, 0.002)):
        ratios = np.ones(8)
        ratios[0] += first
        ratios[6] += second
        assert dnl_lsb(ratios) == pytest.approx(0.006 * 64, rel=1e-3)


def test_unit_eight_moves_nothing():
    ratios = np.ones(8)
    ratios[7] = 1.05
    assert dnl_lsb(ratios) < 0.01


def test_wrong_shape_fails():
    with pytest.raises(ValueError):
        dnl_lsb(np.ones(7))
