import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def netlist_ports():
    match = re.search(r"^\.subckt\s+bisphase_bandpass\s+(.*)$", read("circuit/bisphase_bandpass.spice"), re.M)
    assert match, "no bisphase_bandpass subcircuit"
    return match.group(1).split()


def blackbox_ports():
    text = read("views/bisphase_bandpass.v")
    match = re.search(r"module\s+bisphase_bandpass\s*\((.*?)\);", text, re.S)
    assert match, "no bisphase_bandpass module"
    return [re.fullmatch(r"\s*(input|output|inout)\s+(\w+)\s*", item).group(2)
            for item in match.group(1).split(",")]


def test_blackbox_has_the_netlist_ports_in_order():
    assert blackbox_ports() == netlist_ports()


def test_pin_map_lists_every_port():
    rows = re.findall(r"^\| (\w+) \| (?:input|output|inout) ", read("doc/pin_map.md"), re.M)
    assert sorted(set(rows)) == sorted(netlist_ports())
