import numpy as np
import pytest

import alarm
import rawfile

CAT = (62e-6, 162e-6)
ANO = (172e-6, 272e-6)
RAMP = 5e-9
NAMES = ["time", "v(cat)", "v(ano)", "v(cmpc)", "v(cmpa)", "v(xdut.o1)", "v(xdut.o2)",
         "v(xdut.vbn)", "v(xdut.vbp)"]


def pulse(time, start, stop, high=3.3):
    return np.interp(time, [start, start + RAMP, stop, stop + RAMP], [0, high, high, 0])


def grid(*edges):
    corners = [edge + shift for edge in edges for shift in (0, RAMP)]
    return np.unique(np.concatenate((np.linspace(0, 276e-6, 553), corners)))


def period(cmpc=None, cmpa=None):
    """Phase controls as the pulse sources make them, and comparator pulses given as (start, stop)."""
    edges = list(CAT) + list(ANO)
    for window in (cmpc, cmpa):
        if window is not None:
            edges += list(window[:2])
    time = grid(*edges)
    signals = {"time": time, "v(cat)": pulse(time, *CAT), "v(ano)": pulse(time, *ANO)}
    for name, window in (("v(cmpc)", cmpc), ("v(cmpa)", cmpa)):
        signals[name] = np.zeros_like(time) if window is None else pulse(time, *window)
    signals["v(xdut.o1)"] = np.full_like(time, 1.3)
    signals["v(xdut.vbn)"] = np.full_like(time, 0.6)
    signals["v(xdut.o2)"] = np.full_like(time, 2.0)
    signals["v(xdut.vbp)"] = np.full_like(time, 2.75)
    return signals


def write_raw(path, signals, names=NAMES):
    lines = ["Title: coalt alarm case", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(signals['time'])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    table = np.column_stack([signals[name] for name in NAMES])
    for index, row in enumerate(table):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def cathodic(signals):
    return alarm.raised(signals["time"], signals["v(cat)"], signals["v(cmpc)"])


def anodic(signals):
    return alarm.raised(signals["time"], signals["v(ano)"], signals["v(cmpa)"], after=CAT[1])


def test_silent():
    signals = period()
    assert cathodic(signals) == 0
    assert anodic(signals) == 0


def test_rise_just_after_blanking_is_raised():
    signals = period(cmpc=(CAT[0] + 2.1e-6, CAT[1]), cmpa=(ANO[0] + 2.1e-6, ANO[1]))
    assert cathodic(signals) == 1
    assert anodic(signals) == 1


def test_pulse_that_ends_just_before_blanking_is_ignored():
    signals = period(cmpc=(CAT[0] + 0.5e-6, CAT[0] + 1.9e-6),
                     cmpa=(ANO[0] + 0.5e-6, ANO[0] + 1.9e-6))
    assert cathodic(signals) == 0
    assert anodic(signals) == 0


def test_rise_just_before_blanking_that_stays_is_raised():
    signals = period(cmpc=(CAT[0] + 1.9e-6, CAT[1]), cmpa=(ANO[0] + 1.9e-6, ANO[1]))
    assert cathodic(signals) == 1
    assert anodic(signals) == 1


def test_short_pulse_late_in_the_phase_is_raised():
    signals = period(cmpc=(CAT[1] - 1.0e-6, CAT[1] - 0.6e-6))
    assert cathodic(signals) == 1


def test_rise_in_the_other_phase_is_not_counted():
    signals = period(cmpc=(ANO[0] + 5e-6, ANO[1]), cmpa=(CAT[0] + 5e-6, CAT[1]))
    assert cathodic(signals) == 0
    assert anodic(signals) == 0


def test_rise_after_the_phase_is_not_counted():
    signals = period(cmpc=(CAT[1] + 0.1e-6, CAT[1] + 5e-6), cmpa=(ANO[1] + 0.1e-6, ANO[1] + 3e-6))
    assert cathodic(signals) == 0
    assert anodic(signals) == 0


def test_threshold_is_half_the_control_swing():
    window = (CAT[0] + 10e-6, CAT[0] + 20e-6)
    signals = period(cmpc=window)
    signals["v(cmpc)"] = pulse(signals["time"], *window, high=1.64)
    assert cathodic(signals) == 0
    signals["v(cmpc)"] = pulse(signals["time"], *window, high=1.66)
    assert cathodic(signals) == 1


def test_control_that_never_switches_is_refused():
    signals = period()
    with pytest.raises(ValueError):
        alarm.raised(signals["time"], np.zeros_like(signals["time"]), signals["v(cmpc)"])


def test_phase_shorter_than_blanking_is_refused():
    time = grid(62e-6, 63.5e-6)
    with pytest.raises(ValueError, match="blanking"):
        alarm.raised(time, pulse(time, 62e-6, 63.5e-6), np.zeros_like(time))


def write_loads(folder, raised_at=("12k",)):
    for load in alarm.LOADS:
        if load in raised_at:
            signals = period(cmpc=(CAT[0] + 3e-6, CAT[1]), cmpa=(ANO[0] + 3e-6, ANO[1]))
            signals["v(xdut.o1)"] = np.full_like(signals["time"], 0.34)
            signals["v(xdut.o2)"] = np.full_like(signals["time"], 2.95)
        else:
            signals = period()
        write_raw(folder / f"alarm_{load}.raw", signals)


def test_figures_of_three_loads(tmp_path):
    write_loads(tmp_path)
    result = alarm.figures(str(tmp_path))
    assert [result[f"cath_{load}"] for load in alarm.LOADS] == [0, 0, 1]
    assert [result[f"an_{load}"] for load in alarm.LOADS] == [0, 0, 1]

    # O1 at 1.3 V over VBN at 0.6 V, and VBP at 2.75 V over O2 at 2.0 V
    assert result["o1_vbn_8k_mv"] == pytest.approx(700.0)
    assert result["vbp_o2_8k_mv"] == pytest.approx(750.0)
    assert result["o1_vbn_12k_mv"] == pytest.approx(-260.0)
    assert result["vbp_o2_12k_mv"] == pytest.approx(-200.0)


def test_loads_in_both_orders(tmp_path):
    write_loads(tmp_path, raised_at=("3k",))
    result = alarm.figures(str(tmp_path))
    assert [result[f"cath_{load}"] for load in alarm.LOADS] == [1, 0, 0]
    assert [result[f"an_{load}"] for load in alarm.LOADS] == [1, 0, 0]


def test_missing_vector_fails(tmp_path):
    write_loads(tmp_path)
    path = tmp_path / "alarm_8k.raw"
    path.write_text(path.read_text().replace("\tv(cmpa)\t", "\tv(cmp)\t"))
    with pytest.raises(rawfile.RawError, match="v\\(cmpa\\)"):
        alarm.figures(str(tmp_path))
    assert alarm.main(["alarm.py", str(tmp_path)]) == 1


def test_missing_raw_file_fails(tmp_path):
    write_loads(tmp_path)
    (tmp_path / "alarm_12k.raw").unlink()
    assert alarm.main(["alarm.py", str(tmp_path)]) == 1


def test_garbled_raw_file_fails(tmp_path):
    write_loads(tmp_path)
    path = tmp_path / "alarm_3k.raw"
    path.write_text(path.read_text().replace("Values:", "Values?"))
    assert alarm.main(["alarm.py", str(tmp_path)]) == 1


def test_printed_figures(tmp_path, capsys):
    write_loads(tmp_path)
    assert alarm.main(["alarm.py", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "cath_12k = 1\n" in printed
    assert "an_8k = 0\n" in printed
