"""Newton iterations and accepted time points of every ngspice run under a signoff folder.

Usage: solver_counts.py FOLDER [--rst]

Each bench prints ngspice's rusage counts as its last lines. Runs are grouped by bench, and
a fault's runs by the fault and its bench. The seconds are the gap between a run's command
file and its log, so they are only as good as the file times.
"""

import os
import re
import sys

COUNTS = {
    "iterations": re.compile(r"^Total iterations = (\S+)\s*$"),
    "points": re.compile(r"^Accepted timepoints = (\S+)\s*$"),
}


class CountError(Exception):
    pass


def read_log(path):
    """(iterations, accepted points) of one run log."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CountError(f"cannot read {path}: {error.strerror}") from error
    found = {}
    for line in lines:
        for name, pattern in COUNTS.items():
            match = pattern.match(line)
            if not match:
                continue
            if name in found:
                raise CountError(f"{path}: {name} printed twice")
            try:
                found[name] = int(match.group(1))
            except ValueError as error:
                raise CountError(f"{path}: unreadable count {line!r}") from error
    missing = [name for name in COUNTS if name not in found]
    if missing:
        raise CountError(f"{path}: no {' or '.join(missing)} count (the run stopped early, or the "
                         "bench does not print rusage)")
    return found["iterations"], found["points"]


def group(relative):
    """Bench, or fault and bench, of a run folder (spec/BENCH/RUN) relative to the signoff folder."""
    parts = relative.split(os.sep)
    bench = parts[-2]
    if "faults" in parts[:-3]:
        fault = parts[parts.index("faults") + 1]
        return f"fault {fault}: {bench}"
    return bench


def collect(folder):
    """{group: [runs, iterations, points, seconds]} over every bench run under FOLDER."""
    if not os.path.isdir(folder):
        raise CountError(f"no folder {folder}")
    table = {}
    errors = []
    for top, _, files in os.walk(folder):
        # signoff's own logs of a fault's run are also called run.log; only spec/BENCH/RUN holds ngspice's
        parts = os.path.relpath(top, folder).split(os.sep)
        if "run.log" not in files or len(parts) < 3 or parts[-3] != "spec":
            continue
        path = os.path.join(top, "run.log")
        try:
            iterations, points = read_log(path)
            name = group(os.path.relpath(top, folder))
        except CountError as error:
            errors.append(str(error))
            continue
        seconds = 0.0
        command = path + ".cmd"
        if os.path.exists(command):
            seconds = max(0.0, os.path.getmtime(path) - os.path.getmtime(command))
        row = table.setdefault(name, [0, 0, 0, 0.0])
        row[0] += 1
        row[1] += iterations
        row[2] += points
        row[3] += seconds
    if errors:
        raise CountError("\n".join(sorted(errors)))
    if not table:
        raise CountError(f"no bench run under {folder}")
    return table


def lines(table, rst=False):
    header = ["group", "runs", "iterations", "per run", "points", "per run", "seconds"]
    rows = []
    total = [0, 0, 0, 0.0]
    for name in sorted(table, key=lambda key: (key.startswith("fault"), key)):
        runs, iterations, points, seconds = table[name]
        rows.append([name, runs, iterations, iterations // runs, points, points // runs,
                     round(seconds)])
        total = [a + b for a, b in zip(total, table[name])]
    rows.append(["total", total[0], total[1], "", total[2], "", round(total[3])])
    if not rst:
        return ["\t".join(map(str, row)) for row in [header] + rows]
    text = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        text.append(f"   * - {row[0]}")
        text += [f"     - {value}" for value in row[1:]]
    return text


def main(argv):
    if len(argv) not in (2, 3) or (len(argv) == 3 and argv[2] != "--rst"):
        print("usage: solver_counts.py FOLDER [--rst]", file=sys.stderr)
        return 2
    try:
        table = collect(argv[1])
    except CountError as error:
        print(f"solver_counts.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(table, rst=len(argv) == 3)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
