import shutil
from pathlib import Path

import numpy as np
import pytest

from emmer import post_testmode
from emmer.array_netlist import read_array
from emmer.post_testmode import ReadingError, computed_errors, fit, unit_capacitances

from synthetic import PERIOD, VDD, stage_run

UNIT = 125e-15
# unit errors in parts per million, unit 8 is the reference and the feedback unit last
ERRORS_PPM = [900, -400, 1500, 200, -1200, 300, 700, 200, -100]
WARMUP = 2
CASES = Path(__file__).resolve().parent / "cases"
# devices of tests/cases/array_extracted.spice, p1 to p8, pf, n1 to n8, nf
DEVICES = ["x15", "x4", "x13", "x6", "x2", "x8", "x18", "x7", "x12",
           "x5", "x14", "x11", "x0", "x16", "x9", "x19", "x10", "x3"]
# that netlist's coupling, own summing node less the other, of p3, pf, n3 and nf
COUPLING = {2: 0.8e-15, 8: 0.5e-15, 11: 1.1e-15, 17: -0.25e-15}


def capacitances():
    side = UNIT * (1 + np.array(ERRORS_PPM) * 1e-6)
    return np.concatenate([side, side])


def with_coupling(caps):
    caps = caps.copy()
    for index, value in COUPLING.items():
        caps[index] += value
    return caps


def write_caps(path, caps):
    path.write_text("Index   caps\n" + "".join(f"{i}\t{c:.12e}\t\n" for i, c in enumerate(caps)))


def write_run(folder, caps, names=DEVICES, netlist="array_extracted.spice"):
    """The netlist, unit names and device values that a run of the deck leaves in its folder."""
    shutil.copy(CASES / netlist, folder / "cells.spice")
    (folder / "testmode_units.txt").write_text(" ".join(names) + "\n")
    write_caps(folder / "testmode_caps.txt", caps)


def sequence(raw, late=0, edge=2e-9, edges=None):
    """Test inputs with test high from conversion WARMUP - 1, the offset in conversion WARMUP and
    unit k up with unit 8 down in WARMUP + k, all of it late conversions later."""
    time = raw["time"]
    count = int(np.ceil(time[-1] / PERIOD))
    edges = edges or {}
    for name in post_testmode.TEST_INPUTS:
        levels = np.zeros(count)
        for reading in range(8):
            conversion = WARMUP + reading + late
            if conversion < count and name in post_testmode.expected_inputs(reading):
                levels[conversion] = VDD
        if name == "test":
            levels[WARMUP - 1:] = VDD
        raw[f"v({name})"] = ramps(time, levels, edges.get(name, edge))
    return raw


