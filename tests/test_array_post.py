import numpy as np
import pytest

from emmer import post_array

from test_array_geometry import P_SITES, sites_um, write_ext

UNIT = 125e-15


def write(path, caps):
    header = "Index   caps\n----------\n"
    path.write_text(header + "".join(f"{i}\t{c:.9e}\t\n" for i, c in enumerate(caps)))


def test_ratios_known(tmp_path):
    caps = np.full(18, UNIT)
    caps[2] *= 1.01   # p3
    caps[11] *= 1.01  # n3
    path = tmp_path / "caps.txt"
    write(path, caps)
    ratios = post_array.ratios(post_array.read_caps(path))
    assert ratios[2] == pytest.approx(1.01)
    assert ratios[3] == pytest.approx(1.0)


def test_feedback_unit_is_the_reference(tmp_path):
    caps = np.full(18, UNIT)
    caps[8] *= 1.02
    caps[17] *= 1.02
    assert post_array.ratios(caps) == pytest.approx(np.full(8, 1 / 1.02))


def test_main_prints_dnl(tmp_path, capsys):
    caps = np.full(18, UNIT)
    caps[0] *= 1.004
    caps[9] *= 1.004
    path = tmp_path / "caps.txt"
    write(path, caps)
    assert post_array.main([str(path), str(drawn(tmp_path))]) == 0
    out = capsys.readouterr().out
    line = [l for l in out.splitlines() if l.startswith("dnl_lsb")][0]
    assert float(line.split("=")[1]) == pytest.approx(0.004 * 64, rel=1e-3)


def drawn(folder):
    path = folder / "array.ext"
    write_ext(path, sites_um(P_SITES))
    return path


def test_missing_extraction_fails(tmp_path):
    path = tmp_path / "caps.txt"
    write(path, np.full(18, UNIT))
    assert post_array.main([str(path), str(tmp_path / "none.ext")]) == 1


def figure(out, name):
    line = [l for l in out.splitlines() if l.startswith(name + " ")][0]
    return float(line.split("=")[1])


def test_side_ratio_errors_known():
    caps = np.full(18, UNIT)
    caps[5] *= 1.002   # p6
    caps[17] *= 1.001  # nf
    errors = post_array.side_ratio_errors(caps)
    assert errors[5] == pytest.approx(0.002)
    assert errors[8:] == pytest.approx(np.full(8, 1 / 1.001 - 1))
    assert errors[:5] == pytest.approx(np.zeros(5))


@pytest.mark.parametrize("first, second", [(1.0012, 0.9985), (0.9985, 1.0012)])
def test_ratio_error_max_takes_the_worst_side(tmp_path, capsys, first, second):
    caps = np.full(18, UNIT)
    caps[1] *= first    # p2
    caps[12] *= second  # n4
    path = tmp_path / "caps.txt"
    write(path, caps)
    assert post_array.main([str(path), str(drawn(tmp_path))]) == 0
    assert figure(capsys.readouterr().out, "ratio_error_max_pct") == pytest.approx(0.15, rel=1e-3)


def test_short_file_fails(tmp_path):
    path = tmp_path / "caps.txt"
    write(path, np.full(17, UNIT))
    assert post_array.main([str(path), str(drawn(tmp_path))]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "caps.txt"
    path.write_text("Index   caps\n0\t1e-13\t7\n")
    assert post_array.main([str(path), str(drawn(tmp_path))]) == 1


def test_negative_cap_fails(tmp_path):
    caps = np.full(18, UNIT)
    caps[4] = -UNIT
    path = tmp_path / "caps.txt"
    write(path, caps)
    assert post_array.main([str(path), str(drawn(tmp_path))]) == 1
