"""The Verilator model of the sequencer, run alone through d_cosim, keeps the phase table that the
Icarus bench holds on the RTL."""

import os
import re
import subprocess

import pytest

from conftest import ROOT

MODEL = os.path.join(ROOT, "build", "cosim", "short", "stim_ctrl.so")


def run(folder, model):
    with open(os.path.join(ROOT, "tests", "cases", "cosim_phases.sp")) as handle:
        deck = handle.read().replace("@MODEL@", model)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M))
    return result, {name: float(value) for name, value in figures.items()
                    if re.match(r"^-?[\d.]+e[-+]\d+$", value)}


def test_model_built():
    assert os.path.isfile(MODEL), f"{MODEL} is missing; make cosim builds it"


def test_short_phase_table(tmp_path):
    result, times = run(str(tmp_path), MODEL)
    assert result.returncode == 0, result.stdout[-2000:]
    us = {name: value * 1e6 for name, value in times.items()}
    start = us["smp_rise"]
    assert us["smp_fall"] - start == pytest.approx(50, abs=0.01)
    assert us["smp_fall"] - us["sg_fall"] == pytest.approx(1, abs=0.01)
    assert us["dn_fall"] - us["smp_fall"] == pytest.approx(10, abs=0.01)
    assert us["cat_rise"] - us["dn_fall"] == pytest.approx(0, abs=0.01)
    assert us["cat_fall"] - us["cat_rise"] == pytest.approx(100, abs=0.01)
    assert us["dp_fall"] - us["cat_fall"] == pytest.approx(10, abs=0.01)
    assert us["ano_fall"] - us["ano_rise"] == pytest.approx(100, abs=0.01)
    assert us["en_fall"] == pytest.approx(us["ano_fall"], abs=0.01)
    assert us["sht_rise"] - us["ano_fall"] == pytest.approx(10, abs=0.01)
    assert us["smp_next"] - start == pytest.approx(372, abs=0.01)


def test_missing_model_fails(tmp_path):
    result, times = run(str(tmp_path), os.path.join(str(tmp_path), "nothere.so"))
    assert result.returncode != 0 or "smp_rise" not in times


SUFFIX = {"u": 1e-6, "n": 1e-9}


def value(text, parameters):
    """A pulse field of the phase include: a number with u or n, or a braced sum of such and names."""
    text = text.strip("{}")
    total = 0.0
    for sign, term in re.findall(r"([+-]?)\s*([^+-]+)", text.replace(" ", "")):
        match = re.fullmatch(r"([\d.]+)([un]?)", term)
        if match:
            number = float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
        elif term in parameters:
            number = parameters[term]
        else:
            raise ValueError(f"cannot read {term!r} in {text!r}")
        total += -number if sign == "-" else number
    return total


def pulse_edges(path):
    """{control: (rise, fall)} at half swing, from the pulse sources of a phase include."""
    with open(path) as handle:
        text = handle.read()
    parameters = {}
    for name, number in re.findall(r"(\w+)=([\d.]+[un]?)", "".join(re.findall(r"^\.param (.*)$", text, re.M))):
        parameters[name] = value(number, {})
    edges = {}
    for name, fields in re.findall(r"^v(\w+) \w+ 0 pulse\(0 \{vdd\} (.*)\)$", text, re.M):
        delay, rise, fall, width, _ = (value(field, parameters) for field in fields.split())
        edges[name] = (delay + rise / 2, delay + rise + width + fall / 2)
    if not edges:
        raise ValueError(f"{path} has no pulse sources")
    return edges


def test_pulse_edges_reads_the_include():
    edges = pulse_edges(os.path.join(ROOT, "benches", "phases_short.inc"))
    assert edges["smp"][0] == pytest.approx(2e-6 + 2.5e-9)
    assert edges["smp"][1] == pytest.approx(52e-6 + 2.5e-9)
    assert edges["dn"][0] == pytest.approx(52e-6 + 2.5e-9)


def test_pulse_edges_refuse_an_unknown_name(tmp_path):
    path = tmp_path / "phases.inc"
    path.write_text("vsmp smp 0 pulse(0 {vdd} {2u+lag} 5n 5n 50u 372u)\n")
    with pytest.raises(ValueError, match="lag"):
        pulse_edges(str(path))


def test_cosim_edges_match_the_pulse_include(tmp_path):
    result, times = run(str(tmp_path), MODEL)
    assert result.returncode == 0, result.stdout[-2000:]
    edges = pulse_edges(os.path.join(ROOT, "benches", "phases_short.inc"))
    start = times["smp_rise"] - edges["smp"][0]
    pairs = {
        "smp_fall": edges["smp"][1], "sg_fall": edges["sg"][1], "dn_fall": edges["dn"][1],
        "cat_rise": edges["cat"][0], "cat_fall": edges["cat"][1], "dp_fall": edges["dp"][1],
        "ano_rise": edges["ano"][0], "ano_fall": edges["ano"][1], "en_fall": edges["en"][1],
        "sht_rise": edges["sht"][0],
    }
    for name, expected in pairs.items():
        # the bridges switch in 1 ns and the pulses in 5 ns, so the half-swing points differ by 2 ns
        assert times[name] - start == pytest.approx(expected, abs=5e-9), name
