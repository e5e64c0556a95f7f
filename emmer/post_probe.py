"""Figures of the array probe bench: coupling of each line beside the array to the summing nodes."""

import os
import re
import sys

import numpy as np

from .printed import read_columns


def read_lines(path):
    """Source names of the probe's lines, in the order that the deck drives them."""
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"^set lines = \(([^)]*)\)", text, re.MULTILINE)
    if not match or not match.group(1).split():
        raise ValueError(f"{path}: no line sources")
    return [name[1:] if name.startswith("v") else name for name in match.group(1).split()]


def read_caps(path, count):
    rows = read_columns(path, 3)
    if len(rows) != count:
        raise ValueError(f"{path}: {len(rows)} lines measured, the probe has {count}")
    caps = np.array(rows)
    if not np.all(np.isfinite(caps)) or np.any(caps < 0):
        raise ValueError(f"{path}: capacitances must be finite and not negative")

    # a line that draws no current at all was not driven or not extracted
    if np.any(caps[:, 0] <= 0):
        raise ValueError(f"{path}: a line with no capacitance of its own")
    return caps


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR", ".")
    caps_path = argv[0] if argv else os.path.join(folder, "array_probe_caps.txt")
    lines_path = argv[1] if len(argv) > 1 else os.path.join("build", "layout", "array_probe_sources.spice")
    try:
        names = read_lines(lines_path)
        caps = read_caps(caps_path, len(names))
    except (OSError, ValueError) as error:
        print(f"probe post: {error}", file=sys.stderr)
        return 1
    for name, (total, to_sump, to_sumn) in zip(names, caps):
        print(f"{name}_total_ff = {total * 1e15:.4f}")
        print(f"{name}_sump_af = {to_sump * 1e18:.3f}")
        print(f"{name}_sumn_af = {to_sumn * 1e18:.3f}")
    worst = int(np.argmax(np.max(caps[:, 1:], axis=1)))
    print(f"coupling_max_af = {np.max(caps[:, 1:]) * 1e18:.3f}")
    print(f"coupling_worst_line = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
