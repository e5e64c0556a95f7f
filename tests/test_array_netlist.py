from pathlib import Path

import pytest

from emmer import array_netlist
from emmer.array_netlist import UNITS, NetlistError, effective, read_array, spice_number

CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED_DEVICES = ["x15", "x4", "x13", "x6", "x2", "x8", "x18", "x7", "x12",
                     "x5", "x14", "x11", "x0", "x16", "x9", "x19", "x10", "x3"]
FEMTO = 1e-15


def device_values():
    """A distinct value for every unit, so that a unit read from another's device shows."""
    return {key: (125 + 0.01 * index) * FEMTO for index, key in enumerate(UNITS)}


def test_spice_numbers():
    assert spice_number("1.5f") == pytest.approx(1.5e-15)
    assert spice_number("0.3fF") == pytest.approx(0.3e-15)
    assert spice_number("2.2MEG") == pytest.approx(2.2e6)
    assert spice_number("-3e-3") == pytest.approx(-3e-3)
    assert spice_number("10pF") == pytest.approx(1e-11)
    with pytest.raises(NetlistError):
        spice_number("1.2.3")


def test_units_are_mapped_by_the_nets_they_join():
    array = read_array(CASES / "array_extracted.spice")
    assert array_netlist.device_order(array) == EXTRACTED_DEVICES


@pytest.mark.parametrize("unit, device", [(("p", "3"), "x13"), (("p", "f"), "x12"),
                                          (("n", "3"), "x11"), (("n", "f"), "x3")])
def test_either_node_order_names_the_unit(unit, device):
    # p units list SUMP first, n units list their bottom plate first
    assert read_array(CASES / "array_extracted.spice").devices[unit] == device


def test_effective_capacitance_known():
    array = read_array(CASES / "array_extracted.spice")
    devices = device_values()
    units = effective(array, devices)

    # p3: 0.6 + 0.4 fF to SUMP less 0.2 fF to SUMN, its coupling to BPN3 and the shield aside
    assert units[("p", "3")] - devices[("p", "3")] == pytest.approx(0.8 * FEMTO, abs=1e-20)
    # n3: 1.4 fF to SUMN less 0.3 fF to SUMP
    assert units[("n", "3")] - devices[("n", "3")] == pytest.approx(1.1 * FEMTO, abs=1e-20)
    assert units[("p", "f")] - devices[("p", "f")] == pytest.approx(0.5 * FEMTO, abs=1e-20)
    assert units[("n", "f")] - devices[("n", "f")] == pytest.approx(-0.25 * FEMTO, abs=1e-20)
    others = [key for key in UNITS if key[1] not in ("3", "f")]
    assert [units[key] for key in others] == [devices[key] for key in others]


def test_subcircuits_other_than_the_array_are_left_out():
    array = read_array(CASES / "array_extracted.spice")
    assert array.devices[("p", "1")] == "x15"
    assert array_netlist.coupling(array, "BPP1", "SUMP") == 0


@pytest.mark.parametrize("case", ["array_magic_incomplete.spice", "array_magic_garbled.spice",
                                  "array_magic_twice.spice", "array_magic_renamed.spice",
                                  "array_extracted_garbled.spice", "no_such_netlist.spice"])
def test_missing_or_garbled_netlist_fails(case):
    with pytest.raises(NetlistError):
        read_array(CASES / case)
