import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tests", "rtl"))

import flop_outputs  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flop_outputs.v")
RTL = [os.path.join(ROOT, "rtl", name) for name in ("stim_ctrl.v", "stim_seq.v", "alarm_latch.v")]


def run(capsys, *words):
    status = flop_outputs.main(["flop_outputs.py", *words])
    captured = capsys.readouterr()
    return status, captured.out + captured.err


@pytest.mark.parametrize("short", ["0", "1"])
def test_sequencer_outputs_are_flops(capsys, short):
    status, text = run(capsys, "-top", "stim_ctrl", "-set", f"SHORT={short}", *RTL)
    assert status == 0, text
    assert "all 12 outputs are flop outputs" in text


def test_registered_outputs_pass(capsys):
    status, text = run(capsys, "-top", "registered", CASES)
    assert status == 0, text
    assert "all 2 outputs" in text


# top level, the error it must give, and an output of it that must pass
FAILING = [
    ("decoded", "both is not a flop output", "a is not"),
    ("tied", "low is not a flop output, it is driven by the constant 0", "q is not"),
    ("passed", "q[0] is not a flop output, it is driven by an input", "q[1] is not"),
    ("latched", "q is not a flop output", None),
]


@pytest.mark.parametrize("top, error, passing", FAILING)
def test_output_that_is_not_a_flop_fails(capsys, top, error, passing):
    status, text = run(capsys, "-top", top, CASES)
    assert status == 1
    assert error in text
    if passing is not None:
        assert passing not in text


def test_garbled_source_fails(capsys):
    garbled = os.path.join(ROOT, "tests", "cases", "flop_outputs_garbled.v")
    status, text = run(capsys, "-top", "garbled", garbled)
    assert status == 1
    assert "yosys stopped" in text


def test_unknown_top_fails(capsys):
    status, text = run(capsys, "-top", "nomodule", CASES)
    assert status == 1


def test_missing_source_fails(capsys):
    status, text = run(capsys, "-top", "registered", CASES + ".missing")
    assert status == 1
    assert "is missing" in text


def test_missing_yosys_fails(capsys, monkeypatch):
    monkeypatch.setenv("YOSYS", "/nonexistent/yosys")
    status, text = run(capsys, "-top", "registered", CASES)
    assert status == 1
    assert "is not installed" in text


@pytest.mark.parametrize("words", [[], ["-top", "registered"], [CASES], ["-top"],
                                   ["-top", "registered", "-set", "SHORT", CASES],
                                   ["-top", "registered", "-x", CASES]])
def test_bad_arguments_fail(capsys, words):
    status, _ = run(capsys, *words)
    assert status == 1


def test_undriven_output_and_missing_module():
    netlist = {"modules": {"top": {"ports": {"q": {"direction": "output", "bits": [5]}},
                                   "cells": {}}}}
    outputs, faults = flop_outputs.check(netlist, "top")
    assert outputs == ["q"]
    assert faults == [("q", "nothing")]
    with pytest.raises(flop_outputs.CheckError):
        flop_outputs.check(netlist, "other")


def test_module_without_outputs_fails():
    netlist = {"modules": {"top": {"ports": {"d": {"direction": "input", "bits": [2]}},
                                   "cells": {}}}}
    with pytest.raises(flop_outputs.CheckError, match="no outputs"):
        flop_outputs.check(netlist, "top")
