import os
import subprocess
import sys

import pytest

import linearity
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


# both units on one series rail, 1 ohm from the pin to the near one and 2 ohm on to the far one
@pytest.mark.parametrize("far, near", [("X0", "X1"), ("X1", "X0")])
def test_node_voltages(tmp_path, far, near):
    path = netlist(tmp_path, "Rw0 S S__1 1\nRw1 S__1 S__2 2\n" + unit(far, "D0", "S__2")
                   + unit(near, "D1", "S__1"))
    network = rail_resistance.Network(rail_resistance.read(path))
    volts = network.voltages({far: 4e-6, near: 4e-6})
    assert volts == {far: pytest.approx(16e-6), near: pytest.approx(8e-6)}


def dac(tmp_path, ohms, drains=None):
    """A binary DAC whose every unit has a resistor of its own to the pin, 1 ohm unless OHMS says."""
    drains = drains or ["DREF"] + [f"D{bit}" for bit in range(5) for _ in range(2 ** bit)]
    body = ""
    for number, drain in enumerate(drains):
        body += f"Rw{number} S S__{number} {ohms.get(number, 1)}\n"
        body += unit(f"X{number}", drain, f"S__{number}")
    path = tmp_path / "dac.spice"
    path.write_text("* dac, rc\n.subckt dac D0 D1 D2 D3 D4 DREF G S B\n" + body + ".ends dac\n")
    return str(path)


def bit_line(text, bit):
    return next(line for line in text.splitlines() if line.startswith(f"bit {bit}:"))


# unit 0 is the reference and unit 1 the LSB; the farther one sits 36 uV higher at 4 uA
@pytest.mark.parametrize("far, rise, error", [(1, "+", "-"), (0, "-", "+")])
def test_bit_error_sign(tmp_path, far, rise, error):
    result = run(dac(tmp_path, {far: 10}), "--gm-id", "6", "--code", "1")
    assert result.returncode == 0, result.stderr
    line = bit_line(result.stdout, 0)
    assert f"{rise}36.000 uV over the reference" in line
    assert f"error {error}0.00022 LSB" in line
    assert bit_line(result.stdout, 1).endswith("off")


def test_msb_far(tmp_path):
    # every MSB unit 36 uV above the reference loses 216 ppm, 16 of them lose 0.003456 LSB
    result = run(dac(tmp_path, {number: 10 for number in range(16, 32)}), "--gm-id", "6")
    assert result.returncode == 0, result.stderr
    error = -16 * 6 * 36e-6
    currents = [code + error * (code >= 16) for code in range(32)]
    dnl, inl, _ = linearity.linearity(currents)
    assert figures(result.stdout) == {"rail_dnl_lsb": pytest.approx(dnl, rel=1e-4),
                                      "rail_inl_lsb": pytest.approx(inl, rel=1e-4)}


# inputs that must fail

def test_missing_file(tmp_path):
    result = run(str(tmp_path / "none.spice"))
    assert result.returncode == 1
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("line", ["Rw9 S__1 S__2 abc\n", "Rw9 S__1 2\n", "?? S S__1\n"])
@pytest.mark.parametrize("mode", [[], ["--gm-id", "6"]])
def test_garbled(tmp_path, line, mode):
    path = netlist(tmp_path, "Rw0 S S__1 1\n" + line + unit("X0", "D0", "S__1"))
    result = run(path, *mode)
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


def test_missing_group(tmp_path):
    drains = [f"D{bit}" for bit in range(5) for _ in range(2 ** bit)]
    result = run(dac(tmp_path, {}, drains), "--gm-id", "6")
    assert result.returncode == 1
    assert "no unit has its drain on DREF" in result.stderr


def test_drain_in_no_group(tmp_path):
    drains = ["DREF", "VX"] + [f"D{bit}" for bit in range(5) for _ in range(2 ** bit)]
    result = run(dac(tmp_path, {}, drains), "--gm-id", "6")
    assert result.returncode == 1
    assert "X1 has its drain on VX" in result.stderr


@pytest.mark.parametrize("option, code", [(["--code", "31"], 0), (["--code", "32"], 2),
                                          (["--code", "-1"], 2), (["--gm-id", "0"], 2)])
def test_option_limits(tmp_path, option, code):
    result = run(dac(tmp_path, {}), "--gm-id", "6", *option)
    assert result.returncode == code, result.stderr
