import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "aperture_search.sv", ROOT / "tests" / "aperture_search_tb.sv"]
SAMPLE = re.compile(r"sample (\d+) level (\S+) common mode (\S+)\s+(rising|falling)")
THRESHOLDS = {8: 1 / 32, 1: -13 / 32}


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("search") / "search.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(path), *map(str, SOURCES)],
                   check=True, capture_output=True)
    return path


def run(image, **shifts):
    """The search against model comparators; returns the samples and the number of conversions."""
    args = [f"+{name}={value}" for name, value in shifts.items()]
    out = subprocess.run(["vvp", "-n", str(image), *args], check=True, capture_output=True,
                         text=True).stdout
    samples = [(int(n), float(level), float(cm), direction == "rising")
               for n, level, cm, direction in SAMPLE.findall(out)]
    count, done = map(int, re.search(r"conversions (\d+) done (\d+)", out).groups())
    return samples, count, done


def change(comparator, rising, common_mode, shifts):
    """The model's code change in mV from the threshold, as the test bench applies it."""
    index = {0.57: "_low", 0.6: "", 0.63: "_high"}[round(common_mode, 2)]
    kind = "mid" if comparator == 8 else "outer"
    aperture = shifts.get(f"aperture_{kind}", 0.0)
    return shifts.get(kind + index, 0.0) + (aperture if rising else -aperture)


def brackets(samples, shifts):
    """For each probed class, the interval that its probes leave around the model's change."""
    result = {}
    for _, level, cm, rising in samples[1:]:
        comparator = min(THRESHOLDS, key=lambda k: abs(level * 1e-3 - THRESHOLDS[k]))
        offset = level - THRESHOLDS[comparator] * 1e3
        key = (comparator, rising, round(cm, 2))
        truth = change(comparator, rising, cm, shifts)
        low, high = result.get(key, (-np.inf, np.inf))
        if offset > truth:
            high = min(high, offset)
        else:
            low = max(low, offset)
        result[key] = (low, high)
    return result


@pytest.mark.parametrize("shifts", [
    {},
    {"mid": 0.8, "aperture_mid": 2.5, "aperture_outer": 1.5, "outer": -1.2, "outer_low": -15,
     "outer_high": 9, "mid_low": 0.3, "mid_high": -0.4},
    {"aperture_mid": -3.0, "aperture_outer": -1.8, "outer_low": 22, "outer_high": -20},
])
def test_every_class_closes_on_its_change(image, shifts):
    samples, count, done = run(image, **shifts)
    assert done == 1
    found = brackets(samples, shifts)
    assert len(found) == 12
    for key, (low, high) in found.items():
        assert high - low <= 0.5, key
    assert count <= 90


def test_change_beyond_the_redundancy_leaves_one_side_open(image):
    samples, _, done = run(image, outer_low=40)
    assert done == 1
    low, high = brackets(samples, {"outer_low": 40})[(1, False, 0.57)]
    assert high == np.inf and low < 31.25
