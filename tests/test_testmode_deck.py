"""Wiring of the test sequencer into the testmode deck."""

import os
import re

from emmer.array_netlist import logical_lines

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PINS = ["test"] + [f"tup{unit}" for unit in range(1, 9)] + [f"tdn{unit}" for unit in range(1, 9)]


def read(path):
    return open(os.path.join(ROOT, path)).read()


def deck_lines():
    return logical_lines(os.path.join(ROOT, "benches/testmode.sp"))


def instance(name):
    found = [line for line in deck_lines() if line.split()[0].lower() == name]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return found[0]


def wrapper_ports():
    text = read("benches/testmode_sequencer.sv")
    header = re.search(r"module testmode_sequencer\s*\((.*?)\);", text, re.S).group(1)
    ports = {"input": [], "output": []}
    direction = None
    for token in re.findall(r"\w+", header):
        if token in ports:
            direction = token
        elif token != "logic":
            ports[direction].append(token)
    return ports


def test_cosim_ports_follow_the_wrapper():
    # d_cosim takes the inputs and then the outputs in the order that the module declares them
    vectors = re.findall(r"\[([^\]]*)\]", instance("asequencer"))
    ports = wrapper_ports()
    assert vectors[0].split() == [f"{name}_logic" for name in ports["input"]]
    assert vectors[1].split() == [f"{name}_logic" for name in ports["output"]]
    assert ports["input"] == ["ph1", "rst_n", "run"]
    assert ports["output"] == PINS


def test_every_test_pin_is_driven_by_the_sequencer_alone():
    for pin in PINS:
        drivers = [line for line in deck_lines()
                   if line[0].lower() in "vrie" and pin in line.split()[1:3]]
        assert drivers == [f"r{pin} {pin}_drive {pin} {{rtest}}"]


def test_deck_loads_the_image_that_make_builds():
    model = next(line for line in deck_lines() if " d_cosim " in line)
    image = re.search(r'sim_args=\["\$ROOT/([^"]+)"\]', model).group(1)
    assert re.search(rf"^{re.escape(image)}:", read("Makefile"), re.M)
