import numpy as np
import pytest

from emmer import array_geometry, post_array
from emmer.array_netlist import UNITS, plate, summing

# p1..p8, pf on the left of a centre at (3, 1), each n unit point-symmetric to its p unit
P_SITES = [(0, 0), (4, 2), (1, 1), (5, 0), (6, 1), (0, 2), (4, 0), (5, 2), (2, 1)]
PITCH = (10.0, 20.0)


def sites_um(p_sites, n_partners=P_SITES):
    p = [(c * PITCH[0], r * PITCH[1]) for c, r in p_sites]
    n = [((6 - c) * PITCH[0], (2 - r) * PITCH[1]) for c, r in n_partners]
    return p + n


def swapped(first, second):
    sites = list(P_SITES)
    sites[first], sites[second] = sites[second], sites[first]
    return sites


def write_ext(path, centres, scale="scale 1000 1 0.5", drop=None):
    lines = ["tech ihp-sg13g2", scale]
    size = 1816
    for (side, unit), (x, y) in zip(UNITS, centres):
        if (side, unit) == drop:
            continue
        x1, y1 = round(x / 0.005 - size / 2), round(y / 0.005 - size / 2)
        lines.append(f'device csubckt cap_cmim {x1} {y1} {x1 + 1} {y1 + 1} w={size} l={size} "None" '
                     f'"{summing(side)}" 5952 0 "{plate(side, unit)}" 0 4802816,8944')
    lines.append('device csubckt cap_cmim 0 0 1 1 w=1816 l=1816 "None" "SHIELD" 5952 0 "SHIELD" 0 1,1')
    path.write_text("\n".join(lines) + "\n")


def test_positions_known(tmp_path):
    path = tmp_path / "array.ext"
    centres = sites_um(P_SITES)
    write_ext(path, centres)
    points = array_geometry.positions(array_geometry.read_units(path))
    assert points == pytest.approx(np.array(centres), abs=0.006)


@pytest.mark.parametrize("drop", [("p", "f"), ("n", "3")])
def test_missing_unit_fails(tmp_path, drop):
    path = tmp_path / "array.ext"
    write_ext(path, sites_um(P_SITES), drop=drop)
    with pytest.raises(ValueError, match="no device"):
        array_geometry.read_units(path)


def test_no_scale_fails(tmp_path):
    path = tmp_path / "array.ext"
    write_ext(path, sites_um(P_SITES), scale="")
    with pytest.raises(ValueError, match="scale"):
        array_geometry.read_units(path)


def test_garbled_device_fails(tmp_path):
    path = tmp_path / "array.ext"
    path.write_text('scale 1000 1 0.5\ndevice csubckt cap_cmim 10 x\n')
    with pytest.raises(ValueError):
        array_geometry.read_units(path)


def test_point_symmetric_sites_share_the_centroid():
    offsets = array_geometry.centroid_offsets(np.array(sites_um(P_SITES)))
    assert np.max(offsets) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(4, 8), (8, 4)])
def test_swap_moves_two_pairs(first, second):
    offsets = array_geometry.centroid_offsets(np.array(sites_um(swapped(first, second))))
    # pf at (6, 1) with nf at (4, 1), p5 at (2, 1) with n5 at (0, 1): both pairs two pitches off
    assert offsets[0] == pytest.approx(0, abs=1e-9)
    assert offsets[2 + 4] == pytest.approx(2 * PITCH[0])
    assert offsets[2 + 8] == pytest.approx(2 * PITCH[0])
    assert np.max(offsets) == pytest.approx(2 * PITCH[0])


def test_linear_gradient_cancels_on_symmetric_pairs():
    points = np.array(sites_um(P_SITES))
    caps = np.full(18, 1e-13)
    figures = post_array.gradient_figures(caps, points)
    assert figures["gradient_linear_ratio_ppm"] == pytest.approx(0, abs=1e-6)
    assert figures["gradient_linear_side_ratio_ppm"] > 100


def test_linear_gradient_sees_a_feedback_pair_off_centre():
    points = np.array(sites_um(swapped(4, 8)))
    caps = np.full(18, 1e-13)
    figures = post_array.gradient_figures(caps, points)

    # along x the feedback pair sits 20 um and pair 5 sits -20 um off the centroid
    ratios = np.array([1 / 1.002] * 7 + [0.998 / 1.002])
    assert figures["gradient_linear_gain_ppm"] == pytest.approx(abs(ratios.mean() - 1) * 1e6, rel=1e-3)
    assert figures["gradient_linear_ratio_ppm"] == pytest.approx(abs(0.998 / 1.002 - 1) * 1e6, rel=1e-3)


def test_bowl_known():
    points = np.array([[0.0, 0.0]] * 9 + [[0.0, 0.0]] * 9)
    points[0] = [30.0, 0.0]
    points[9] = [-30.0, 0.0]
    caps = np.full(18, 1e-13)
    figures = post_array.gradient_figures(caps, points)
    # unit 1 of both sides at 30 um from the centroid, the rest at it
    assert figures["gradient_bowl_ratio_ppm"] == pytest.approx(1e-6 * 900 * 1e6, rel=1e-3)
