import os
import shutil
import subprocess

import pytest

from conftest import ROOT

CASES = os.path.join(ROOT, "tests", "cases")
BENCHES = os.path.join(ROOT, "benches")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")


def figures(output):
    result = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip().isidentifier() and value.split():
            result[name.strip()] = float(value.split()[0])
    return result


def run_block(tmp_path, case, drop=None):
    """The measurement block of the quiescent bench, run on a circuit of known currents."""
    with open(os.path.join(BENCHES, "quiescent.sp")) as handle:
        bench = handle.read()
    with open(os.path.join(CASES, case)) as handle:
        circuit = handle.read()
    (tmp_path / "quiescent.sp").write_text(circuit + bench[bench.index(".control"):])
    with open(os.path.join(BENCHES, "phases_full.inc")) as handle:
        phases = [line for line in handle if drop is None or not line.startswith(drop)]
    (tmp_path / "phases_full.inc").write_text("".join(phases))
    shutil.copy(os.path.join(KIT, ".spiceinit"), tmp_path / ".spiceinit")
    with open(tmp_path / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\noption reltol=1e-4\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    return subprocess.run(["ngspice", "-b", "quiescent.sp"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_deck_matches_hand_sum(tmp_path):
    run = run_block(tmp_path, "quiescent_resistive.cir")
    assert run.returncode == 0, run.stdout[-2000:]
    printed = figures(run.stdout)

    # 10 uA all the time and 200 uA more in SMP and two gaps: 10.5 + 2.1 + 2.1 + 0.1 + 9.2 nC
    # over 1000 us; the 1 mA of CAT and ANO must not count
    assert printed["smp_nc"] == pytest.approx(10.5, rel=1e-3)
    assert printed["dn_gap_nc"] == pytest.approx(2.1, rel=1e-3)
    assert printed["dp_gap_nc"] == pytest.approx(2.1, rel=1e-3)
    # the 5 ns edge of ANO's 1 mA adds about 1 pC to the last gap
    assert printed["last_gap_nc"] == pytest.approx(0.1, abs=2e-3)
    assert printed["sht_nc"] == pytest.approx(9.2, rel=1e-3)
    assert printed["outside_us"] == pytest.approx(1000.0, rel=1e-6)
    assert printed["idd_ua"] == pytest.approx(24.0, rel=1e-3)
    assert printed["sht_ua"] == pytest.approx(10.0, rel=1e-3)
    assert printed["idd_low_ua"] == pytest.approx(10.0, rel=1e-3)


def test_missing_shorting_phase_gives_no_figure(tmp_path):
    # with no SHT source the shorting window has no edges, so no idd_ua may be printed
    run = run_block(tmp_path, "quiescent_resistive.cir", drop="vsht ")
    printed = figures(run.stdout)
    assert "idd_ua" not in printed
    assert "sht_ua" not in printed
