"""Sub-ADC thresholds of the CI deck beside those among the real neighbours, corner by corner.

Usage: python3 -m emmer.subadc_compare build/sweeps/subadc_neighbours/spec
"""

import argparse
import os
import re
import sys

BENCHES = ("subadc", "subadc_neighbours")
MODES = {"": "mid", "_low_cm": "low", "_high_cm": "high"}
COMPARATORS = 14
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
THRESHOLD = re.compile(r"^threshold(_low_cm|_high_cm)?_mv_(\d+)$")
SUMMARY = ("threshold_error_mv", "cm_shift_mv", "decision_ns", "tap_error_rise_mv",
           "tap_error_fall_mv", "undecided", "cycles")


class CompareError(ValueError):
    pass


def read_figures(path):
    """Every `name = number` line of a run log; a line of that form with no number is an error."""
    figures = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line.strip())
                if not match:
                    continue
                try:
                    figures[match[1]] = float(match[2])
                except ValueError:
                    raise CompareError(f"{path}: {match[1]} is not a number: {match[2]!r}") from None
    except OSError as error:
        raise CompareError(f"{path}: {error.strerror}") from None
    return figures


def thresholds(figures, where):
    """Thresholds in mV by (common mode, comparator); all 42 must be there."""
    result = {}
    for name, value in figures.items():
        match = THRESHOLD.match(name)
        if match:
            result[(MODES[match[1] or ""], int(match[2]))] = value
    missing = [f"{mode} {j}" for mode in MODES.values() for j in range(1, COMPARATORS + 1)
               if (mode, j) not in result]
    if missing:
        raise CompareError(f"{where}: no threshold for {', '.join(missing)}")
    return result


def compare(ci, neighbours):
    """Rows (mode, comparator, CI, neighbours, difference) and the row of the largest difference."""
    rows = [(mode, j, ci[(mode, j)], neighbours[(mode, j)], neighbours[(mode, j)] - ci[(mode, j)])
            for mode in MODES.values() for j in range(1, COMPARATORS + 1)]
    worst = max(rows, key=lambda row: abs(row[4]))
    return rows, worst


def corners(spec):
    """Corners run by both benches; a corner that only one of them has is an error."""
    found = []
    for bench in BENCHES:
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            raise CompareError(f"{folder}: no such folder")
        found.append(set(os.listdir(folder)))
    if found[0] != found[1]:
        raise CompareError(f"corners differ: {sorted(found[0] ^ found[1])}")
    if not found[0]:
        raise CompareError(f"{spec}: no corner")
    return sorted(found[0])


def report(spec):
    lines = []
    for corner in corners(spec):
        figures = [read_figures(os.path.join(spec, bench, corner, "run.log")) for bench in BENCHES]
        ci, neighbours = (thresholds(f, f"{bench} {corner}") for f, bench in zip(figures, BENCHES))
        rows, worst = compare(ci, neighbours)
        lines.append(f"{corner}")
        lines.append(f"  {'common mode':12s} {'comparator':>10s} {'CI (mV)':>10s} "
                     f"{'neighbours (mV)':>16s} {'difference (mV)':>16s}")
        for mode, j, value, other, difference in rows:
            lines.append(f"  {mode:12s} {j:10d} {value:10.3f} {other:16.3f} {difference:16.3f}")
        for name in SUMMARY:
            values = [f"{f[name]:.4g}" if name in f else "-" for f in figures]
            lines.append(f"  {name:20s} CI {values[0]:>10s}   neighbours {values[1]:>10s}")
        lines.append(f"  largest difference {worst[4]:.3f} mV, comparator {worst[1]} at the "
                     f"{worst[0]} common mode")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("spec")
    args = parser.parse_args(argv)
    try:
        print(report(args.spec))
    except CompareError as error:
        print(f"subadc_compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
