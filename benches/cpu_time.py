"""CPU minutes of every run that a sign-off left in build/signoff, by bench.

A deck prints its ngspice process's CPU time through benches/cpu_time.sh, and a
command bench prints the CPU time of all its children through bash's `time`,
both as 'cpu_time_s: user U system S'. A run without that line is missing.
"""

import argparse
import dataclasses
import os
import re
import sys
import tomllib

LINE = re.compile(r"^cpu_time_s:(.*)$", re.M)
FIGURES = re.compile(r"\s*user\s+(\d+(?:\.\d*)?)\s+system\s+(\d+(?:\.\d*)?)\s*")
DEFAULT_MINUTES = 30


@dataclasses.dataclass
class Run:
    bench: str
    point: str
    log: str
    seconds: float | None


def seconds_of(text):
    """User plus system seconds from a run's log, or None where the line is absent, repeated or garbled."""
    lines = LINE.findall(text)
    if len(lines) != 1:
        return None
    match = FIGURES.fullmatch(lines[0])
    if not match:
        return None
    return float(match[1]) + float(match[2])


def runs(spec):
    """Every run below a folder of signoff's bench runs (spec/BENCH/POINT), found by its cells.spice."""
    found = []
    for root, folders, files in os.walk(spec):
        folders.sort()
        if "cells.spice" not in files:
            continue
        log = next((name for name in ("run.log", "command.log") if name in files), None)
        seconds = None
        if log:
            with open(os.path.join(root, log), errors="replace") as handle:
                seconds = seconds_of(handle.read())
        found.append(Run(os.path.basename(os.path.dirname(root)), os.path.basename(root),
                         os.path.join(root, log or "run.log"), seconds))
    return found


def limits(config):
    """Each bench's time limit in minutes, from a configuration file."""
    with open(config, "rb") as handle:
        entries = tomllib.load(handle).get("bench", [])
    return {entry["name"]: entry.get("minutes", DEFAULT_MINUTES) for entry in entries}


def groups(folder):
    """(label, runs) for each bench of a configuration's output, then each planted fault's rerun."""
    table = []
    benches = {}
    for run in runs(os.path.join(folder, "spec")):
        benches.setdefault(run.bench, []).append(run)
    table += sorted(benches.items())
    faults = os.path.join(folder, "faults")
    if os.path.isdir(faults):
        for name in sorted(os.listdir(faults)):
            table.append((f"fault {name}", runs(os.path.join(faults, name, "run", "spec"))))
    return table


def report(configs, out="build/signoff", write=print):
    """Print the table and return the number of lines with a figure missing."""
    failures = 0
    total = 0.0
    write(f"{'bench':<36} {'runs':>4} {'CPU min':>8} {'longest':>8} {'limit':>6}")
    for config in configs:
        name = os.path.splitext(os.path.basename(config))[0]
        folder = os.path.join(out, name)
        minutes = limits(config)
        table = groups(folder) if os.path.isdir(folder) else []
        if not table:
            write(f"{name:<36} no runs in {folder}")
            failures += 1
            continue
        subtotal = 0.0
        before = failures
        for label, found in table:
            bench = label.split()[-1] if not label.startswith("fault ") else None
            read = [run.seconds for run in found if run.seconds is not None]
            missing = len(found) - len(read)
            if not found or missing:
                failures += 1
                write(f"{name + ' ' + label:<36} {len(found):>4} {'missing':>8}   "
                      f"{missing} of {len(found)} runs without a CPU time, first {first_missing(found)}")
                continue
            limit = minutes.get(bench, DEFAULT_MINUTES) if bench else max(
                minutes.get(run.bench, DEFAULT_MINUTES) for run in found)
            longest = max(read) / 60
            flag = "  over a third of its limit" if longest > limit / 3 else ""
            subtotal += sum(read) / 60
            write(f"{name + ' ' + label:<36} {len(found):>4} {sum(read) / 60:>8.1f} {longest:>8.1f} {limit:>6g}{flag}")
        total += subtotal
        write(f"{name + ' sum':<36} {'':>4} " + sum_text(subtotal, failures > before))
    write(f"{'all configurations':<36} {'':>4} " + sum_text(total, failures > 0))
    return failures


def first_missing(found):
    return next((run.log for run in found if run.seconds is None), "none")


def sum_text(minutes, incomplete):
    return f"{'missing':>8}   at least {minutes:.1f} without the missing runs" if incomplete else f"{minutes:>8.1f}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("configs", nargs="+")
    parser.add_argument("--out", default="build/signoff")
    args = parser.parse_args()
    return 1 if report(args.configs, args.out) else 0


if __name__ == "__main__":
    sys.exit(main())
