"""Structure of the hand-written parents: instance pin counts and net names."""

import glob
import os

import pytest

from emmer.array_netlist import logical_lines

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARENTS = ["spice/stage.spice", "spice/subadc.spice"]
KIT_DEVICES = {"cap_cmim": 2, "rppd": 3, "sg13_lv_nmos": 4, "sg13_lv_pmos": 4}


def subckts(path):
    """Ports and instances of every .subckt in a file."""
    result = {}
    current = None
    for line in logical_lines(path):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            current = fields[1].lower()
            result[current] = {"ports": fields[2:], "instances": []}
        elif head.startswith(".ends"):
            current = None
        elif current and head.startswith("x"):
            nodes = [f for f in fields[1:] if "=" not in f]
            result[current]["instances"].append((fields[0], nodes[:-1], nodes[-1].lower()))
        elif current and head[0] in "crv":
            result[current]["instances"].append((fields[0], fields[1:3], None))
    return result


def known_ports():
    ports = dict(KIT_DEVICES)
    for path in glob.glob(os.path.join(ROOT, "build/cells/*.spice")) + [os.path.join(ROOT, p) for p in PARENTS]:
        for name, body in subckts(path).items():
            ports[name] = len(body["ports"])
    return ports


@pytest.mark.parametrize("parent", PARENTS)
def test_instance_pin_counts(parent):
    ports = known_ports()
    for name, body in subckts(os.path.join(ROOT, parent)).items():
        for instance, nodes, cell in body["instances"]:
            if cell is None:
                continue
            assert cell in ports, f"{parent}: {instance} uses unknown cell {cell}"
            assert len(nodes) == ports[cell], f"{parent}: {instance} has {len(nodes)} pins, {cell} has {ports[cell]}"


@pytest.mark.parametrize("parent", PARENTS)
def test_no_net_differs_from_a_port_by_case_alone(parent):
    # ngspice folds case, so such a net is silently the port
    for name, body in subckts(os.path.join(ROOT, parent)).items():
        ports = set(body["ports"])
        folded = {p.lower(): p for p in ports}
        for instance, nodes, _ in body["instances"]:
            for node in nodes:
                if node not in ports and node.lower() in folded:
                    pytest.fail(f"{parent}: {instance} net {node} is the port {folded[node.lower()]}")
