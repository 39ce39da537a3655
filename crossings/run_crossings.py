#!/usr/bin/env python3
import argparse
import os
import re
import shlex
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "crossings/julion_crossings.toml"
DOC = "doc/crossings.md"
OUT = "build/crossings"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
HEADER_LINE = re.compile(
    rf"^\* run at (\w+), ({NUMBER}) V, ({NUMBER}) C(?:, res (\w+), cap (\w+))?\s*$")
CELL_LINE = re.compile(r"^\* (\S+?)(, extracted by .+)?\s*$")
MISSED_LINE = re.compile(r"^row \S+, missed\b")
SEE_LOG = re.compile(r"\bsee \S+\.log\b")
SUFFIXES = [("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
            ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)]

# BENCHES
# Each entry names the block that it covers, its points and the figures that its
# logs must hold.
BENCHES = [
    {
        "name": "excitation_noise",
        "blocks": "excitation loop noise estimate",
        "points": {},
        "figures": ["excitation_noise_uvrms", "ratio_noise_pct"],
    },
    {
        "name": "noise",
        "blocks": "IA and its input mux",
        "points": {},
        "figures": ["noise_uvrms"],
    },
    {
        "name": "ia_loop",
        "blocks": "IA",
        "points": {},
        "figures": ["pm_dm_deg", "pm_cm_deg", "gain_10mv", "gain_100mv",
                    "aol_pos_db", "aol_neg_db"],
    },
    {
        "name": "ofa_loop",
        "blocks": "OFAs, chopper and reset switches (excitation core)",
        "points": {"rref": ["10k", "1meg"]},
        "figures": ["pm_pfet_deg", "pm_nfet_deg", "cm_step_overshoot_pct",
                    "cm_step_settle_us"],
    },
    {
        "name": "ofa_loop_bias",
        "blocks": "bias cell driving the excitation core",
        "points": {"rref": ["10k"]},
        "figures": ["vsd_tail_pfet_v", "vsd_tail_nfet_v", "pm_pfet_deg", "pm_nfet_deg"],
    },
    {
        "name": "function",
        "blocks": "whole circuit",
        "points": {"rx": ["50k"]},
        "figures": ["ratio_error_pct", "rx_measured_ohm", "offset_uv", "supply_ua",
                    "iloop_error_pct", "loop_leakage_pa"],
    },
    {
        "name": "testmode",
        "blocks": "test pair",
        "points": {},
        "figures": ["ratio", "offset_uv"],
    },
]


def spice_number(text):
    text = str(text).strip().lower()
    for suffix, scale in SUFFIXES:
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * scale
    return float(text)


