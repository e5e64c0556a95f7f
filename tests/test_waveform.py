import numpy as np
import pytest

from emmer.waveform import WaveformError, crossings, mean_between, value_at

TIME = np.linspace(0, 10, 1001)


def test_crossings_rise_and_fall_not_swapped():
    signal = np.where((TIME > 2) & (TIME < 7), 1.0, 0.0)
    rise = crossings(TIME, signal, 0.5, "rise")
    fall = crossings(TIME, signal, 0.5, "fall")
    assert rise == pytest.approx([2.005], abs=0.01)
    assert fall == pytest.approx([7.005], abs=0.01)


def test_crossing_interpolated():
    assert crossings(TIME, TIME, 3.33, "rise") == pytest.approx([3.33])


def test_bad_edge_fails():
    with pytest.raises(WaveformError):
        crossings(TIME, TIME, 1, "up")


def test_value_at_outside_fails():
    with pytest.raises(WaveformError):
        value_at(TIME, TIME, 11)


def test_mean_known():
    assert mean_between(TIME, 2 * TIME, 2, 4) == pytest.approx(6.0)
    with pytest.raises(WaveformError):
        mean_between(TIME, TIME, 4, 2)
