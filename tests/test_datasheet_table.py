import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import datasheet_table as sheet  # noqa: E402

ROWS = [
    {"name": "gain", "figure": "stability.loop_gain_db", "min": 55, "unit": "dB", "about": "loop gain"},
    {"name": "noise", "figure": "noise.input_noise_uv", "max": 200, "unit": "uV"},
    {"name": "sndr", "figure": "model.sndr_db", "min": 57, "stretch": True},
]


def values(first, second):
    return {
        "gain": [("tt_1p20V_27C", first), ("ss_1p08V_m40C", second)],
        "noise": [("tt_1p20V_27C", 150.0), ("ff_1p32V_85C", 210.0)],
        "sndr": [("tt_1p20V_27C", 50.0)],
    }


def cells(text, name):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if f"({name})" in line)
    return [line.split("- ", 1)[1] if "- " in line else "" for line in lines[start + 1:start + 8]]


@pytest.mark.parametrize("first, second", [(60.0, 50.0), (50.0, 60.0)])
def test_worst_in_both_orders(first, second):
    low, typical, high, unit, limit, source, status = cells(sheet.table(ROWS, values(first, second)), "gain")
    assert (low, high) == ("50", "60")
    assert typical == f"{first:.4g}"
    assert (unit, limit, source, status) == ("dB", ">= 55", "schematic, extracted array", "not met")


def test_max_row_and_stretch_and_sources():
    text = sheet.table(ROWS, values(60.0, 58.0))
    assert cells(text, "gain")[-1] == "met"
    assert cells(text, "noise")[-1] == "not met"
    assert cells(text, "sndr")[-2:] == ["model", "stretch, printed only"]


def test_missing_row_fails():
    partial = values(60.0, 58.0)
    del partial["noise"]
    with pytest.raises(sheet.TableError):
        sheet.table(ROWS, partial)


def test_missing_pending_row_printed_unmeasured(tmp_path):
    partial = values(60.0, 58.0)
    del partial["noise"]
    text = sheet.table(ROWS, partial, {"noise"})
    assert cells(text, "noise")[0] == ""
    assert cells(text, "noise")[-1] == "not measured, pending"
    with pytest.raises(sheet.TableError):
        sheet.table(ROWS, partial, {"gain"})
    pending = tmp_path / "pending"
    pending.write_text("crossings  open\nstage:spec:noise  a run stopped\narray:spec:gain  other\n")
    assert sheet.read_pending(str(pending)) == {"noise"}


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt_1p20V_27C,abc,dB,schematic\n")
    with pytest.raises(sheet.TableError):
        sheet.read_values(str(path))
    with pytest.raises(sheet.TableError):
        sheet.read_values(str(tmp_path / "none.csv"))


def test_included_rows_come_first(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "locked"\nfigure = "a.b"\nmax = 1\n')
    (tmp_path / "config.toml").write_text(
        f'include = "{tmp_path / "limits.toml"}"\n[[spec]]\nname = "own"\nfigure = "a.c"\nmax = 1\n')
    assert [row["name"] for row in sheet.read_rows(str(tmp_path / "config.toml"))] == ["locked", "own"]
    with pytest.raises(sheet.TableError):
        sheet.read_rows(str(tmp_path / "none.toml"))
