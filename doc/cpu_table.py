#!/usr/bin/env python3
"""CPU minutes of each bench at each corner, from the cpu_s lines of a sign-off's runs.

Each deck of the sign-off ends by running benches/cpu_seconds.sh, and each command bench prints
its own and its children's CPU, as one line "cpu_s = N" in the run's run.log or command.log.
This reads every run under CONFIG/spec/BENCH/RUN/ and CONFIG/faults/FAULT/run/spec/BENCH/RUN/
of the given folder (build/signoff), sums the samples (CORNER_sample_N) and the swept values
(CORNER_PARAM_VALUE) of each corner of tt, ss and ff, and prints a Markdown table in minutes. A run without exactly one readable cpu_s line stops it with an error.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

CORNER_ORDER = ("tt", "ss", "ff")
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_\d+$")
LINE = re.compile(r"(?m)^\s*cpu_s\s*=\s*(.*?)\s*$")


class TableError(Exception):
    pass


def corner_of(name):
    match = SAMPLE.match(name)
    if match:
        return match.group("corner")
    for corner in CORNER_ORDER:
        if name.startswith(corner + "_"):
            return corner
    return name


def run_seconds(folder):
    logs = [folder / name for name in ("run.log", "command.log") if (folder / name).is_file()]
    if len(logs) != 1:
        raise TableError(f"{folder}: expected one run.log or command.log, found {len(logs)}")
    found = LINE.findall(logs[0].read_text(errors="replace"))
    if len(found) != 1:
        raise TableError(f"{logs[0]}: expected one cpu_s line, found {len(found)}")
    try:
        seconds = float(found[0])
    except ValueError:
        raise TableError(f"{logs[0]}: cpu_s is not a number: {found[0]!r}") from None
    if not seconds >= 0:
        raise TableError(f"{logs[0]}: cpu_s = {seconds} is not a time")
    return seconds


def bench_folders(top):
    """(row name, bench folder) for every bench of every configuration and planted fault."""
    for config in sorted(path for path in top.iterdir() if path.is_dir()):
        for bench in sorted((config / "spec").glob("*/")):
            yield f"{config.name}: {bench.name}", bench
        for fault in sorted((config / "faults").glob("*/")):
            for bench in sorted((fault / "run" / "spec").glob("*/")):
                yield f"{config.name}: {bench.name}, fault {fault.name}", bench


def collect(top):
    if not top.is_dir():
        raise TableError(f"{top}: missing")
    table = defaultdict(lambda: defaultdict(float))
    for row, bench in bench_folders(top):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            corner = corner_of(run.name)
            table[row][corner] += run_seconds(run)
    if not table:
        raise TableError(f"{top}: no bench runs found")
    return table


def corner_columns(table):
    corners = {corner for row in table.values() for corner in row}
    return [c for c in CORNER_ORDER if c in corners] + sorted(corners - set(CORNER_ORDER))


def markdown(table):
    columns = corner_columns(table)
    lines = ["| bench | " + " | ".join(columns) + " | all |", "|---" * (len(columns) + 2) + "|"]
    total = 0.0
    for row in sorted(table):
        cells = [f"{table[row][c] / 60:.1f}" if c in table[row] else "" for c in columns]
        row_total = sum(table[row].values())
        total += row_total
        lines.append(f"| {row} | " + " | ".join(cells) + f" | {row_total / 60:.1f} |")
    lines.append("| all benches | " + " | ".join("" for _ in columns) + f" | {total / 60:.1f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: cpu_table.py build/signoff", file=sys.stderr)
        return 2
    try:
        print(markdown(collect(Path(argv[1]))))
    except TableError as error:
        print(f"cpu_table: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
