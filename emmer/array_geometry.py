"""Unit positions of the drawn array, its centroids and its errors under a capacitance gradient.

The positions come from Magic's extraction of the written GDS (build/layout/array.ext), where each
cap_cmim device line holds its lower-left corner, its size and its two terminal nets.
"""

import numpy as np

from .array_netlist import UNIT_NETS, UNITS

# the kit gives no gradient, so both are stresses of 1 % over 100 um, ten times the kit's random
# sigma of one unit (1 %/sqrt(area), 0.11 % for 9.08 x 9.08 um)
LINEAR_PER_UM = 1e-4
BOWL_PER_UM2 = 1e-6


def read_units(path):
    """Centre in um of each unit's device, keyed (side, unit), from a Magic .ext file."""
    scale = None
    units = {}
    with open(path) as handle:
        for line in handle:
            if line.startswith("scale "):
                fields = line.split()
                if len(fields) != 4:
                    raise ValueError(f"{path}: bad scale line {line.strip()!r}")
                scale = float(fields[3]) / 100
            if not line.startswith("device ") or " cap_cmim " not in line:
                continue
            fields = line.split()
            try:
                x1, y1 = float(fields[3]), float(fields[4])
                size = {key: float(value) for key, value in
                        (field.split("=") for field in fields[7:9])}
                nets = frozenset((fields[10].strip('"').upper(), fields[13].strip('"').upper()))
            except (IndexError, ValueError) as error:
                raise ValueError(f"{path}: cannot read {line.strip()!r}") from error
            key = UNIT_NETS.get(nets)
            if key is None:
                continue
            if key in units:
                raise ValueError(f"{path}: two devices for unit {''.join(key)}")
            units[key] = (x1 + size["l"] / 2, y1 + size["w"] / 2)
    if scale is None:
        raise ValueError(f"{path}: no scale line")
    missing = [side + unit for side, unit in UNITS if (side, unit) not in units]
    if missing:
        raise ValueError(f"{path}: no device for units {', '.join(missing)}")
    return {key: (x * scale, y * scale) for key, (x, y) in units.items()}


def positions(units):
    """Positions in the order p1..p8, pf, n1..n8, nf, as an 18 x 2 array."""
    return np.array([units[key] for key in UNITS])


def centroid_offsets(points):
    """Distances from the array's centroid of the P side's, the N side's and each pair's centroid."""
    centre = points.mean(axis=0)
    groups = [points[:9], points[9:]] + [points[[k, k + 9]] for k in range(9)]
    return np.array([np.hypot(*(group.mean(axis=0) - centre)) for group in groups])


def linear_factors(points, angle_deg, per_um=LINEAR_PER_UM):
    direction = np.array([np.cos(np.radians(angle_deg)), np.sin(np.radians(angle_deg))])
    return 1 + per_um * (points - points.mean(axis=0)) @ direction


def bowl_factors(points, per_um2=BOWL_PER_UM2):
    return 1 + per_um2 * np.sum((points - points.mean(axis=0)) ** 2, axis=1)
