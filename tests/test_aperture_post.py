import numpy as np
import pytest

from emmer import post_aperture
from emmer.post_aperture import ApertureError, change_point

from synthetic import stage_run


def sweep(offset_rise=0.0, offset_fall=0.0):
    """Even inputs rise through +1/32 V, odd inputs fall through -1/32 V, in 4 mV steps.

    The comparators decide as if their thresholds were moved by the given offsets.
    """
    inputs = [0.0, 0.0]
    for n in range(16):
        level = 0.0135 + 0.004 * (n // 2)
        inputs.append(level if n % 2 == 0 else -level)
    shift = np.zeros(14)
    shift[7] = offset_rise
    shift[6] = offset_fall
    return stage_run(inputs, threshold_shift=shift)


def test_no_aperture_error():
    result = post_aperture.figures(sweep(), warmup=2)
    assert abs(result["threshold_rise_error_mv"]) <= 2.0
    assert abs(result["threshold_fall_error_mv"]) <= 2.0
    assert result["search_step_mv"] == pytest.approx(4.0, abs=0.01)


def test_late_decision_moves_rise_and_fall_apart():
    result = post_aperture.figures(sweep(offset_rise=-0.008, offset_fall=0.008), warmup=2)
    assert result["threshold_rise_error_mv"] == pytest.approx(-8, abs=2.0)
    assert result["threshold_fall_error_mv"] == pytest.approx(8, abs=2.0)
    assert result["range_margin_mv"] == pytest.approx(31.25 - abs(result["threshold_rise_error_mv"]), abs=2.1)


def test_worst_taken_from_either_direction():
    first = post_aperture.figures(sweep(offset_rise=0.010, offset_fall=0.002), warmup=2)
    second = post_aperture.figures(sweep(offset_rise=0.002, offset_fall=-0.010), warmup=2)
    assert first["aperture_error_mv"] == pytest.approx(10, abs=2.0)
    assert second["aperture_error_mv"] == pytest.approx(10, abs=2.0)


def test_change_point_known():
    point, step = change_point([0.01, 0.02, 0.03, 0.04], [False, False, True, True])
    assert point == pytest.approx(0.025)
    assert step == pytest.approx(0.01)


def test_no_change_fails():
    with pytest.raises(ApertureError):
        change_point([0.01, 0.02, 0.03], [False, False, False])


def test_two_changes_fail():
    with pytest.raises(ApertureError):
        change_point([0.01, 0.02, 0.03, 0.04], [False, True, False, True])


def test_non_monotonic_fails():
    with pytest.raises(ApertureError):
        change_point([0.01, 0.03, 0.02], [False, True, True])


def test_main_fails_on_missing_file(tmp_path):
    assert post_aperture.main([str(tmp_path / "none.raw")]) == 1
