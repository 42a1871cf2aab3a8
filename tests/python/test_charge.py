import os
import shutil
import subprocess

import numpy as np
import pytest

import charge
import rawfile
from conftest import ROOT

CASES = os.path.join(ROOT, "tests", "cases")
BENCHES = os.path.join(ROOT, "benches")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")

EDGES = {"cat": (62e-6, 162e-6), "ano": (172e-6, 272e-6)}
RAMP = 5e-9


def waveform(cathodic, anodic):
    """Phase controls and electrode current as the pulse sources make them, 5 ns edges."""
    corners = [time + shift for edges in EDGES.values() for time in edges for shift in (0, RAMP)]
    time = np.unique(np.concatenate((np.linspace(0, 380e-6, 381), corners)))
    controls = {}
    for name, (start, stop) in EDGES.items():
        controls[name] = np.interp(time, [start, start + RAMP, stop, stop + RAMP], [0, 3.3, 3.3, 0])
    current = cathodic * controls["cat"] / 3.3 - anodic * controls["ano"] / 3.3
    return time, current, controls


def write_log(folder, text="mismatch_pct = 1.000000e+00\n"):
    (folder / "run.log").write_text("Circuit: charge\n" + text)


def write_raw(path, time, current, controls, points=None, values=None):
    names = ["time", "i(vmeas)", "v(cat)", "v(ano)"]
    table = np.column_stack([time, current, controls["cat"], controls["ano"]])
    lines = ["Title: coalt charge case", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points if points is not None else len(time)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(table):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    if values is not None:
        lines = lines[:values]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def test_constant_current_gives_hand_charge():
    time, current, controls = waveform(250e-6, 250e-6)
    percent, cathodic, anodic = charge.mismatch(time, current, controls["cat"], controls["ano"])

    # 250 uA for 100 us is 25 nC
    assert cathodic == pytest.approx(25e-9, rel=1e-5)
    assert anodic == pytest.approx(25e-9, rel=1e-5)
    assert percent == pytest.approx(0.0, abs=1e-9)


def test_window_between_samples_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    current = np.full(5, 2.0)
    assert charge.integral(time, current, 0.5, 2.25) == pytest.approx(3.5)


def test_mismatch_in_both_orders():
    for cathodic, anodic in ((250e-6, 247.5e-6), (247.5e-6, 250e-6)):
        time, current, controls = waveform(cathodic, anodic)
        percent, _, _ = charge.mismatch(time, current, controls["cat"], controls["ano"])
        assert percent == pytest.approx(100 * abs(cathodic - anodic) / cathodic, rel=1e-4)


def test_just_past_one_percent():
    time, current, controls = waveform(250e-6, 252.6e-6)
    percent, _, _ = charge.mismatch(time, current, controls["cat"], controls["ano"])
    assert percent == pytest.approx(1.04, rel=1e-4)
    assert percent > 1.0


def test_edge_charges():
    time, current, controls = waveform(250e-6, 247.5e-6)
    overshoot = np.interp(time, [62.005e-6, 63e-6], [100e-6, 0], left=0, right=0)
    charges = charge.edges(time, current + overshoot, controls["cat"], controls["ano"])

    # a ramp from 100 uA down to 0 over the first microsecond of CAT adds 49.75 pC
    assert charges["cat_first"] == pytest.approx(250e-12 + 49.75e-12, rel=1e-3)
    assert charges["cat_last"] == pytest.approx(250e-12, rel=1e-3)
    assert charges["ano_first"] == pytest.approx(247.5e-12, rel=1e-3)
    assert charges["ano_last"] == pytest.approx(247.5e-12, rel=1e-3)


def test_anodic_before_cathodic_is_refused():
    time, current, controls = waveform(250e-6, 250e-6)
    with pytest.raises(ValueError):
        charge.mismatch(time, current, controls["ano"], controls["cat"])


def test_control_that_never_switches_is_refused():
    time, current, controls = waveform(250e-6, 250e-6)
    with pytest.raises(ValueError):
        charge.mismatch(time, current, np.zeros_like(time), controls["ano"])


def test_raw_file_round_trip(tmp_path):
    time, current, controls = waveform(250e-6, 247.5e-6)
    write_raw(tmp_path / "charge.raw", time, current, controls)
    write_log(tmp_path)
    result = charge.figures(str(tmp_path))
    assert result["mismatch_raw_pct"] == pytest.approx(1.0, rel=1e-4)
    assert result["mismatch_gap_pp"] == pytest.approx(0.0, abs=1e-4)


def test_gap_in_both_orders(tmp_path):
    time, current, controls = waveform(250e-6, 247.5e-6)
    write_raw(tmp_path / "charge.raw", time, current, controls)
    for printed in ("0.989", "1.011"):
        write_log(tmp_path, f"mismatch_pct = {printed}\n")
        gap = charge.figures(str(tmp_path))["mismatch_gap_pp"]
        assert gap == pytest.approx(0.011, abs=1e-4)
        assert gap > 0.01


def test_last_deck_line_is_taken(tmp_path):
    time, current, controls = waveform(250e-6, 247.5e-6)
    write_raw(tmp_path / "charge.raw", time, current, controls)
    write_log(tmp_path, "mismatch_pct = 7.5\nmismatch_pct = 1.002\n")
    assert charge.figures(str(tmp_path))["mismatch_gap_pp"] == pytest.approx(0.002, abs=1e-4)


def test_missing_log_fails(tmp_path):
    time, current, controls = waveform(250e-6, 247.5e-6)
    write_raw(tmp_path / "charge.raw", time, current, controls)
    assert charge.main(["charge.py", str(tmp_path)]) == 1


def test_log_without_figure_fails(tmp_path):
    time, current, controls = waveform(250e-6, 247.5e-6)
    write_raw(tmp_path / "charge.raw", time, current, controls)
    write_log(tmp_path, "Error: measure qan integ failed!\n")
    assert charge.main(["charge.py", str(tmp_path)]) == 1


def test_garbled_figure_fails(tmp_path):
    time, current, controls = waveform(250e-6, 247.5e-6)
    write_raw(tmp_path / "charge.raw", time, current, controls)
    write_log(tmp_path, "mismatch_pct = 1.0.3\n")
    assert charge.main(["charge.py", str(tmp_path)]) == 1


def test_truncated_raw_file_fails(tmp_path):
    time, current, controls = waveform(250e-6, 250e-6)
    write_raw(tmp_path / "charge.raw", time, current, controls, values=-7)
    with pytest.raises(rawfile.RawError):
        charge.figures(str(tmp_path))
    assert charge.main(["charge.py", str(tmp_path)]) == 1


def test_garbled_raw_file_fails(tmp_path):
    time, current, controls = waveform(250e-6, 250e-6)
    write_raw(tmp_path / "charge.raw", time, current, controls)
    text = (tmp_path / "charge.raw").read_text().replace("Values:", "Values?")
    (tmp_path / "charge.raw").write_text(text)
    with pytest.raises(rawfile.RawError):
        charge.figures(str(tmp_path))
    assert charge.main(["charge.py", str(tmp_path)]) == 1


def test_missing_vector_fails(tmp_path):
    time, current, controls = waveform(250e-6, 250e-6)
    write_raw(tmp_path / "charge.raw", time, current, controls)
    text = (tmp_path / "charge.raw").read_text().replace("\tv(ano)\t", "\tv(anodic)\t")
    (tmp_path / "charge.raw").write_text(text)
    with pytest.raises(rawfile.RawError, match="v\\(ano\\)"):
        charge.figures(str(tmp_path))


def test_missing_raw_file_fails(tmp_path):
    assert charge.main(["charge.py", str(tmp_path)]) == 1


def figures(output):
    result = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            result[name] = float(value)
    return result


def test_deck_and_post_script_match_hand_value(tmp_path):
    # the measurement block of the charge bench, run on two known currents
    with open(os.path.join(BENCHES, "charge.sp")) as handle:
        bench = handle.read()
    with open(os.path.join(CASES, "charge_resistive.cir")) as handle:
        circuit = handle.read()
    deck = circuit + bench[bench.index(".control"):]
    (tmp_path / "charge.sp").write_text(deck)
    shutil.copy(os.path.join(BENCHES, "phases_short.inc"), tmp_path)
    shutil.copy(os.path.join(KIT, ".spiceinit"), tmp_path / ".spiceinit")
    with open(tmp_path / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\noption reltol=1e-4\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "charge.sp"], cwd=tmp_path, env=environment,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout[-2000:]
    printed = figures(run.stdout)
    (tmp_path / "run.log").write_text(run.stdout)
    post = charge.figures(str(tmp_path))

    # 250 uA against 247.5 uA is 1 % of the cathodic charge
    assert printed["mismatch_pct"] == pytest.approx(1.0, abs=1e-3)
    assert post["mismatch_raw_pct"] == pytest.approx(1.0, abs=1e-3)
    assert abs(printed["mismatch_pct"] - post["mismatch_raw_pct"]) < 0.01
    assert post["mismatch_gap_pp"] < 0.01
    assert printed["qcat_nc"] == pytest.approx(25.0, rel=1e-3)
    assert printed["qan_nc"] == pytest.approx(24.75, rel=1e-3)

    # one microsecond inside each phase edge, which takes a quarter of the 5 ns edge charge off
    assert post["cat_first_pc"] == pytest.approx(250.0, abs=0.5)
    assert post["cat_last_pc"] == pytest.approx(250.0, abs=0.5)
    assert post["ano_first_pc"] == pytest.approx(247.5, abs=0.5)
    assert post["ano_last_pc"] == pytest.approx(247.5, abs=0.5)
