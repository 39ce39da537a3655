"""Datasheet plots from the run folders that `make plots` leaves in build/plots."""

import argparse
import os
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNERS = ("tt_1v80_27C", "ss_1v62_0C", "ff_1v98_70C")
SUFFIX = {"k": 1e3, "meg": 1e6}


class PlotError(ValueError):
    pass


def pyplot():
    """matplotlib is needed for the pictures only, so the readers work without it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def ohms(text):
    match = re.fullmatch(r"(\d+(?:\.\d+)?)(k|meg)?", text)
    if not match:
        raise PlotError(f"unreadable resistance {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def figure_values(log_text, name):
    """Every value that a run log prints as 'name = number'."""
    return [float(value) for value in re.findall(rf"(?m)^{name} = ({NUMBER})\s*$", log_text)]


def read_margins(folder):
    """Lesser margin over both chop states, per corner and Rref, from ofa_loop run folders."""
    margins = {}
    for entry in sorted(os.listdir(folder)):
        match = re.fullmatch(r"(\w+?_\dv\d\d_\d+C)_rref_(\S+)", entry)
        if not match:
            continue
        with open(os.path.join(folder, entry, "run.log")) as handle:
            text = handle.read()
        pfet = figure_values(text, "pm_pfet_deg")
        nfet = figure_values(text, "pm_nfet_deg")
        if len(pfet) != 2 or len(nfet) != 2:
            raise PlotError(f"{entry}: expected two chop states, found {len(pfet)} and {len(nfet)} margins")
        margins[(match[1], ohms(match[2]))] = (min(pfet), min(nfet))
    if not margins:
        raise PlotError(f"no ofa_loop runs in {folder}")
    return margins


def read_drive(folder):
    """Times of the drive starts and the columns of drive_start.txt."""
    with open(os.path.join(folder, "run.log")) as handle:
        starts = [float(value) for value in re.findall(rf"(?m)^drive_start \d+ ({NUMBER})\s*$", handle.read())]
    if len(starts) != 2:
        raise PlotError(f"{folder}: expected two drive starts, found {len(starts)}")
    rows = []
    with open(os.path.join(folder, "drive_start.txt")) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 6:
                raise PlotError(f"garbled line in drive_start.txt: {line!r}")
            rows.append((float(fields[0]), float(fields[1]), float(fields[3]), float(fields[5])))
    return starts, rows


def plot_drive(folder, output, vex=0.1, rref=100e3):
    starts, rows = read_drive(folder)
    nominal = vex / rref
    figure, axis = pyplot().subplots(figsize=(6, 3.4), dpi=100)
    for start, label in zip(starts, ("CHOP high", "CHOP low")):
        window = [row for row in rows if start - 20e-6 <= row[0] <= start + 400e-6]
        times = [(row[0] - start) * 1e6 for row in window]
        axis.plot(times, [100 * abs(row[1]) / nominal for row in window], label=f"I(Rref), {label}")
        axis.plot(times, [100 * abs(row[2]) / nominal for row in window], "--", label=f"|I(Rx)|, {label}")
    axis.set_xlim(-20, 400)
    axis.set_ylim(0, 110)
    axis.set_xlabel("time from BYP opening (us)")
    axis.set_ylabel("loop current (% of VEX / Rref)")
    axis.set_title("Loop current at the start of a drive half, Rx = Rref = 100 kohm", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(output)


def plot_margins(folder, output):
    margins = read_margins(folder)
    figure, axis = pyplot().subplots(figsize=(6, 3.4), dpi=100)
    for corner, style in zip(CORNERS, ("-", "--", ":")):
        points = sorted((rref, values) for (name, rref), values in margins.items() if name == corner)
        if not points:
            raise PlotError(f"no ofa_loop runs at {corner}")
        rrefs = [rref for rref, _ in points]
        axis.semilogx(rrefs, [values[0] for _, values in points], "o" + style, color="C0", markersize=3,
                      label=f"pfet OFA, {corner}")
        axis.semilogx(rrefs, [values[1] for _, values in points], "s" + style, color="C1", markersize=3,
                      label=f"nfet OFA, {corner}")
    axis.axhline(55, color="red", linewidth=0.8)
    axis.text(1.1e4, 56, "limit 55 deg", fontsize=7, color="red")
    axis.set_xlabel("Rref (ohm)")
    axis.set_ylabel("phase margin (deg), lesser chop state")
    axis.set_title("OFA phase margin against Rref, extracted core", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(output)


def read_transistor_points(folder):
    """Signed ratio errors of the function bench's runs, Rref = 100 kohm."""
    points = []
    for entry in sorted(os.listdir(folder)):
        match = re.fullmatch(r"(\w+?_\dv\d\d_\d+C)_rx_(\S+)", entry)
        if not match:
            continue
        with open(os.path.join(folder, entry, "post.log")) as handle:
            values = figure_values(handle.read(), "ratio_error_signed_pct")
        if len(values) != 1:
            raise PlotError(f"{entry}: expected one ratio_error_signed_pct, found {len(values)}")
        points.append((match[1], ohms(match[2]) / 100e3, values[0]))
    if not points:
        raise PlotError(f"no function runs in {folder}")
    return points


