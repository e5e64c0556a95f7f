"""Rows of the sub-ADC search: which common modes each corner searches, and runs shared between rows."""

import os
import re
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WIDE = {"cm_low": 0.57, "cm_high": 0.63}


def rows():
    found = {}
    for name in ("signoff/stage.toml", "signoff/stage.limits.toml"):
        with open(os.path.join(ROOT, name), "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                found[row["name"]] = row
    return found


def subadc_rows():
    return {name: row for name, row in rows().items() if row["figure"].startswith("subadc.")}


def deck_params():
    params = {}
    with open(os.path.join(ROOT, "benches/subadc.sp")) as handle:
        for line in handle:
            if line.lower().startswith(".param"):
                params.update(re.findall(r"(\w+)=(\S+)", line))
    return params


def test_deck_searches_the_middle_common_mode_by_default():
    params = deck_params()
    assert params["vcm"] == "0.6"
    assert params["cm_low"] == "{vcm}"
    assert params["cm_high"] == "{vcm}"


def test_slow_and_fast_corners_search_three_common_modes():
    for name in ("subadc_budget", "ladder_tap_error"):
        row = subadc_rows()[name]
        assert sorted(row["corners"]) == ["ff_1p32V_85C", "ss_1p08V_m40C"]
        assert row["at"] == WIDE
        assert row["samples"] == 10


def test_typical_corner_searches_the_middle_only():
    for name in ("subadc_budget_typical", "ladder_tap_error_typical"):
        row = subadc_rows()[name]
        assert row["corners"] == ["tt_1p20V_27C"]
        assert "at" not in row
        assert row["samples"] == 10


def test_rows_share_runs():
    """Rows at one corner must ask for the same parameters and samples, so that CI runs each once."""
    runs = {}
    for name, row in subadc_rows().items():
        corners = row.get("corners", ["tt_1p20V_27C"])
        for corner in corners:
            key = (tuple(sorted(row.get("at", {}).items())), row.get("samples", 0))
            runs.setdefault(corner, set()).add(key)
    assert {corner: len(keys) for corner, keys in runs.items()} == {
        "tt_1p20V_27C": 1, "ss_1p08V_m40C": 1, "ff_1p32V_85C": 1}
