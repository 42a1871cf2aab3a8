import os
import subprocess
import sys

import pytest

import solver_counts
from conftest import ROOT

SCRIPT = os.path.join(ROOT, "benches", "solver_counts.py")


def write_run(folder, iterations="120", points="40"):
    os.makedirs(folder, exist_ok=True)
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    if iterations is not None:
        lines += [f"Total iterations = {iterations}", "", "Transient iterations = 90", ""]
    if points is not None:
        lines += [f"Accepted timepoints = {points}"]
    lines += ["Note: Simulation executed from .control section "]
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], capture_output=True,
                          text=True, timeout=60)


def test_runs_of_one_bench_add_up(tmp_path):
    write_run(tmp_path / "spec" / "charge" / "tt", "100", "30")
    write_run(tmp_path / "spec" / "charge" / "tt_sample_1", "300", "50")
    write_run(tmp_path / "spec" / "dac_dc" / "tt", "7", "0")
    table = solver_counts.collect(str(tmp_path))
    assert table["charge"][:3] == [2, 400, 80]
    assert table["dac_dc"][:3] == [1, 7, 0]
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    rows = [line.split("\t") for line in result.stdout.splitlines()]
    assert rows[1][:6] == ["charge", "2", "400", "200", "80", "40"]
    assert rows[-1][:5] == ["total", "3", "407", "", "80"]


def test_a_fault_is_a_group_of_its_own(tmp_path):
    write_run(tmp_path / "spec" / "charge_full" / "tt", "1000", "200")
    write_run(tmp_path / "faults" / "c1_cut" / "spec" / "charge_full" / "tt", "900", "100")
    table = solver_counts.collect(str(tmp_path))
    assert table["charge_full"][:3] == [1, 1000, 200]
    assert table["fault c1_cut: charge_full"][:3] == [1, 900, 100]
    rows = solver_counts.lines(table)
    assert rows[-2].startswith("fault c1_cut")


@pytest.mark.parametrize("iterations, points", [(None, "40"), ("120", None), ("12x", "40"),
                                                ("120", "4.5")])
def test_a_log_without_readable_counts_fails(tmp_path, iterations, points):
    write_run(tmp_path / "spec" / "charge" / "tt")
    write_run(tmp_path / "spec" / "charge" / "ff_cold", iterations, points)
    result = run(tmp_path)
    assert result.returncode == 1
    assert "ff_cold" in result.stderr
    assert result.stdout == ""


def test_a_count_printed_twice_fails(tmp_path):
    write_run(tmp_path / "spec" / "charge" / "tt")
    with open(tmp_path / "spec" / "charge" / "tt" / "run.log", "a") as handle:
        handle.write("Total iterations = 5\n")
    with pytest.raises(solver_counts.CountError, match="twice"):
        solver_counts.collect(str(tmp_path))


def test_a_log_outside_a_bench_run_is_not_counted(tmp_path):
    write_run(tmp_path / "faults" / "cascode_cut", None, None)
    write_run(tmp_path / "faults" / "cascode_cut" / "run" / "spec" / "compliance" / "tt", "50", "5")
    table = solver_counts.collect(str(tmp_path))
    assert table == {"fault cascode_cut: compliance": [1, 50, 5, 0.0]}
    write_run(tmp_path / "other" / "spec" / "compliance", "60", "6")
    with pytest.raises(solver_counts.CountError, match="no bench run"):
        solver_counts.collect(str(tmp_path / "other"))


def test_counts_beside_an_earlier_run(tmp_path):
    write_run(tmp_path / "old" / "spec" / "dac_dc" / "tt", "400", "0")
    write_run(tmp_path / "old" / "spec" / "dac_dc" / "ff_cold", "600", "0")
    write_run(tmp_path / "new" / "spec" / "dac_dc" / "tt", "50", "0")
    write_run(tmp_path / "new" / "spec" / "dac_dc" / "ff_cold", "70", "0")
    result = run(tmp_path / "new", "--before", tmp_path / "old")
    assert result.returncode == 0, result.stderr
    assert "     - 500, 60 (1,000, 120 in all)" in result.stdout.splitlines()
    assert result.stdout.splitlines()[-2] == "     - 1,000, 120 in all"


def test_a_group_in_one_run_only_fails_beside_the_other(tmp_path):
    write_run(tmp_path / "old" / "spec" / "dac_dc" / "tt")
    write_run(tmp_path / "new" / "spec" / "dac_dc" / "tt")
    write_run(tmp_path / "new" / "spec" / "settle" / "tt")
    result = run(tmp_path / "new", "--before", tmp_path / "old")
    assert result.returncode == 1
    assert "settle ran only after" in result.stderr
    result = run(tmp_path / "old", "--before", tmp_path / "new")
    assert "settle ran only before" in result.stderr


def test_missing_or_empty_folder_fails(tmp_path):
    assert run(tmp_path / "nothing").returncode == 1
    assert run(tmp_path).returncode == 1
    assert run().returncode == 2
    assert run(tmp_path, "--table").returncode == 2
    assert run(tmp_path, "--before").returncode == 2
    write_run(tmp_path / "new" / "spec" / "settle" / "tt")
    assert run(tmp_path / "new", "--before", tmp_path / "nothing").returncode == 1


def test_rst_table(tmp_path):
    write_run(tmp_path / "spec" / "settle" / "tt", "10", "4")
    result = run(tmp_path, "--rst")
    assert result.returncode == 0
    assert result.stdout.splitlines()[0] == ".. list-table::"
    assert "   * - settle" in result.stdout
