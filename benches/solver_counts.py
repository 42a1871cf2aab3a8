"""Newton iterations and accepted time points of every ngspice run under a signoff folder.

Usage: solver_counts.py FOLDER [--rst] [--before FOLDER]

Each bench prints ngspice's rusage counts as its last lines. Runs are grouped by bench, and
a fault's runs by the fault and its bench. With --before, each group's counts per run and in
all are set beside those of an earlier run, as a table for the CI time document. The seconds are the gap between a run's command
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


def group(parts):
    """Bench, or fault and bench, of a run folder's path parts (.../spec/BENCH/RUN)."""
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
        # a fault's own signoff log is called run.log too; only spec/BENCH/RUN holds ngspice's
        parts = os.path.relpath(top, folder).split(os.sep)
        if "run.log" not in files or len(parts) < 3 or parts[-3] != "spec":
            continue
        path = os.path.join(top, "run.log")
        try:
            iterations, points = read_log(path)
            name = group(parts)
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


def order(names):
    return sorted(names, key=lambda key: (key.startswith("fault"), key))


def lines(table, rst=False):
    header = ["group", "runs", "iterations", "per run", "points", "per run", "seconds"]
    rows = []
    total = [0, 0, 0, 0.0]
    for name in order(table):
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


def beside(before, after):
    """An rst table of each group's counts per run and in all, before and after."""
    text = [".. list-table::", "   :header-rows: 1", "", "   * - bench or fault", "     - runs",
            "     - iterations per run, before and after (in all)",
            "     - accepted points per run, before and after (in all)"]
    totals = {"before": [0, 0, 0], "after": [0, 0, 0]}
    for name in order(set(before) | set(after)):
        if name not in before or name not in after:
            raise CountError(f"{name} ran only {'after' if name in after else 'before'}")
        old, new = before[name], after[name]
        runs = f"{old[0]}" if old[0] == new[0] else f"{old[0]}, {new[0]}"
        text += [f"   * - {name}", f"     - {runs}"]
        for index in (1, 2):
            text.append(f"     - {old[index] // old[0]:,}, {new[index] // new[0]:,} "
                        f"({old[index]:,}, {new[index]:,} in all)")
        for key, row in (("before", old), ("after", new)):
            totals[key] = [total + value for total, value in zip(totals[key], row)]
    old, new = totals["before"], totals["after"]
    runs = f"{old[0]}" if old[0] == new[0] else f"{old[0]}, {new[0]}"
    text += ["   * - all runs", f"     - {runs}", f"     - {old[1]:,}, {new[1]:,} in all",
             f"     - {old[2]:,}, {new[2]:,} in all"]
    return text


def main(argv):
    arguments = argv[1:]
    rst = "--rst" in arguments
    if rst:
        arguments.remove("--rst")
    before = None
    if "--before" in arguments:
        index = arguments.index("--before")
        before = arguments[index + 1:index + 2]
        del arguments[index:index + 2]
    if len(arguments) != 1 or before == []:
        print("usage: solver_counts.py FOLDER [--rst] [--before FOLDER]", file=sys.stderr)
        return 2
    try:
        table = collect(arguments[0])
        result = beside(collect(before[0]), table) if before else lines(table, rst)
    except CountError as error:
        print(f"solver_counts.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(result))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
