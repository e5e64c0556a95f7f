import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import flow_report  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_worst_slack_in_either_order():
    slow = "setup_slack_ns = 43.19\nhold_slack_ns = 0.85\n"
    fast = "setup_slack_ns = 44.09\nhold_slack_ns = 0.22\n"
    assert flow_report.worst_slacks({"slow": slow, "fast": fast}) == (43.19, 0.22)
    assert flow_report.worst_slacks({"fast": fast, "slow": slow}) == (43.19, 0.22)


def test_negative_slack_is_kept():
    logs = {"slow": "setup_slack_ns = -0.31\nhold_slack_ns = 0.5\n", "fast": "setup_slack_ns = 2\nhold_slack_ns = -0.02\n"}
    assert flow_report.worst_slacks(logs) == (-0.31, -0.02)


@pytest.mark.parametrize("text", [
    "",
    "setup_slack_ns = 43.19\n",
    "setup_slack_ns = 43.19\nhold_slack_ns = INF\n",
    "setup_slack_ns = 43.19\nhold_slack_ns = 1e+30x\n",
    "setup_slack_ns = 1\nsetup_slack_ns = 2\nhold_slack_ns = 1\n",
    "setup_slack_ns = 1e+30\nhold_slack_ns = 0.5\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slacks({"slow": text})


def test_no_corner_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slacks({})


def test_violations():
    drc = "violation type: Short\n\tsrcs: a b\nviolation type: Metal2.Spacing\n\tsrcs: c\n"
    assert flow_report.route_violations(drc) == 2
    assert flow_report.route_violations("") == 0
    antenna = "[INFO ANT-0001] Found 3 pin violations.\n[INFO ANT-0002] Found 1 net violations.\n"
    assert flow_report.antenna_violations(antenna, "antenna.log") == 1


@pytest.mark.parametrize("text", ["", "[INFO ANT-0001] Found 0 pin violations.\n", "Found x net violations\n"])
def test_antenna_without_result_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.antenna_violations(text, "antenna.log")


def test_pad_capacitance_from_its_own_cell():
    text = case("sequencer_slew.lib")
    assert flow_report.liberty_cell_pin_capacitance(text, "sg13g2_IOPadOut4mA", "c2p", "lib") == pytest.approx(0.0392157)
    assert flow_report.liberty_cell_pin_capacitance(text, "sg13g2_IOPadIn", "c2p", "lib") == pytest.approx(0.5)
    with pytest.raises(flow_report.ReportError):
        flow_report.liberty_cell_pin_capacitance(text, "sg13g2_IOPadOut4mA", "p2c", "lib")
    with pytest.raises(flow_report.ReportError):
        flow_report.liberty_cell_pin_capacitance(text, "sg13g2_IOPadOut30mA", "c2p", "lib")


def test_timing_parameters_take_the_latest_output_of_each_edge():
    values = flow_report.timing_parameters(case("sequencer_outputs.rpt"), case("sequencer_slew.lib"), "rpt", "lib")
    # rise: test at 0.9401 ns, slew 0.2367 ns over 10 to 90 %; fall: tup[3] at 0.9500 ns, 0.0988 ns over 20 to 80 %
    assert values["seq_rise_delay"] == pytest.approx(0.9401e-9)
    assert values["seq_fall_delay"] == pytest.approx(0.9500e-9)
    assert values["seq_rise_time"] == pytest.approx(0.2367e-9 / 0.8)
    assert values["seq_fall_time"] == pytest.approx(0.0988e-9 / 0.6)
    assert values["seq_clock_load"] == pytest.approx(0.0117e-12)


def test_timing_without_the_clock_net_fails():
    report = "\n".join(line for line in case("sequencer_outputs.rpt").splitlines() if "Total capacitance" not in line)
    with pytest.raises(flow_report.ReportError):
        flow_report.timing_parameters(report, case("sequencer_slew.lib"), "rpt", "lib")


def test_timing_without_a_fall_path_fails():
    report = "\n".join(line for line in case("sequencer_outputs.rpt").splitlines() if " v " not in line)
    with pytest.raises(flow_report.ReportError):
        flow_report.timing_parameters(report, case("sequencer_slew.lib"), "rpt", "lib")


def test_liberty_without_thresholds_fails():
    liberty = "\n".join(line for line in case("sequencer_slew.lib").splitlines() if "upper_threshold_pct_rise" not in line)
    with pytest.raises(flow_report.ReportError):
        flow_report.timing_parameters(case("sequencer_outputs.rpt"), liberty, "rpt", "lib")


def test_figures_command_fails_on_a_missing_report(tmp_path, capsys):
    slow = tmp_path / "slow.log"
    slow.write_text("setup_slack_ns = 43.19\nhold_slack_ns = 0.85\n")
    antenna = tmp_path / "antenna.log"
    antenna.write_text("Found 0 pin violations.\nFound 0 net violations.\n")
    drc = tmp_path / "drc.rpt"
    drc.write_text("")
    assert flow_report.main(["figures", "--drc", str(drc), "--antenna", str(antenna), str(slow)]) == 0
    assert "violations = 0" in capsys.readouterr().out
    assert flow_report.main(["figures", "--drc", str(tmp_path / "none.rpt"), "--antenna", str(antenna), str(slow)]) == 1


def test_constraints_refuse_a_failed_load_run(tmp_path):
    log = tmp_path / "pin_load.log"
    log.write_text("test_load_ff = 55.1\n")
    template = tmp_path / "constraint.sdc"
    template.write_text("create_clock\n")
    assert flow_report.main(["constraints", "--pin-load", str(log), "--pad-liberty",
                             os.path.join(CASES, "sequencer_slew.lib"), "--template", str(template)]) == 1
