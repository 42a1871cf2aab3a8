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
