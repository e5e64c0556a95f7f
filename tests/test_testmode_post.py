import numpy as np
import pytest

from emmer import post_testmode
from emmer.post_testmode import ReadingError, computed_errors, fit

from synthetic import stage_run

UNIT = 125e-15
# unit errors in parts per million, unit 8 is the reference and the feedback unit last
ERRORS_PPM = [900, -400, 1500, 200, -1200, 300, 700, 200, -100]


def capacitances():
    side = UNIT * (1 + np.array(ERRORS_PPM) * 1e-6)
    return np.concatenate([side, side])


def write_caps(path, caps):
    path.write_text("Index   caps\n" + "".join(f"{i}\t{c:.12e}\t\n" for i, c in enumerate(caps)))


def run_folder(tmp_path, readings, offset=0.0):
    error = np.concatenate([[offset] * 3, np.asarray(readings) + offset])
    raw = stage_run([0.0] * 10, residue_error=error)
    return raw


def test_computed_errors_known_sign_and_size():
    computed = computed_errors(capacitances())
    # unit 1 is 700 ppm larger than unit 8, against a feedback unit 100 ppm small
    assert computed[0] == pytest.approx(-(900 - 200) * 1e-6 / (1 - 100e-6) * 0.5, rel=1e-6)
    assert computed[3] == pytest.approx(0, abs=1e-12)


def test_fit_recovers_gain_and_residual():
    computed = computed_errors(capacitances())
    residual = np.array([1e-5, 0, 0, 0, 0, 0, -2e-5])
    gain, found = fit(1.02 * computed + residual, computed)
    assert gain == pytest.approx(1.02, abs=0.02)
    assert np.max(np.abs(found)) < 3e-5


def test_fit_without_mismatch_fails():
    with pytest.raises(ReadingError):
        fit(np.zeros(7), np.zeros(7))


def test_figures_from_a_run(tmp_path):
    caps = capacitances()
    readings = computed_errors(caps)
    _, _, result = post_testmode.figures(run_folder(tmp_path, readings, offset=2e-3), caps, warmup=2)
    assert result["fit_gain"] == pytest.approx(1.0, abs=1e-3)
    assert result["agreement_lsb"] < 0.01
    assert result["offset_mv"] == pytest.approx(2e-3 / 8 * 1e3, rel=1e-3)


def test_one_unit_off_gives_known_agreement(tmp_path):
    caps = capacitances()
    readings = computed_errors(caps).copy()
    # unit 4 matches unit 8, so its reading is outside the gain fit
    readings[3] += 8 / 1024 * 0.2
    _, _, result = post_testmode.figures(run_folder(tmp_path, readings), caps, warmup=2)
    assert result["agreement_lsb"] == pytest.approx(0.2, abs=0.03)


@pytest.mark.parametrize("scale", [-1.0, 0.0])
def test_inverted_or_dead_test_path_fails(tmp_path, scale, monkeypatch):
    caps = capacitances()
    readings = scale * computed_errors(caps)
    raw = run_folder(tmp_path, readings)
    monkeypatch.setattr(post_testmode, "read_raw", lambda path: raw)
    write_caps(tmp_path / "testmode_caps.txt", caps)
    assert post_testmode.main([str(tmp_path)]) == 1


def test_good_run_passes_main(tmp_path, monkeypatch, capsys):
    caps = capacitances()
    raw = run_folder(tmp_path, computed_errors(caps))
    monkeypatch.setattr(post_testmode, "read_raw", lambda path: raw)
    write_caps(tmp_path / "testmode_caps.txt", caps)
    assert post_testmode.main([str(tmp_path)]) == 0
    assert "agreement_lsb = " in capsys.readouterr().out


def test_missing_caps_fail(tmp_path, monkeypatch):
    raw = run_folder(tmp_path, computed_errors(capacitances()))
    monkeypatch.setattr(post_testmode, "read_raw", lambda path: raw)
    assert post_testmode.main([str(tmp_path)]) == 1
