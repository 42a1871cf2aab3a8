import os
import shutil
import subprocess

import numpy as np
import pytest

import linearity
import rawfile
from conftest import ROOT

CASES = os.path.join(ROOT, "tests", "cases")


def ramp():
    return np.arange(32, dtype=float)


def test_ideal_ramp():
    assert linearity.linearity(ramp() * 4e-6) == pytest.approx((0.0, 0.0, 4e-6), abs=1e-12)


def test_msb_of_14_units():
    # 14 MSB units: I(16) = 14, I(31) = 29, so the end-point LSB is 29/31 and
    # the DNL at code 16 is (14 - 15) * 31/29 - 1 = -2.069
    currents = np.array([code % 16 + 14 * (code >= 16) for code in range(32)], dtype=float)
    dnl, inl, lsb = linearity.linearity(currents)
    assert dnl == pytest.approx(1.0 * 31 / 29 + 1, abs=1e-9)
    assert lsb == pytest.approx(29 / 31)


def bump(code, size):
    currents = ramp()
    currents[code] += size
    return currents


def test_dnl_just_past_half_lsb():
    dnl, inl, lsb = linearity.linearity(bump(10, 0.51))
    assert dnl == pytest.approx(0.51)
    assert dnl > 0.5


def test_dnl_just_inside_half_lsb():
    dnl, inl, lsb = linearity.linearity(bump(10, 0.49))
    assert dnl == pytest.approx(0.49)


def test_inl_just_past_one_lsb():
    dnl, inl, lsb = linearity.linearity(bump(10, 1.01))
    assert inl == pytest.approx(1.01)
    assert inl > 1.0


def test_worst_in_both_orders():
    first = ramp()
    first[5] += 0.3
    first[20] -= 0.4
    second = ramp()
    second[5] -= 0.4
    second[20] += 0.3
    assert linearity.linearity(first)[:2] == pytest.approx((0.4, 0.4))
    assert linearity.linearity(second)[:2] == pytest.approx((0.4, 0.4))


def test_missing_code():
    with pytest.raises(ValueError):
        linearity.linearity(ramp()[:31])


def test_flat_sweep():
    with pytest.raises(ValueError):
        linearity.linearity(np.zeros(32))


def test_settled_ends():
    time = np.linspace(0, 640e-6, 6401)
    current = np.floor(time / 10e-6)
    assert linearity.settled(time, current, 0.0) == pytest.approx(np.arange(32))


def test_settled_short_transient():
    time = np.linspace(0, 300e-6, 301)
    with pytest.raises(ValueError):
        linearity.settled(time, time, 0.0)


def test_raw_garbled():
    with pytest.raises(rawfile.RawError):
        rawfile.read(os.path.join(CASES, "garbled_raw.txt"))


def test_raw_missing(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read(str(tmp_path / "none.raw"))


def test_raw_wrong_vector():
    vectors = rawfile.read(os.path.join(CASES, "dac_dc_ramp_raw.txt"))
    with pytest.raises(rawfile.RawError):
        rawfile.vector(vectors, "thr_currents")


def test_raw_ramp_figures():
    result = linearity.figures("dc", CASES.replace("dac_dc_ramp_raw.txt", ""), ) if False else None
    vectors = rawfile.read(os.path.join(CASES, "dac_dc_ramp_raw.txt"))
    assert rawfile.vector(vectors, "thr_current") == pytest.approx(ramp() * 4e-6)


def test_ramp_figures(tmp_path):
    shutil.copy(os.path.join(CASES, "dac_dc_ramp_raw.txt"), tmp_path / "dac_dc.raw")
    assert linearity.figures("dc", str(tmp_path)) == pytest.approx(
        {"thr_dnl_lsb": 0.0, "thr_inl_lsb": 0.0, "thr_lsb_ua": 4.0,
         "off_dnl_lsb": 0.0, "off_inl_lsb": 0.0, "off_lsb_ua": 4.0}, abs=1e-9)


def test_command_fails_on_garbled(tmp_path):
    shutil.copy(os.path.join(CASES, "garbled_raw.txt"), tmp_path / "dac_dc.raw")
    run = subprocess.run(["python3", os.path.join(ROOT, "benches", "linearity.py"), "dc", str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout == ""
