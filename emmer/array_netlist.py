"""Unit devices and coupling capacitors of the array subcircuit in a SPICE netlist."""

import re
from dataclasses import dataclass

SIDES = ("p", "n")
UNIT_NAMES = ("1", "2", "3", "4", "5", "6", "7", "8", "f")
UNITS = tuple((side, unit) for side in SIDES for unit in UNIT_NAMES)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    pass


@dataclass
class Array:
    devices: dict
    couplings: dict


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(path):
    lines = []
    try:
        with open(path) as handle:
            for raw in handle:
                line = raw.strip()
                if not line or line.startswith("*"):
                    continue
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                else:
                    lines.append(line)
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror or error}") from error
    return lines


def plate(side, unit):
    return f"BP{side.upper()}{unit.upper()}"


def summing(side):
    return f"SUM{side.upper()}"


# each unit's device joins its side's summing node and its own bottom plate
UNIT_NETS = {frozenset((summing(side), plate(side, unit))): (side, unit) for side, unit in UNITS}


def read_array(path):
    """Unit devices, found by the nets that they join, and plain capacitors of the array."""
    devices, couplings = {}, {}
    subcircuits, inside = 0, False
    for line in logical_lines(path):
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "array"
            subcircuits += inside
            continue
        if word.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue

        if word.startswith("x") and len(fields) > 3 and fields[3].lower() == "cap_cmim":
            key = UNIT_NETS.get(frozenset((fields[1].upper(), fields[2].upper())))
            if key is None:
                continue
            if key in devices:
                raise NetlistError(f"{path}: {devices[key]} and {word} both join "
                                   f"{summing(key[0])} and {plate(*key)}")
            devices[key] = word
        elif word.startswith("c"):
            if len(fields) < 4:
                raise NetlistError(f"{path}: capacitor {fields[0]} has no value")
            nets = frozenset((fields[1].upper(), fields[2].upper()))
            try:
                value = spice_number(fields[3])
            except NetlistError as error:
                raise NetlistError(f"{path}: {fields[0]}: {error}") from error
            couplings[nets] = couplings.get(nets, 0.0) + value

    if subcircuits != 1:
        raise NetlistError(f"{path}: {subcircuits} array subcircuits, expected one")
    missing = [f"{side}{unit}" for side, unit in UNITS if (side, unit) not in devices]
    if missing:
        raise NetlistError(f"{path}: no array device for units {', '.join(missing)}")
    return Array(devices, couplings)


def device_order(array):
    """Instance names of the units, p1 to p8, pf, n1 to n8, nf."""
    return [array.devices[key] for key in UNITS]


def coupling(array, first, second):
    return array.couplings.get(frozenset((first, second)), 0.0)


def effective(array, device_f):
    """Each unit's capacitance on its own side: the device, plus its bottom plate's coupling to its
    own summing node, less the coupling to the other side's summing node."""
    result = {}
    for side, unit in UNITS:
        other = "n" if side == "p" else "p"
        bottom = plate(side, unit)
        result[(side, unit)] = (device_f[(side, unit)] + coupling(array, bottom, summing(side))
                                - coupling(array, bottom, summing(other)))
    return result
