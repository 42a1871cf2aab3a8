"""The DC sweep and the transient steps measure the same DNL on one netlist.

Two MSB units are turned into dummies in a copy of the built sinkdac subcircuit,
which gives both DACs a DNL of about 2 LSB at code 16. Both benches run at tt
on that copy, and their figures must agree closely.
"""

import os
import re
import shutil
import subprocess

import pytest

import linearity
from conftest import ROOT

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")


def sinkdac_with_14_msb_units(path):
    with open(os.path.join(ROOT, "build", "mag", "sinkdac.spice")) as handle:
        lines = handle.read().splitlines()
    changed = 0
    for index, line in enumerate(lines):
        if changed < 2 and re.match(r"^XA\S+ D4 G S body ", line):
            lines[index] = re.sub(r"^(XA\S+) D4 G S ", r"\1 S S S ", line)
            changed += 1
    assert changed == 2
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(folder, bench, sinkdac):
    with open(os.path.join(ROOT, "benches", bench + ".sp")) as handle:
        deck = handle.read()
    deck = deck.replace("../build/mag/sinkdac.spice", sinkdac)
    deck = deck.replace("../build/", os.path.join(ROOT, "build") + "/")
    deck = deck.replace("../design/", os.path.join(ROOT, "design") + "/")
    with open(os.path.join(folder, bench + ".sp"), "w") as handle:
        handle.write(deck)
    shutil.copy(os.path.join(KIT, ".spiceinit"), os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, ".spiceinit"), "a") as handle:
        handle.write("set num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", bench + ".sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]


def test_dc_and_steps_agree(tmp_path):
    sinkdac = str(tmp_path / "sinkdac.spice")
    sinkdac_with_14_msb_units(sinkdac)
    run(str(tmp_path), "dac_dc", sinkdac)
    run(str(tmp_path), "dac_step", sinkdac)
    dc = linearity.figures("dc", str(tmp_path))
    step = linearity.figures("step", str(tmp_path))

    # 14 of 16 MSB units: about 31/29 + 1 = 2.07 LSB by hand
    assert dc["thr_dnl_lsb"] == pytest.approx(2.07, abs=0.1)
    assert step["thr_dnl_lsb"] == pytest.approx(dc["thr_dnl_lsb"], abs=0.02)
    assert step["thr_lsb_ua"] == pytest.approx(dc["thr_lsb_ua"], rel=0.002)
    assert step["off_dnl_lsb"] == pytest.approx(dc["off_dnl_lsb"], abs=0.02)