def read_rows(path, seen=None):
    """Rows of a configuration and of every file that it includes."""
    seen = seen or set()
    full = os.path.join(ROOT, path)
    if full in seen:
        raise SystemExit(f"run_crossings: {path} is included twice")
    seen.add(full)
    with open(full, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += read_rows(include, seen)
    return rows + data.get("spec", [])


def own_corners(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle).get("corner", [])


# POINTS AND FOLDERS
def point_list(bench):
    points = [{}]
    for key, values in bench["points"].items():
        points = [dict(point, **{key: value}) for point in points for value in values]
    return points


def point_text(point):
    return ", ".join(f"{key} = {value}" for key, value in point.items())


def run_folder(out, bench, corner, point):
    suffix = "".join(f"_{key}_{value}" for key, value in point.items())
    return os.path.join(out, "spec", bench["name"], corner["name"] + suffix)


# LOG READING
def read_figures(folder):
    figures = {}
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE_LINE.match(line)
                if match:
                    figures.setdefault(match[1], []).append(float(match[2]))
    return figures


def log_notes(folder):
    notes = []
    path = os.path.join(folder, "run.log")
    if os.path.exists(path):
        with open(path, errors="replace") as handle:
            for line in handle:
                text = line.strip()
                if text.startswith("note:") or text.lower().startswith("error"):
                    notes.append(text)
    return notes


def check_corner(folder, corner):
    """The deck must carry the crossing's process, supply, temperature and passives."""
    path = os.path.join(folder, "run.sp")
    if not os.path.exists(path):
        return "no run.sp in the run folder"
    with open(path, errors="replace") as handle:
        first = handle.readline()
    match = HEADER_LINE.match(first)
    if not match:
        return f"corner line not understood: {first.strip()!r}"
    process, vdd, temp, res, cap = match.groups()
    expected = (corner["process"], float(corner["vdd"]), float(corner["temp"]),
                corner.get("res"), corner.get("cap"))
    if (process, float(vdd), float(temp), res, cap) != expected:
        return f"deck runs at {first.strip()[2:]}, not at {corner['name']}"
    return None


def netlist_kinds(folder):
    """Each cell of the run and whether it was simulated from its schematic or its layout."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.exists(path):
        return None
    with open(path, errors="replace") as handle:
        lines = handle.read().splitlines()
    kinds = {}
    for line, following in zip(lines, lines[1:]):
        match = CELL_LINE.match(line)
        if match and following.lower().startswith(".subckt"):
            kinds[match[1]] = "extracted" if match[2] else "schematic"
    return kinds or None


def netlist_text(kinds):
    if not kinds:
        return "unknown"
    extracted = [cell for cell, kind in kinds.items() if kind == "extracted"]
    if not extracted:
        return "schematic"
    if len(extracted) == len(kinds):
        return "extracted"
    return f"extracted {' and '.join(extracted)}, schematic for the rest"


# ROWS
def row_applies(row, bench, corner, point):
    if row["figure"].split(".")[0] != bench["name"]:
        return False
    if "corners" in row and corner["name"] not in row["corners"]:
        return False
    for key, values in row.get("at", {}).items():
        values = values if isinstance(values, list) else [values]
        if key not in point:
            continue
        numbers = [spice_number(value) for value in values]
        if not min(numbers) <= spice_number(point[key]) <= max(numbers):
            return False
    return True


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        return f"{row['name']}: reported"
    if row.get("stretch"):
        text += " (stretch)"
    return f"{row['name']}: {text}"


def row_met(row, values):
    # A lone max met only by a negative figure is taken as unmet, as signoff does.
    for value in values:
        if "min" in row and value < row["min"]:
            return False
        if "max" in row and value > row["max"]:
            return False
        if "max" in row and "min" not in row and value < 0:
            return False
    return True


def number(value):
    return f"{value:.5g}"


# ONE BENCH AT EVERY CROSSING
def run_bench(bench, crossings, rows, arguments):
    out = os.path.join(arguments.out, bench["name"])
    command = ["signoff", "sim", arguments.config, bench["name"],
               "--corner", ",".join(corner["name"] for corner in crossings),
               "--samples", "0", "--out", out, "-j", str(arguments.jobs)]
    for key, values in bench["points"].items():
        command += ["--at", f"{key}={','.join(values)}"]
    print("+", shlex.join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    output = result.stdout.splitlines() + result.stderr.splitlines()

    records = []
    for corner in crossings:
        for point in point_list(bench):
            folder = run_folder(os.path.join(ROOT, out), bench, corner, point)
            prefix = " ".join([bench["name"], corner["name"]] +
                              [f"{key}={value}" for key, value in point.items()]) + ":"
            said = [line for line in output if line.startswith(prefix)]
            record = {
                "bench": bench, "corner": corner, "point": point,
                "netlist": netlist_kinds(folder),
                "folder": os.path.relpath(folder, ROOT), "said": said,
                "figures": {}, "rows": [], "errors": [], "notes": log_notes(folder),
            }
            records.append(record)

            for line in said:
                if SEE_LOG.search(line):
                    record["errors"].append(line)
            if not os.path.isdir(folder):
                record["errors"].append("no run folder")
                continue
            wrong = check_corner(folder, corner)
            if wrong:
                record["errors"].append(wrong)
            if record["netlist"] is None:
                record["errors"].append("no cell netlists found in cells.spice")

            figures = read_figures(folder)
            for name in bench["figures"]:
                if name not in figures:
                    record["errors"].append(f"figure {name} missing")
            for row in rows:
                if not row_applies(row, bench, corner, point):
                    continue
                name = row["figure"].split(".")[1]
                if name not in figures:
                    record["errors"].append(f"figure {name} of row {row['name']} missing")
                    continue
                record["rows"].append((row, row_met(row, figures[name])))
            record["figures"] = {name: figures[name] for name in bench["figures"]
                                 if name in figures}
    # signoff sim also exits with 1 when a row is missed, so only an exit that no run
    # error and no missed row explains fails every run of the bench.
    explained = any(record["errors"] for record in records) or any(
        MISSED_LINE.match(line) for line in output)
    if result.returncode != 0 and not explained:
        for record in records:
            record["errors"].append(f"signoff sim exited with {result.returncode}, "
                                    "with no run error and no missed row")
    return records


# TABLE
def result_text(record):
    if record["errors"]:
        return "**failed**"
    missed = [row["name"] for row in missed_rows(record)]
    stretch = [row["name"] for row, met in record["rows"] if not met and row.get("stretch")]
    if missed:
        text = "**not met** (" + ", ".join(missed) + ")"
    elif any("min" in row or "max" in row for row, _ in record["rows"]):
        text = "met"
    else:
        text = "reported"
    if stretch:
        text += ", stretch not met (" + ", ".join(stretch) + ")"
    return text


def figures_text(record):
    parts = []
    for name in record["bench"]["figures"]:
        values = record["figures"].get(name)
        shown = " / ".join(number(value) for value in values) if values else "missing"
        parts.append(f"{name} = {shown}")
    return ", ".join(parts)


def run_text(record):
    point = point_text(record["point"])
    netlist = netlist_text(record["netlist"])
    return ", ".join(part for part in (record["bench"]["name"], record["corner"]["name"],
                                        point, f"netlist: {netlist}") if part)


def missed_rows(record):
    return [row for row, met in record["rows"] if not met and not row.get("stretch")]


def write_doc(path, crossings, records, rows, command):
    lines = [
        "# Crossings of the ranges",
        "",
        "The locked corners pair slow devices with low supply, cold and high passives, and fast "
        "devices with high supply, hot and low passives. The ranges of the specification "
        "(1.62 V to 1.98 V and 0 C to 70 C, with the kit's res and cap spreads) also allow the "
        "crossings below. Before the corners count as closed, we run the shortest bench of every "
        "block once at each of them, outside CI. The crossings are defined in "
        "crossings/julion_crossings.toml, which includes signoff/julion.toml and stays out of "
        "signoff/, so CI never runs them.",
        "",
        "| Crossing | Process | Supply | Temperature | Res and cap |",
        "|---|---|---|---|---|",
    ]
    for corner in crossings:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V "
                     f"| {corner['temp']:g} C | {corner.get('res', '-')} |")
    lines += ["", "| Bench | Block |", "|---|---|"]
    for bench in BENCHES:
        points = "".join(f" ({key} = {' and '.join(values)})"
                         for key, values in bench["points"].items())
        lines.append(f"| {bench['name']}{points} | {bench['blocks']} |")

    names = {bench["name"] for bench in BENCHES}
    kept = [row["name"] for row in rows
            if row["figure"].split(".")[0] in names and "corners" in row]
    lines += [
        "",
        "## Results",
        "",
        "Each run uses the netlists that signoff picks for the configuration, the extracted "
        "layout of a drawn cell and the schematic of every other one, as named in the Run "
        "column. A row of signoff/julion.limits.toml or signoff/julion.toml is judged when "
        "the bench prints its figure, it names no corners of its own, and its `at` values "
        "contain the run's point or span it (Rx = 50 kohm lies inside the 10 to 100 kohm of "
        "the function rows). Stretch rows are shown but gate nothing. A figure printed twice "
        "(the OFA benches in their two chop states) is listed in print order, and every value "
        "must hold.",
        "",
    ]
    if kept:
        lines += [f"Rows kept to named corners are not judged here ({', '.join(kept)}), "
                  "although their figures are in the table.", ""]
    lines += [
        "The test pair runs on nominal devices, without mismatch samples. Each sample is a "
        "whole test-mode transient, the longest bench of the set, so ten samples at four "
        "crossings would cost several times the rest of the set.",
        "",
        "| Bench | Crossing | Figures | Rows | Result | Run |",
        "|---|---|---|---|---|---|",
    ]
    for record in records:
        judged = ", ".join(limit_text(row) for row, _ in record["rows"]) or "none"
        bench = record["bench"]["name"] + "".join(
            f" ({key} = {value})" for key, value in record["point"].items())
        lines.append(f"| {bench} | {record['corner']['name']} | {figures_text(record)} "
                     f"| {judged} | {result_text(record)} | {run_text(record)} |")

    failed = [record for record in records if record["errors"]]
    missed = [record for record in records if not record["errors"] and missed_rows(record)]
    lines += ["", "## Failures and misses", ""]
    if not failed and not missed:
        lines.append("Every run finished with all its figures, and every row that applies is met.")
    for record in failed + missed:
        lines.append(f"- {run_text(record)}, in {record['folder']}:")
        for text in record["errors"]:
            lines.append(f"  - {text}")
        for row in missed_rows(record) if not record["errors"] else []:
            name = row["figure"].split(".")[1]
            values = " / ".join(number(value) for value in record["figures"][name])
            lines.append(f"  - {row['name']} not met, {name} = {values} "
                         f"against {limit_text(row).split(': ', 1)[1]}")
        for text in record["notes"]:
            lines.append(f"  - log: {text}")

    lines += ["", f"This file is generated by crossings/run_crossings.py with {command}.", ""]
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(
        description="Run every block's shortest bench at the crossings and write the table.")
    parser.add_argument("-j", dest="jobs", type=int, default=2, help="cores for signoff sim")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=OUT, help="folder for the runs")
    parser.add_argument("--doc", default=DOC)
    arguments = parser.parse_args()

    crossings = own_corners(arguments.config)
    if not crossings:
        print(f"run_crossings: {arguments.config} defines no corners", file=sys.stderr)
        return 1
    rows = read_rows(arguments.config)

    records = []
    for bench in BENCHES:
        records += run_bench(bench, crossings, rows, arguments)

    command = f"`{shlex.join(['python3', 'crossings/run_crossings.py'] + sys.argv[1:])}`"
    if os.environ.get("MAKELEVEL"):
        command = f"`make crossings`, which runs {command}"
    write_doc(arguments.doc, crossings, records, rows, command)
    print(f"wrote {arguments.doc}")

    status = 0
    for record in records:
        if record["errors"]:
            print(f"run_crossings: {run_text(record)} failed: {'; '.join(record['errors'])}",
                  file=sys.stderr)
            status = 1
        elif missed_rows(record):
            names = ", ".join(row["name"] for row in missed_rows(record))
            print(f"run_crossings: {run_text(record)} misses {names}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