def ramps(time, levels, edge):
    """One level a period, each change a 100 ps ramp that starts edge into the period."""
    cycle = (time // PERIOD).astype(int)
    now = levels[cycle]
    before = levels[np.maximum(cycle - 1, 0)]
    fraction = np.clip((np.mod(time, PERIOD) - edge) / 0.1e-9, 0, 1)
    return before + (now - before) * fraction


def run_folder(tmp_path, readings, offset=0.0, **timing):
    error = np.concatenate([[offset] * 3, np.asarray(readings) + offset])
    raw = stage_run([0.0] * 10, residue_error=error)
    return sequence(raw, **timing)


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
    _, _, result = post_testmode.figures(run_folder(tmp_path, readings, offset=2e-3), caps, WARMUP)
    assert result["fit_gain"] == pytest.approx(1.0, abs=1e-3)
    assert result["agreement_lsb"] < 0.01
    assert result["offset_mv"] == pytest.approx(2e-3 / 8 * 1e3, rel=1e-3)


def test_one_unit_off_gives_known_agreement(tmp_path):
    caps = capacitances()
    readings = computed_errors(caps).copy()
    # unit 4 matches unit 8, so its reading is outside the gain fit
    readings[3] += 8 / 1024 * 0.2
    _, _, result = post_testmode.figures(run_folder(tmp_path, readings), caps, WARMUP)
    assert result["agreement_lsb"] == pytest.approx(0.2, abs=0.03)


def test_unit_capacitances_add_the_coupling_on_both_sides():
    devices = capacitances() * (1 + np.arange(18) * 1e-5)
    read, caps = unit_capacitances(read_array(CASES / "array_extracted.spice"), DEVICES, devices)
    assert np.array_equal(read, devices)
    assert caps - devices == pytest.approx(with_coupling(np.zeros(18)), abs=1e-21)


def test_names_in_another_order_map_by_device():
    array = read_array(CASES / "array_extracted.spice")
    devices = capacitances() * (1 + np.arange(18) * 1e-5)
    order = [17, 3, 9, 0, 12, 8, 1, 16, 5, 14, 2, 11, 7, 4, 13, 6, 10, 15]
    _, straight = unit_capacitances(array, DEVICES, devices)
    _, shuffled = unit_capacitances(array, [DEVICES[i] for i in order], devices[order])
    assert np.array_equal(shuffled, straight)


def agreement(out):
    line = next(line for line in out.splitlines() if line.startswith("agreement_lsb = "))
    return float(line.split("=")[1])


def test_coupling_read_by_the_test_mode_agrees(tmp_path, monkeypatch, capsys):
    # p3 and n3 couple 1.9 fF more than the other units, which the devices alone miss by 0.31 LSB
    devices = capacitances()
    raw = run_folder(tmp_path, computed_errors(with_coupling(devices)))
    monkeypatch.setattr(post_testmode, "read_raw", lambda path: raw)
    write_run(tmp_path, devices)
    assert post_testmode.main([str(tmp_path)]) == 0
    assert agreement(capsys.readouterr().out) < 0.005
    _, _, alone = post_testmode.figures(raw, devices, WARMUP)
    assert alone["agreement_lsb"] > 0.2


@pytest.mark.parametrize("scale", [-1.0, 0.0])
def test_inverted_or_dead_test_path_fails(tmp_path, scale, monkeypatch):
    caps = capacitances()
    raw = run_folder(tmp_path, scale * computed_errors(with_coupling(caps)))
    monkeypatch.setattr(post_testmode, "read_raw", lambda path: raw)
    write_run(tmp_path, caps)
    assert post_testmode.main([str(tmp_path)]) == 1


def test_good_run_passes_main(tmp_path, monkeypatch, capsys):
    caps = capacitances()
    raw = run_folder(tmp_path, computed_errors(with_coupling(caps)))
    monkeypatch.setattr(post_testmode, "read_raw", lambda path: raw)
    write_run(tmp_path, caps)
    assert post_testmode.main([str(tmp_path)]) == 0
    assert "agreement_lsb = " in capsys.readouterr().out


def broken_netlist(folder):
    (folder / "cells.spice").unlink()


def array_renamed(folder):
    shutil.copy(CASES / "array_magic_renamed.spice", folder / "cells.spice")


def unit_without_device(folder):
    shutil.copy(CASES / "array_magic_incomplete.spice", folder / "cells.spice")


def stray_name(folder):
    (folder / "testmode_units.txt").write_text(" ".join(["x99"] + DEVICES[1:]) + "\n")


def short_names(folder):
    (folder / "testmode_units.txt").write_text(" ".join(DEVICES[:17]) + "\n")


def no_names(folder):
    (folder / "testmode_units.txt").unlink()


def no_caps(folder):
    (folder / "testmode_caps.txt").unlink()


def device_not_found(folder):
    # the deck leaves zero for a name that it does not find
    caps = capacitances()
    caps[4] = 0
    write_caps(folder / "testmode_caps.txt", caps)


@pytest.mark.parametrize("damage", [broken_netlist, array_renamed, unit_without_device, stray_name,
                                    short_names, no_names, no_caps, device_not_found])
def test_missing_or_garbled_run_files_fail(tmp_path, monkeypatch, capsys, damage):
    caps = capacitances()
    raw = run_folder(tmp_path, computed_errors(with_coupling(caps)))
    monkeypatch.setattr(post_testmode, "read_raw", lambda path: raw)
    write_run(tmp_path, caps)
    damage(tmp_path)
    assert post_testmode.main([str(tmp_path)]) == 1
    assert "testmode post:" in capsys.readouterr().err


def test_sequence_passes_the_check(tmp_path):
    post_testmode.check_test_inputs(run_folder(tmp_path, np.zeros(7)), WARMUP)


@pytest.mark.parametrize("edge, fails", [(51.8e-9, False), (51.95e-9, True), (60e-9, True)])
def test_edge_into_ph2_fails(tmp_path, edge, fails):
    # ph2 starts to rise 52 ns into the period; an edge from 51.95 ns ends inside it
    raw = run_folder(tmp_path, np.zeros(7), edges={"tup3": edge})
    if fails:
        with pytest.raises(ReadingError, match="tup3 moves"):
            post_testmode.check_test_inputs(raw, WARMUP)
    else:
        post_testmode.check_test_inputs(raw, WARMUP)


def test_edge_during_ph2_before_the_readings_passes(tmp_path):
    # test rises in the amplify phase of conversion 0, whose ph2 ends before the offset's conversion
    raw = run_folder(tmp_path, np.zeros(7), edges={"test": 60e-9})
    post_testmode.check_test_inputs(raw, WARMUP)
    with pytest.raises(ReadingError, match="test moves"):
        post_testmode.check_test_inputs(raw, WARMUP - 1)


@pytest.mark.parametrize("late", [1, -1])
def test_sequence_off_by_one_conversion_fails(tmp_path, late):
    raw = run_folder(tmp_path, computed_errors(capacitances()), late=late)
    with pytest.raises(ReadingError, match="in conversion"):
        post_testmode.figures(raw, capacitances(), WARMUP)


def test_missing_test_input_fails(tmp_path, monkeypatch):
    caps = capacitances()
    raw = run_folder(tmp_path, computed_errors(caps))
    del raw["v(tdn8)"]
    monkeypatch.setattr(post_testmode, "read_raw", lambda path: raw)
    write_run(tmp_path, caps)
    assert post_testmode.main([str(tmp_path), "--warmup", str(WARMUP)]) == 1
