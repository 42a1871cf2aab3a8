"""CMP2's input pair is drawn as four devices, which LVS accepts in any order, so the common
centroid of its two halves is held here on the drawn monitor.
"""

import os
import re

import pytest

from conftest import ROOT

NETLIST = os.path.join(ROOT, "design", "stim_channel", "stim_channel.spice")
LAYOUT = os.path.join(ROOT, "build", "mag", "monitor.mag")
PAIR = ["XL3", "XL4", "XL5", "XL6"]

# Magic's unit in this kit's cells, and the centroid check's tolerance for halves of even count
UNIT_UM = 0.01
TOLERANCE_UM = 0.48


def placed(text):
    """{instance: (cell, transform)} of the cells that a .mag file uses."""
    found = {}
    pattern = r"^use (\S+) (\S+)\n(?:timestamp .*\n)?transform (.*)$"
    for cell, instance, transform in re.findall(pattern, text, re.M):
        found[instance] = (cell, tuple(int(word) for word in transform.split()))
    return found


def gates(text, names):
    """{instance: gate net} of transistors in the subcircuit monitor."""
    found = {}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "monitor"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0] in names:
            found[words[0]] = words[2]
    return found


def centroid_gap(layout, netlist, names=PAIR):
    """Distance in um between the centroids of the pair's two halves, which must be drawn as one
    cell in one orientation on one row; raise ValueError where they are not."""
    cells = placed(layout)
    nets = gates(netlist, names)
    for name in names:
        if name not in cells or name not in nets:
            raise ValueError(f"{name} is not drawn or not in the netlist")
    kinds = {cells[name][0] for name in names}
    if len(kinds) != 1:
        raise ValueError(f"the pair is drawn as several cells: {sorted(kinds)}")
    turns = {cells[name][1][:2] + cells[name][1][3:5] for name in names}
    if len(turns) != 1:
        raise ValueError("the pair's devices are drawn in different orientations")
    rows = {cells[name][1][5] for name in names}
    if len(rows) != 1:
        raise ValueError("the pair's devices are not on one row")
    halves = {}
    for name in names:
        halves.setdefault(nets[name], []).append(cells[name][1][2])
    if sorted(len(places) for places in halves.values()) != [2, 2]:
        raise ValueError(f"the pair's gates are not two halves of two: {nets}")
    first, second = (sum(places) / len(places) for places in halves.values())
    return abs(first - second) * UNIT_UM


def read(path):
    with open(path) as handle:
        return handle.read()


def retransform(text, name, transform):
    """The layout text with one instance drawn at another transform."""
    line = "transform " + " ".join(map(str, transform))
    return re.sub(rf"(^use \S+ {name}\n(?:timestamp .*\n)?)transform .*$", rf"\g<1>{line}", text,
                  flags=re.M)


def test_drawn_pair_shares_its_centroid():
    assert centroid_gap(read(LAYOUT), read(NETLIST)) <= TOLERANCE_UM


def test_halves_side_by_side_fail():
    layout = read(LAYOUT)
    cells = placed(layout)
    layout = retransform(layout, "XL4", cells["XL6"][1])
    layout = retransform(layout, "XL6", cells["XL4"][1])
    assert centroid_gap(layout, read(NETLIST)) > TOLERANCE_UM


def test_one_device_mirrored_fails():
    layout = read(LAYOUT)
    transform = placed(layout)["XL6"][1]
    layout = retransform(layout, "XL6", (-transform[0],) + transform[1:])
    with pytest.raises(ValueError, match="orientations"):
        centroid_gap(layout, read(NETLIST))


def test_device_on_another_row_fails():
    layout = read(LAYOUT)
    transform = placed(layout)["XL5"][1]
    layout = retransform(layout, "XL5", transform[:5] + (transform[5] + 2000,))
    with pytest.raises(ValueError, match="one row"):
        centroid_gap(layout, read(NETLIST))


def test_missing_device_fails():
    layout = read(LAYOUT).replace("use monitor_xl3 XL6", "use monitor_xl3 XL60")
    with pytest.raises(ValueError, match="XL6 is not drawn"):
        centroid_gap(layout, read(NETLIST))


def test_three_devices_on_one_gate_fail():
    netlist = read(NETLIST).replace("XL5 LB VBP SL VSS", "XL5 LB O2 SL VSS")
    assert netlist != read(NETLIST)
    with pytest.raises(ValueError, match="two halves of two"):
        centroid_gap(read(LAYOUT), netlist)
