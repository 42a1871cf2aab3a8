import os
import subprocess
import sys

import pytest

import rail_resistance
from conftest import ROOT

SCRIPT = os.path.join(ROOT, "benches", "rail_resistance.py")


def netlist(tmp_path, body, name="rail.spice"):
    path = tmp_path / name
    path.write_text("* rail, rc\n.subckt dac D0 D1 G S B\n" + body + ".ends dac\n")
    return str(path)


def unit(name, drain, source):
    return f"{name} {drain} G {source} B sg13_hv_nmos w=3u l=3u\n"


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_series(tmp_path):
    path = netlist(tmp_path, "Rw0 S S__1 1\nRw1 S__1 S__2 2\n" + unit("X0", "D0", "S__2"))
    values = rail_resistance.resistances(rail_resistance.read(path))
    assert values["X0"] == pytest.approx(3.0)


def test_parallel(tmp_path):
    path = netlist(tmp_path, "Rw0 S S__1 2\nRw1 S S__1 2\n" + unit("X0", "D0", "S__1"))
    values = rail_resistance.resistances(rail_resistance.read(path))
    assert values["X0"] == pytest.approx(1.0)


# unbalanced bridge: 1 and 2 ohm from the pin, 2 and 1 ohm to the unit, 1 ohm across; 7/5 ohm
BRIDGE = "Rw0 S S__a 1\nRw1 S S__b 2\nRw2 S__a S__c 2\nRw3 S__b S__c 1\nRw4 S__a S__b 1\n"


def test_bridge(tmp_path):
    path = netlist(tmp_path, BRIDGE + unit("X0", "D0", "S__c"))
    values = rail_resistance.resistances(rail_resistance.read(path))
    assert values["X0"] == pytest.approx(1.4)


def test_two_pins_joined(tmp_path):
    # a 2 ohm line with a pin named S at each end, the unit in its middle
    path = netlist(tmp_path, "R0 S S.n1 1\nR1 S.n1 S 1\n" + unit("X0", "D0", "S.n1"))
    values = rail_resistance.resistances(rail_resistance.read(path))
    assert values["X0"] == pytest.approx(0.5)


def test_extra_pin(tmp_path):
    path = netlist(tmp_path, "Rw0 S S__1 1\nRw1 S__1 S__2 1\n" + unit("X0", "D0", "S__1"))
    rail = rail_resistance.read(path)
    assert rail_resistance.resistances(rail)["X0"] == pytest.approx(1.0)
    assert rail_resistance.resistances(rail, ["S__2"])["X0"] == pytest.approx(0.5)


@pytest.mark.parametrize("far, near", [("X0", "X1"), ("X1", "X0")])
@pytest.mark.parametrize("flipped", [False, True])
def test_farthest(tmp_path, far, near, flipped):
    units = [unit(far, "D0", "S__3"), unit(near, "D1", "S__1")]
    if flipped:
        units.reverse()
    path = netlist(tmp_path, "Rw0 S S__1 1\nRw1 S__1 S__3 2.5\n" + "".join(units))
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert f"farthest unit {far}," in result.stdout
    assert figures(result.stdout) == {"rail_far_ohm": pytest.approx(3.5), "rail_near_ohm": pytest.approx(1.0)}


def test_dummies_are_not_units(tmp_path):
    path = netlist(tmp_path, "Rw0 S S__1 1\nRw1 S__1 S__2 5\n" + unit("X0", "D0", "S__1")
                   + "X1 S__2 S__2 S__2 B sg13_hv_nmos w=3u l=3u\n")
    assert list(rail_resistance.resistances(rail_resistance.read(path))) == ["X0"]


def test_second_method_ngspice(tmp_path):
    path = netlist(tmp_path, BRIDGE + unit("X0", "D0", "S__c") + unit("X1", "D1", "S__a"))
    deck = tmp_path / "far.sp"
    result = run(path, "--deck", str(deck))
    assert result.returncode == 0, result.stderr
    here = figures(result.stdout)["rail_far_ohm"]
    spice = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert spice.returncode == 0, spice.stderr
    volts = [float(line.split("=")[1]) for line in spice.stdout.splitlines() if line.startswith("v(")]
    assert volts == [pytest.approx(here, rel=1e-6)]
    assert here == pytest.approx(1.4)


# inputs that must fail

def test_missing_file(tmp_path):
    result = run(str(tmp_path / "none.spice"))
    assert result.returncode == 1
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("line", ["Rw9 S__1 S__2 abc\n", "Rw9 S__1 2\n", "?? S S__1\n"])
def test_garbled(tmp_path, line):
    path = netlist(tmp_path, "Rw0 S S__1 1\n" + line + unit("X0", "D0", "S__1"))
    result = run(path)
    assert result.returncode == 1
    assert path in result.stderr


def test_net_not_found(tmp_path):
    path = netlist(tmp_path, "Rw0 S S__1 1\n" + unit("X0", "D0", "S__1"))
    result = run(path, "--net", "VSS")
    assert result.returncode == 1
    assert "net VSS not found" in result.stderr


def test_no_resistors(tmp_path):
    path = netlist(tmp_path, unit("X0", "D0", "S"))
    result = run(path)
    assert result.returncode == 1
    assert "no resistors" in result.stderr


def test_falls_apart(tmp_path):
    path = netlist(tmp_path, "Rw0 S S__1 1\nRw1 S__2 S__3 1\n" + unit("X0", "D0", "S__1")
                   + unit("X1", "D1", "S__3"))
    result = run(path)
    assert result.returncode == 1
    assert "falls apart" in result.stderr


def test_short_to_another_net(tmp_path):
    path = netlist(tmp_path, "Rw0 S S__1 1\nRw1 S__1 D0 1\n" + unit("X0", "D0", "S__1"))
    result = run(path)
    assert result.returncode == 1
    assert "joins net S to another net" in result.stderr
