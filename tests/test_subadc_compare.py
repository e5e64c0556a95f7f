import pytest

from emmer import subadc_compare
from emmer.subadc_compare import CompareError

NAMES = {"mid": "threshold_mv_{}", "low": "threshold_low_cm_mv_{}", "high": "threshold_high_cm_mv_{}"}


def nominal(j):
    return (2 * j - 15) / 32 * 1e3


def log_text(offsets=None, extra=""):
    """A run log with every threshold at nominal plus offsets[(mode, j)] mV, amid ngspice chatter."""
    offsets = offsets or {}
    lines = ["Note: Simulation executed from .control section", "Transient iterations = 42296"]
    for mode, pattern in NAMES.items():
        for j in range(1, 15):
            lines.append(f"{pattern.format(j)} = {nominal(j) + offsets.get((mode, j), 0.0)}")
    lines += ["threshold_error_mv = 6.6", "cm_shift_mv = 6", "decision_ns = 0.4"]
    return "\n".join(lines) + "\n" + extra


def make_spec(tmp_path, ci, neighbours, corners=("tt_1p20V_27C",)):
    for bench, text in (("subadc", ci), ("subadc_neighbours", neighbours)):
        for corner in corners:
            folder = tmp_path / bench / corner
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(text)
    return str(tmp_path)


def test_known_differences(tmp_path):
    spec = make_spec(tmp_path, log_text(), log_text({("low", 14): 1.5, ("mid", 3): -0.5}))
    figures = subadc_compare.read_figures(f"{spec}/subadc_neighbours/tt_1p20V_27C/run.log")
    rows, worst = subadc_compare.compare(
        subadc_compare.thresholds(subadc_compare.read_figures(f"{spec}/subadc/tt_1p20V_27C/run.log"), "ci"),
        subadc_compare.thresholds(figures, "neighbours"))
    by_place = {(mode, j): difference for mode, j, _, _, difference in rows}
    assert len(rows) == 42
    assert by_place[("low", 14)] == pytest.approx(1.5)
    assert by_place[("mid", 3)] == pytest.approx(-0.5)
    assert by_place[("high", 7)] == 0
    assert worst[:2] == ("low", 14)


def test_difference_is_neighbours_less_ci(tmp_path):
    spec = make_spec(tmp_path, log_text({("mid", 1): 2.0}), log_text())
    text = subadc_compare.report(spec)
    assert "largest difference -2.000 mV, comparator 1 at the mid common mode" in text


def test_largest_difference_in_both_orders(tmp_path):
    for first, second in ((-3.0, 2.0), (2.0, -3.0)):
        folder = tmp_path / f"{first}"
        folder.mkdir()
        spec = make_spec(folder, log_text(), log_text({("mid", 5): first, ("high", 9): second}))
        text = subadc_compare.report(spec)
        place = "comparator 5 at the mid" if first == -3.0 else "comparator 9 at the high"
        assert f"largest difference -3.000 mV, {place} common mode" in text


def test_every_corner_is_reported(tmp_path):
    corners = ("ss_1p08V_m40C", "tt_1p20V_27C")
    spec = make_spec(tmp_path, log_text(), log_text(), corners)
    text = subadc_compare.report(spec)
    assert all(corner in text for corner in corners)


def test_missing_threshold_fails(tmp_path):
    text = log_text().replace("threshold_high_cm_mv_12 = ", "threshold_high_cm_mv_x = ")
    spec = make_spec(tmp_path, log_text(), text)
    with pytest.raises(CompareError, match="high 12"):
        subadc_compare.report(spec)


def test_garbled_number_fails(tmp_path):
    text = log_text().replace("threshold_mv_4 = -218.75", "threshold_mv_4 = -21a.75")
    spec = make_spec(tmp_path, text, log_text())
    with pytest.raises(CompareError, match="threshold_mv_4"):
        subadc_compare.report(spec)


def test_corner_of_one_bench_only_fails(tmp_path):
    spec = make_spec(tmp_path, log_text(), log_text())
    (tmp_path / "subadc" / "ff_1p32V_85C").mkdir()
    assert subadc_compare.main([spec]) == 1


def test_missing_log_fails(tmp_path):
    spec = make_spec(tmp_path, log_text(), log_text())
    (tmp_path / "subadc_neighbours" / "tt_1p20V_27C" / "run.log").unlink()
    assert subadc_compare.main([spec]) == 1


def test_missing_folder_fails(tmp_path):
    assert subadc_compare.main([str(tmp_path)]) == 1
