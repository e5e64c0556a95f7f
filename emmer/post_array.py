"""Figures of the array bench: ratios and DNL from the unit capacitances that the deck writes, and
the centroids and gradient errors of the drawn units."""

import os
import sys

import numpy as np

from . import array_geometry
from .dnl import dnl_lsb, step_errors_lsb
from .printed import read_columns

UNITS = 18


def read_caps(path):
    values = [row[0] for row in read_columns(path, 1)]
    if len(values) != UNITS:
        raise ValueError(f"{path}: {len(values)} capacitances, expected {UNITS}")
    caps = np.array(values)
    if np.any(~np.isfinite(caps)) or np.any(caps <= 0):
        raise ValueError(f"{path}: capacitances must be positive")
    return caps


def ratios(caps):
    """Differential unit-to-feedback ratios of units 1 to 8: (C_pk + C_nk)/(C_pf + C_nf)."""
    positive, negative = caps[:9], caps[9:]
    return (positive[:8] + negative[:8]) / (positive[8] + negative[8])


def side_ratio_errors(caps):
    """Errors of C_pk/C_pf and C_nk/C_nf against one, units 1 to 8 of each side."""
    positive, negative = caps[:9], caps[9:]
    return np.concatenate((positive[:8] / positive[8], negative[:8] / negative[8])) - 1


def gradient_figures(caps, points):
    """Largest changes of the differential ratios, their mean (the gain) and the side ratios, and the
    DNL, under linear gradients in twelve directions and under a bowl about the array's centroid."""
    base, base_side = ratios(caps), side_ratio_errors(caps)
    cases = {"linear": [array_geometry.linear_factors(points, angle) for angle in range(0, 180, 15)],
             "bowl": [array_geometry.bowl_factors(points)]}
    figures = {}
    for name, factors in cases.items():
        change = np.array([ratios(caps * factor) - base for factor in factors])
        side = np.array([side_ratio_errors(caps * factor) - base_side for factor in factors])
        figures[f"gradient_{name}_gain_ppm"] = np.max(np.abs(change.mean(axis=1))) * 1e6
        figures[f"gradient_{name}_ratio_ppm"] = np.max(np.abs(change)) * 1e6
        figures[f"gradient_{name}_side_ratio_ppm"] = np.max(np.abs(side)) * 1e6
        figures[f"gradient_{name}_dnl_lsb"] = max(dnl_lsb(ratios(caps * factor)) for factor in factors)
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "array_caps.txt")
    extraction = argv[1] if len(argv) > 1 else os.path.join("build", "layout", "array.ext")
    try:
        caps = read_caps(path)
        points = array_geometry.positions(array_geometry.read_units(extraction))
    except (OSError, ValueError) as error:
        print(f"array post: {error}", file=sys.stderr)
        return 1
    for side, offset in (("p", 0), ("n", 9)):
        for unit in range(9):
            name = f"{unit + 1}" if unit < 8 else "f"
            print(f"cap_{side}{name}_ff = {caps[offset + unit] * 1e15:.4f}")
    unit_ratios = ratios(caps)
    for unit, ratio in enumerate(unit_ratios, start=1):
        print(f"ratio_{unit}_ppm = {(ratio - 1) * 1e6:.1f}")
    print(f"ratio_error_max_pct = {np.max(np.abs(side_ratio_errors(caps))) * 100:.5f}")
    steps = step_errors_lsb(unit_ratios)
    print(f"step_error_max_lsb = {np.max(steps):.5f}")
    print(f"step_error_min_lsb = {np.min(steps):.5f}")
    print(f"dnl_lsb = {dnl_lsb(unit_ratios):.5f}")

    offsets = array_geometry.centroid_offsets(points)
    print(f"centroid_p_um = {offsets[0]:.3f}")
    print(f"centroid_n_um = {offsets[1]:.3f}")
    print(f"centroid_pair_max_um = {np.max(offsets[2:]):.3f}")
    print(f"centroid_offset_max_um = {np.max(offsets):.3f}")
    for name, value in gradient_figures(caps, points).items():
        print(f"{name} = {value:.4f}" if name.endswith("lsb") else f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
