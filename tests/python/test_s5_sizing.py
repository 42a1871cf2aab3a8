import os
import re
import shutil
import subprocess

import pytest

import s5_sizing
from conftest import ROOT


def row(wn, wp, l, leak, charge, tau=100e-9):
    return {"wn": wn, "wp": wp, "l": l, "leak": leak, "charge": charge, "tau": tau}


def test_choose_just_inside_budget():
    inside = row(0.6, 0.6, 1.2, 1.599e-12, -0.15e-15)
    longer = row(0.6, 0.6, 1.5, 1.1e-12, -0.18e-15)
    assert s5_sizing.choose([inside, longer]) is inside
    assert s5_sizing.choose([longer, inside]) is inside


def test_choose_just_past_budget():
    past = row(0.6, 0.6, 1.2, 1.601e-12, -0.15e-15)
    longer = row(0.6, 0.6, 1.5, 1.1e-12, -0.18e-15)
    assert s5_sizing.choose([past, longer]) is longer
    assert s5_sizing.choose([longer, past]) is longer


def test_choose_time_constant_edge():
    slow = row(0.6, 0.6, 1.2, 1e-12, -0.1e-15, tau=1.001e-6)
    fast = row(1.0, 1.0, 1.2, 1e-12, -0.2e-15)
    assert s5_sizing.choose([slow, fast]) is fast
    assert s5_sizing.choose([fast, slow]) is fast
    slow["tau"] = 0.999e-6
    assert s5_sizing.choose([slow, fast]) is slow
    assert s5_sizing.choose([fast, slow]) is slow


def test_choose_least_magnitude_in_both_signs():
    negative = row(0.6, 0.6, 1.2, 1e-12, -0.10e-15)
    positive = row(0.6, 1.0, 1.2, 1e-12, 0.11e-15)
    assert s5_sizing.choose([negative, positive]) is negative
    assert s5_sizing.choose([positive, negative]) is negative
    positive["charge"] = 0.09e-15
    assert s5_sizing.choose([negative, positive]) is positive
    assert s5_sizing.choose([positive, negative]) is positive


def test_choose_tie_goes_to_smaller_area():
    small = row(0.6, 0.6, 1.2, 1e-12, -0.15e-15)
    large = row(0.6, 1.0, 1.2, 1e-12, -0.15e-15)
    assert s5_sizing.choose([small, large]) is small
    assert s5_sizing.choose([large, small]) is small


def test_choose_none_eligible():
    with pytest.raises(s5_sizing.StudyError, match="no candidate leaks at most 1.6 pA"):
        s5_sizing.choose([row(0.6, 0.6, 0.45, 10.7e-12, -0.08e-15)])


def test_figures_read():
    text = "noise\nleak_vdd = 1.570371e-12\nleak_vss = -9.85508e-13\n"
    assert s5_sizing.figures(text, ("leak_vdd", "leak_vss")) == {
        "leak_vdd": 1.570371e-12, "leak_vss": -9.85508e-13}


def test_figures_missing():
    with pytest.raises(s5_sizing.StudyError, match="no leak_vss"):
        s5_sizing.figures("leak_vdd = 1e-12\n", ("leak_vdd", "leak_vss"))


def test_figures_garbled():
    with pytest.raises(s5_sizing.StudyError, match="is not a number"):
        s5_sizing.figures("charge = 1.2e-1x5\n", ("charge",))


def test_figures_ngspice_error():
    text = "Error: measure  after  find(AT) : out of interval\ncharge = 1e-16\n"
    with pytest.raises(s5_sizing.StudyError, match="ngspice failed"):
        s5_sizing.figures(text, ("charge",))


def bench(folder):
    kit = os.path.join(s5_sizing.KIT, ".spiceinit")
    shutil.copy(kit, os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, ".spiceinit"), "a") as handle:
        handle.write("set num_threads=1\n")
    with open(os.path.join(ROOT, "benches", "injection.sp")) as handle:
        deck = handle.read().replace("../build/", os.path.join(ROOT, "build") + "/")
    with open(os.path.join(folder, "injection.sp"), "w") as handle:
        handle.write(deck)
    done = subprocess.run(["ngspice", "-b", "injection.sp"], cwd=folder, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE)}


def test_study_matches_the_drawn_call(tmp_path):
    """The study's row for the defaults and the bench on the built s5 and s5_bare agree."""
    path = os.path.join(ROOT, "build", "mag", "s5.spice")
    if not os.path.isfile(path):
        pytest.fail("build/mag/s5.spice is missing; run make cells first")
    with open(path) as handle:
        text = handle.read()
    sizes = dict(re.findall(r"^X([NP]) A \S+ Z \S+ \S+ w=(\S+)u l=\S+u", text, re.MULTILINE))
    length = re.search(r"^XN .* l=(\S+)u", text, re.MULTILINE).group(1)
    candidate = (float(sizes["N"]), float(sizes["P"]), float(length))
    study = s5_sizing.measure(candidate, str(tmp_path / "study"))
    folder = tmp_path / "bench"
    folder.mkdir()
    figures = bench(str(folder))
    assert figures["charge_fc"] == pytest.approx(study["charge"] * 1e15, rel=0.01)
    assert figures["charge_bare_fc"] == pytest.approx(study["charge_bare"] * 1e15, rel=0.01)


def test_leakage_deck_corner():
    deck = s5_sizing.leakage_deck(".include x.spice", "ss", 85, "s5_bare")
    assert ".lib cornerMOShv.lib mos_ss" in deck
    assert "temp=85" in deck
    assert "x1 a z 0 vdd vdd 0 s5_bare" in deck


def test_corner_garbled():
    with pytest.raises(SystemExit):
        s5_sizing.main(["s5_sizing.py", "--cell", "x.spice", "--corner", "ff85"])
