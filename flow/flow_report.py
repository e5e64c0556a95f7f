import argparse
import math
import re
import sys

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
OUTPUT_POINT = re.compile(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+([\^v])\s+(\S+)\s+\(out\)\s*$")
ANTENNA = re.compile(r"Found (\d+) (pin|net) violations")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
NET_TOTAL = re.compile(r"^\s*Total capacitance:\s*(\S+?)(?:-(\S+))?\s*$", re.MULTILINE)


class ReportError(Exception):
    pass


def number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{source}: '{text}' is not a number")
    if not math.isfinite(value):
        raise ReportError(f"{source}: {text} is not finite")
    return value


def read_figures(text, names, source):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in values:
            raise ReportError(f"{source}: {name} printed twice")
        values[name] = number(match.group(2), source)
    missing = [name for name in names if name not in values]
    if missing:
        raise ReportError(f"{source}: no {', '.join(missing)}")
    return values


def worst_slacks(logs):
    if not logs:
        raise ReportError("no timing run")
    setup = []
    hold = []
    for source, text in logs.items():
        values = read_figures(text, ["setup_slack_ns", "hold_slack_ns"], source)
        # OpenSTA gives 1e30 where nothing is constrained
        for name, value in values.items():
            if abs(value) >= 1e6:
                raise ReportError(f"{source}: {name} = {value}, no constrained path")
        setup.append(values["setup_slack_ns"])
        hold.append(values["hold_slack_ns"])
    return min(setup), min(hold)


def antenna_violations(text, source):
    counts = {}
    for count, kind in ANTENNA.findall(text):
        if kind in counts:
            raise ReportError(f"{source}: {kind} violations reported twice")
        counts[kind] = int(count)
    if set(counts) != {"pin", "net"}:
        raise ReportError(f"{source}: no antenna check result")
    return counts["net"]


def route_violations(text):
    return len(DRC_ENTRY.findall(text))


def liberty_cell_pin_capacitance(text, cell, pin, source):
    start = re.search(r"\bcell\s*\(\s*\"?%s\"?\s*\)" % re.escape(cell), text)
    if not start:
        raise ReportError(f"{source}: no cell {cell}")
    rest = text[start.end():]
    following = re.search(r"\bcell\s*\(", rest)
    body = rest[:following.start()] if following else rest
    pin_start = re.search(r"\bpin\s*\(\s*\"?%s\"?\s*\)" % re.escape(pin), body)
    if not pin_start:
        raise ReportError(f"{source}: no pin {cell}/{pin}")
    capacitance = re.search(r"\bcapacitance\s*:\s*([^;\s]+)\s*;", body[pin_start.end():])
    if not capacitance:
        raise ReportError(f"{source}: no capacitance on {cell}/{pin}")
    return number(capacitance.group(1), source)


def slew_span(text, source):
    # fraction of the full swing that Liberty's slew spans, each edge
    spans = {}
    for edge in ("rise", "fall"):
        limits = []
        for bound in ("lower", "upper"):
            match = re.search(r"slew_%s_threshold_pct_%s\s*:\s*([^;\s]+)\s*;" % (bound, edge), text)
            if not match:
                raise ReportError(f"{source}: no slew_{bound}_threshold_pct_{edge}")
            limits.append(number(match.group(1), source))
        spans[edge] = (limits[1] - limits[0]) / 100
        if not 0 < spans[edge] <= 1:
            raise ReportError(f"{source}: slew thresholds {limits} of the {edge} edge")
    derate = re.search(r"slew_derate_from_library\s*:\s*([^;\s]+)\s*;", text)
    if derate and number(derate.group(1), source) != 1:
        raise ReportError(f"{source}: slew_derate_from_library is not 1")
    return spans


def latest_outputs(report, source):
    # the latest arrival at any output port, and its slew, for each edge
    latest = {}
    for line in report.splitlines():
        match = OUTPUT_POINT.match(line)
        if not match:
            continue
        slew = number(match.group(1), source)
        arrival = number(match.group(3), source)
        edge = "rise" if match.group(4) == "^" else "fall"
        if edge not in latest or arrival > latest[edge][0]:
            latest[edge] = (arrival, slew, match.group(5))
    for edge in ("rise", "fall"):
        if edge not in latest:
            raise ReportError(f"{source}: no {edge} path to an output")
    return latest


def clock_load(report, source):
    # the larger of the rise and fall figures of report_net on the clock, in pF
    found = NET_TOTAL.findall(report)
    if len(found) != 1:
        raise ReportError(f"{source}: expected one total capacitance of the clock net, found {len(found)}")
    low, high = found[0]
    return max(number(low, source), number(high or low, source))


def timing_parameters(report, liberty, report_source, liberty_source):
    latest = latest_outputs(report, report_source)
    spans = slew_span(liberty, liberty_source)
    return {
        "seq_rise_delay": latest["rise"][0] * 1e-9,
        "seq_fall_delay": latest["fall"][0] * 1e-9,
        "seq_rise_time": latest["rise"][1] / spans["rise"] * 1e-9,
        "seq_fall_time": latest["fall"][1] / spans["fall"] * 1e-9,
        "seq_clock_load": clock_load(report, report_source) * 1e-12,
    }


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")


def constraints(arguments):
    loads = read_figures(read(arguments.pin_load), ["test_load_ff", "unit_load_ff"], arguments.pin_load)
    for name, value in loads.items():
        if value <= 0:
            raise ReportError(f"{arguments.pin_load}: {name} = {value}")
    pad = liberty_cell_pin_capacitance(read(arguments.pad_liberty), arguments.pad_cell, arguments.pad_pin,
                                       arguments.pad_liberty)
    print(f"set stage_load_pf {loads['unit_load_ff'] * 1e-3:.6f}")
    print(f"set test_load_pf {loads['test_load_ff'] * 1e-3:.6f}")
    print(f"set tester_load_pf {pad:.6f}")
    print(read(arguments.template), end="")


def figures(arguments):
    setup, hold = worst_slacks({path: read(path) for path in arguments.timing})
    violations = route_violations(read(arguments.drc)) + antenna_violations(read(arguments.antenna),
                                                                            arguments.antenna)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")


def timing(arguments):
    values = timing_parameters(read(arguments.report), read(arguments.liberty), arguments.report, arguments.liberty)
    lines = [
        f"* generated by {arguments.generator}, do not edit",
        f"* OpenSTA on the routed sequencer at {arguments.corner}, with its parasitics and the stage's pin loads",
        "* delay from PH1 to the latest drive at 50 %, that drive's ramp over the full swing, and the",
        "* routed clock net's pin and wire capacitance on PH1",
        ".param " + " ".join(f"{name}={value:.4e}" for name, value in values.items()),
    ]
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("constraints")
    command.add_argument("--pin-load", required=True)
    command.add_argument("--pad-liberty", required=True)
    command.add_argument("--pad-cell", default="sg13g2_IOPadOut4mA")
    command.add_argument("--pad-pin", default="c2p")
    command.add_argument("--template", required=True)
    command.set_defaults(action=constraints)

    command = commands.add_parser("figures")
    command.add_argument("--drc", required=True)
    command.add_argument("--antenna", required=True)
    command.add_argument("timing", nargs="+")
    command.set_defaults(action=figures)

    command = commands.add_parser("timing")
    command.add_argument("--report", required=True)
    command.add_argument("--liberty", required=True)
    command.add_argument("--corner", required=True)
    command.add_argument("--generator", required=True)
    command.add_argument("--output", required=True)
    command.set_defaults(action=timing)

    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
