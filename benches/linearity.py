"""DNL and INL of the two sink DACs, from a code sweep or from settled code steps.

Run by signoff after dac_dc (``dc``) or dac_step (``step``); reads the raw file that
the deck wrote in $SIGNOFF_DIR, or in the folder given as the second argument.
"""

import os
import sys

import numpy as np

import rawfile

CODES = 32
STEP = 10e-6
SETTLED = 0.2e-6


def linearity(currents):
    """Largest |DNL| and |INL| in LSB against the end-point line, and the LSB."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,) or not np.all(np.isfinite(currents)):
        raise ValueError(f"expected {CODES} finite currents, got {currents.size}")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError("the full-scale current is not above the zero-code current")
    codes = np.arange(CODES)
    dnl = np.diff(currents) / lsb - 1.0
    inl = (currents - currents[0] - codes * lsb) / lsb
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))), float(lsb)


def settled(time, current, start):
    """Current at the settled end of each of the 32 code steps from START."""
    ends = start + (np.arange(CODES) + 1) * STEP - SETTLED
    if time[0] > ends[0] or time[-1] < ends[-1]:
        raise ValueError("the transient does not cover every code step")
    return np.interp(ends, time, current)


def figures(kind, folder):
    if kind == "dc":
        path = os.path.join(folder, "dac_dc.raw")
        vectors = rawfile.read(path)
        thr = rawfile.vector(vectors, "thr_current", path)
        off = rawfile.vector(vectors, "off_current", path)
    elif kind == "step":
        path = os.path.join(folder, "dac_step.raw")
        vectors = rawfile.read(path)
        time = rawfile.vector(vectors, "time", path)
        current = rawfile.vector(vectors, "i(vmeas)", path)
        thr = settled(time, current, 0.0)
        off = settled(time, current, CODES * STEP)
    else:
        raise ValueError(f"unknown kind {kind!r}, expected dc or step")
    result = {}
    for name, currents in (("thr", thr), ("off", off)):
        dnl, inl, lsb = linearity(currents)
        result[f"{name}_dnl_lsb"] = dnl
        result[f"{name}_inl_lsb"] = inl
        result[f"{name}_lsb_ua"] = lsb * 1e6
    return result


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: linearity.py dc|step [folder]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    return rawfile.report("linearity.py", lambda: figures(argv[1], folder))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
