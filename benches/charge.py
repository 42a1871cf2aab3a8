"""Charge mismatch of one stimulation period, integrated from the raw waveform.

Run by signoff after charge or charge_full; reads charge.raw and run.log in $SIGNOFF_DIR, or
in the folder given as the argument. The windows are found from the phase controls in the file.
"""

import os
import re
import sys

import numpy as np

import rawfile

# each window reaches half-way into the 10 us gaps on either side of its phase
MARGIN = 5e-6
EDGE = 1e-6


def crossing(time, control, rising, after=None):
    """Time of the first crossing of half the control's swing, in the given sense."""
    if np.max(control) - np.min(control) <= 0:
        raise ValueError("a phase control never switches")
    threshold = 0.5 * (np.min(control) + np.max(control))
    above = control >= threshold
    for index in range(1, len(time)):
        if above[index] == above[index - 1] or above[index] != rising:
            continue
        if after is not None and time[index] <= after:
            continue
        fraction = (threshold - control[index - 1]) / (control[index] - control[index - 1])
        return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise ValueError(f"a phase control has no {'rising' if rising else 'falling'} edge")


def integral(time, current, start, stop):
    """Trapezoidal charge of CURRENT from START to STOP, ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.6g} s to {stop:.6g} s is not inside the transient")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside],
                             [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def phase(time, control, after=None):
    start = crossing(time, control, True, after)
    return start, crossing(time, control, False, start)


def check_time(time):
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time is not increasing")


def mismatch(time, current, cat, ano):
    """Mismatch in percent of Qcath, and the two charges, windows as in the deck."""
    time = np.asarray(time, dtype=float)
    check_time(time)
    cat_start, cat_end = phase(time, cat)
    ano_start, ano_end = phase(time, ano, after=cat_end)
    cathodic = integral(time, current, cat_start - MARGIN, cat_end + MARGIN)
    anodic = -integral(time, current, ano_start - MARGIN, ano_end + MARGIN)
    if cathodic <= 0:
        raise ValueError("no cathodic charge")
    return 100.0 * abs(cathodic - anodic) / cathodic, cathodic, anodic


def edges(time, current, cat, ano):
    """Charge in the first and last microsecond of each phase, both signs positive."""
    time = np.asarray(time, dtype=float)
    check_time(time)
    cat_start, cat_end = phase(time, cat)
    ano_start, ano_end = phase(time, ano, after=cat_end)
    return {
        "cat_first": integral(time, current, cat_start, cat_start + EDGE),
        "cat_last": integral(time, current, cat_end - EDGE, cat_end),
        "ano_first": -integral(time, current, ano_start, ano_start + EDGE),
        "ano_last": -integral(time, current, ano_end - EDGE, ano_end),
    }


def deck_mismatch(folder):
    """The mismatch_pct that the deck printed, from the last such line of run.log."""
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from error
    found = re.findall(r"^mismatch_pct\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise ValueError(f"{path} has no mismatch_pct line")
    try:
        return float(found[-1])
    except ValueError as error:
        raise ValueError(f"{path}: mismatch_pct is not a number: {found[-1]}") from error


def figures(folder):
    path = os.path.join(folder, "charge.raw")
    vectors = rawfile.read(path)
    time = rawfile.vector(vectors, "time", path)
    current = rawfile.vector(vectors, "i(vmeas)", path)
    controls = [rawfile.vector(vectors, name, path) for name in ("v(cat)", "v(ano)")]
    percent, cathodic, anodic = mismatch(time, current, *controls)
    result = {"mismatch_raw_pct": percent, "qcat_raw_nc": cathodic * 1e9, "qan_raw_nc": anodic * 1e9,
              "mismatch_gap_pp": abs(deck_mismatch(folder) - percent)}
    for name, value in edges(time, current, *controls).items():
        result[name + "_pc"] = value * 1e12
    return result


def main(argv):
    if len(argv) > 2:
        print("usage: charge.py [folder]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ".")
    return rawfile.report("charge.py", lambda: figures(folder))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
