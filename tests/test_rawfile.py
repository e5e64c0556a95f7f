import numpy as np
import pytest

from emmer.rawfile import RawFileError, read_raw

HEADER = ("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\n"
          "No. Variables: 3\nNo. Points: {points}\nVariables:\n"
          "\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\ti(v1)\tcurrent\n")


def write_binary(path, rows, points=None):
    data = np.asarray(rows, dtype="<f8")
    text = HEADER.format(points=points or len(rows)) + "Binary:\n"
    path.write_bytes(text.encode() + data.tobytes())


def test_binary_known_values(tmp_path):
    path = tmp_path / "a.raw"
    write_binary(path, [[0, 0.5, -1e-3], [1e-9, 0.7, -2e-3]])
    raw = read_raw(path)
    assert list(raw) == ["time", "v(a)", "i(v1)"]
    assert raw["v(a)"][1] == pytest.approx(0.7)
    assert raw["i(v1)"][0] == pytest.approx(-1e-3)


def test_ascii_known_values(tmp_path):
    path = tmp_path / "a.raw"
    text = HEADER.format(points=2) + "Values:\n 0\t0\n\t0.5\n\t-1e-3\n 1\t1e-9\n\t0.7\n\t-2e-3\n"
    path.write_text(text)
    raw = read_raw(path)
    assert raw["v(a)"][1] == pytest.approx(0.7)
    assert raw["time"][1] == pytest.approx(1e-9)


def test_cut_short_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_binary(path, [[0, 0.5, -1e-3], [1e-9, 0.7, -2e-3]], points=5)
    with pytest.raises(RawFileError):
        read_raw(path)


def test_garbled_ascii_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(HEADER.format(points=2) + "Values:\n 0\t0\n\tzz\n\t-1e-3\n")
    with pytest.raises(RawFileError):
        read_raw(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_raw(tmp_path / "none.raw")


def test_no_header_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("nothing here\n")
    with pytest.raises(RawFileError):
        read_raw(path)
