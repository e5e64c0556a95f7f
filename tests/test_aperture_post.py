import numpy as np
import pytest

from emmer import backend, post_aperture
from emmer.post_aperture import ApertureError, code_change, row_limit

from synthetic import LAT_RISE, SAMPLE, aperture_run

THRESHOLD_LIMIT = 18e-3
OFFSET_LIMIT = 7e-3
OFFSETS = (-1.5e-3, -0.6e-3, -0.2e-3, 0.2e-3, 0.6e-3, 1.5e-3)


def model(static, aperture):
    """Threshold shifts: static[(comparator, common mode)] plus or minus aperture[comparator]."""
    def shift(comparator, rising, common_mode):
        moved = static.get((comparator, common_mode), 0.0)
        early = aperture.get(comparator, 0.0)
        return moved + (early if rising else -early)
    return shift


def probe_run(static, aperture, comparators=(8, 1), common_modes=(0.57, 0.60, 0.63), offsets=OFFSETS,
              lag=0.0):
    """Probes around each comparator's code change, rising and falling, at each common mode."""
    shift = model(static, aperture)
    levels, rising, middles = [0.0], [True], [0.60]
    for common_mode in common_modes:
        for comparator in comparators:
            for up in (True, False):
                change = backend.thresholds()[comparator - 1] + shift(comparator, up, common_mode)
                for offset in offsets:
                    levels.append(change + offset)
                    rising.append(up)
                    middles.append(common_mode)
    return aperture_run(levels, rising, middles, shift, lag=lag)


def figures(raw):
    return post_aperture.figures(raw, 1, THRESHOLD_LIMIT, OFFSET_LIMIT)


def test_static_and_aperture_parts():
    static = {(8, 0.57): 0.5e-3, (8, 0.60): 0.3e-3, (8, 0.63): 0.1e-3,
              (1, 0.57): -9e-3, (1, 0.60): -1e-3, (1, 0.63): 4e-3}
    result = figures(probe_run(static, {8: 2e-3, 1: 1.2e-3}))
    assert result["error_8_rise_600_mv"] == pytest.approx(2.3, abs=0.01)
    assert result["error_8_fall_600_mv"] == pytest.approx(-1.7, abs=0.01)
    assert result["error_1_fall_570_mv"] == pytest.approx(-10.2, abs=0.01)
    assert result["static_error_mv"] == pytest.approx(9.0, abs=0.21)
    assert result["aperture_error_mv"] == pytest.approx(2.0, abs=0.21)
    assert result["resolution_mv"] == pytest.approx(0.4, abs=0.01)
    assert result["code_change_error_mv"] == pytest.approx(10.4, abs=0.01)
    assert result["range_margin_mv"] == pytest.approx(31.25 - 10.4, abs=0.01)
    assert result["redundancy_sum_mv"] == pytest.approx(
        18 + result["static_error_mv"] + result["aperture_error_mv"] + 7, abs=1e-6)
    assert result["probes"] == 72


def test_aperture_sign_and_time():
    early = figures(probe_run({}, {8: 1.5e-3}))
    late = figures(probe_run({}, {8: -1.5e-3}))
    assert early["error_8_rise_600_mv"] == pytest.approx(1.5, abs=0.01)
    assert late["error_8_rise_600_mv"] == pytest.approx(-1.5, abs=0.01)
    assert early["aperture_error_mv"] == pytest.approx(1.5, abs=0.21)
    assert early["aperture_ps"] == pytest.approx(1.5e-3 / 15.7e6 * 1e12, rel=0.15)


def test_worst_taken_in_either_order():
    first = figures(probe_run({(8, 0.60): 6e-3, (1, 0.63): -3e-3}, {}))
    second = figures(probe_run({(8, 0.60): 3e-3, (1, 0.63): -6e-3}, {}))
    assert first["code_change_error_mv"] == pytest.approx(6.2, abs=0.01)
    assert second["code_change_error_mv"] == pytest.approx(6.2, abs=0.01)
    assert first["static_error_mv"] == pytest.approx(second["static_error_mv"])


def test_lags_and_lat():
    result = figures(probe_run({}, {8: 1e-3}, lag=120e-12))
    assert result["array_lag_ps"] == pytest.approx(120, abs=5)
    assert result["lat_lead_ps"] == pytest.approx((SAMPLE - LAT_RISE) * 1e12, abs=5)


def test_overlapping_decisions_widen_the_interval():
    assert code_change([1.0, 2.0, 3.0, 4.0], [False, True, False, True]) == (2.0, 3.0)
    assert code_change([1.0, 2.0, 3.0], [False, False, True]) == (2.0, 3.0)


def test_unbracketed_change_fails():
    with pytest.raises(ApertureError, match="not bracketed"):
        code_change([1.0, 2.0], [True, True])
    with pytest.raises(ApertureError, match="not bracketed"):
        figures(probe_run({}, {}, offsets=(0.2e-3, 0.6e-3)))


def test_missing_common_mode_fails():
    with pytest.raises(ApertureError, match="0.63"):
        figures(probe_run({}, {}, common_modes=(0.57, 0.60)))


def test_missing_outer_comparator_fails():
    with pytest.raises(ApertureError, match="outer"):
        figures(probe_run({}, {}, comparators=(8,)))


def test_common_mode_off_the_grid_fails():
    raw = probe_run({}, {})
    raw["v(vinp_src)"] = raw["v(vinp_src)"] + 0.01
    raw["v(vinn_src)"] = raw["v(vinn_src)"] + 0.01
    with pytest.raises(ApertureError, match="common mode"):
        figures(raw)


def test_missing_vector_fails():
    raw = probe_run({}, {})
    del raw["v(xdut.lat)"]
    with pytest.raises(ValueError):
        figures(raw)


def test_row_limit(tmp_path):
    config = tmp_path / "stage.toml"
    config.write_text('[[spec]]\nname = "a"\nmax = 18\nunit = "mV"\n'
                      '[[spec]]\nname = "b"\nmax = 7\nunit = "ns"\n')
    assert row_limit(config, "a") == pytest.approx(0.018)
    with pytest.raises(ApertureError):
        row_limit(config, "b")
    with pytest.raises(ApertureError):
        row_limit(config, "c")


def test_main_fails_on_missing_file(tmp_path):
    assert post_aperture.main([str(tmp_path / "none.raw")]) == 1


def test_main_fails_on_garbled_file(tmp_path):
    path = tmp_path / "aperture.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nnothing else")
    assert post_aperture.main([str(path)]) == 1