def read_sweep(path):
    """Rows of the model sweep's table: Rref, Rx / Rref, error, mean, scatter (None where it failed)."""
    rows = []
    with open(path) as handle:
        for line in handle:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if not re.fullmatch(r"[\d.]+ [kM]?ohm", cells[0]):
                continue
            try:
                value, unit = cells[0].split()
                rref = float(value) * {"kohm": 1e3, "Mohm": 1e6}.get(unit, 1.0)
                share = float(cells[2])
                if cells[6] == "ran":
                    rows.append((rref, share, float(cells[3]), float(cells[4]), float(cells[5])))
                elif cells[6].startswith("failed"):
                    rows.append((rref, share, None, None, None))
                else:
                    raise ValueError(cells[6])
            except (ValueError, IndexError):
                raise PlotError(f"garbled sweep row: {line.strip()!r}") from None
    if not rows:
        raise PlotError(f"no rows in {path}")
    return rows


def plot_ratio(sweep_md, function_folder, output):
    rows = read_sweep(sweep_md)
    figure, axis = pyplot().subplots(figsize=(6, 3.6), dpi=100)
    for rref, color in ((10e3, "C0"), (100e3, "C1"), (1e6, "C2")):
        points = [row for row in rows if row[0] == rref and row[2] is not None]
        axis.plot([row[1] for row in points], [row[2] for row in points], "-", color=color,
                  label=f"model, Rref {rref / 1e3:g} kohm")
        axis.errorbar([row[1] for row in points], [row[3] for row in points], yerr=[row[4] for row in points],
                      fmt="none", ecolor=color, alpha=0.4, capsize=2)
        failed = [row for row in rows if row[0] == rref and row[2] is None]
        if failed:
            axis.plot([row[1] for row in failed], [0.0] * len(failed), "x", color="red", label="model run failed")
    markers = {"tt_1v80_27C": "o", "ss_1v62_0C": "v", "ff_1v98_70C": "^"}
    for corner, share, value in read_transistor_points(function_folder):
        axis.plot(share, value, markers.get(corner, "s"), color="black", markersize=4,
                  label=f"transistors, Rref 100 kohm, {corner}")
    handles, labels = axis.get_legend_handles_labels()
    unique = dict(zip(labels, handles))
    axis.legend(unique.values(), unique.keys(), fontsize=6, ncol=2)
    axis.set_xscale("log")
    axis.set_xlabel("Rx / Rref")
    axis.set_ylabel("ratio error (%)")
    axis.set_title("Ratio error after calibration: model (bars one reading's scatter) and transistors", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plot", choices=("drive", "margins", "ratio"))
    parser.add_argument("inputs", nargs="+")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args()
    try:
        if arguments.plot == "drive":
            plot_drive(arguments.inputs[0], arguments.output)
        elif arguments.plot == "margins":
            plot_margins(arguments.inputs[0], arguments.output)
        else:
            if len(arguments.inputs) != 2:
                raise PlotError("ratio needs the model sweep's table and the function bench's run folders")
            plot_ratio(arguments.inputs[0], arguments.inputs[1], arguments.output)
    except (OSError, PlotError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
