"""Three-signal calibration of the strobe samples that a whole-circuit bench logs."""

import os
import re
import sys

IA_GAIN = 4.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STROBE_LINE = re.compile(
    rf"^strobe (\d+) ({NUMBER}) ({NUMBER}) ([01]) ([0-3])(?: ({NUMBER}) ({NUMBER}) ({NUMBER}))?\s*$")
BOARD_LINE = re.compile(rf"^board rx_ohm ({NUMBER}) rref_ohm ({NUMBER}) vex_v ({NUMBER})\s*$")
SUPPLY_LINE = re.compile(rf"^supply ({NUMBER})\s*$")


class SampleError(ValueError):
    pass


def check_difference(record, line):
    """The deck's I(Rref) - I(Rx) must agree with the two printed currents."""
    direction = 1 if record["chop"] else -1
    printed = record["i_rref"] - direction * record["i_rx"]
    # Half a unit in the sixth printed digit of each figure
    resolution = 5e-6 * (abs(record["i_rref"]) + abs(record["i_rx"]) + abs(record["difference"])) + 1e-15
    if abs(record["difference"] - printed) > resolution:
        raise SampleError(f"current difference does not match the currents: {line!r}")


def parse_log(text, board_probes=True):
    """Return the board values, the strobe records and the mean supply current."""
    board = None
    records = []
    supply = None
    for line in text.splitlines():
        if line.startswith("board"):
            match = BOARD_LINE.match(line)
            if not match:
                raise SampleError(f"garbled board line: {line!r}")
            board = (float(match[1]), float(match[2]), float(match[3]))
        elif line.startswith("strobe"):
            match = STROBE_LINE.match(line)
            if not match:
                raise SampleError(f"garbled strobe line: {line!r}")
            if (match[6] is not None) != board_probes:
                raise SampleError(f"loop currents expected {board_probes}: {line!r}")
            record = {
                "index": int(match[1]),
                "time": float(match[2]),
                "sample": float(match[3]),
                "chop": int(match[4]),
                "phase": int(match[5]),
            }
            if board_probes:
                record["i_rref"] = float(match[6])
                record["i_rx"] = float(match[7])
                record["difference"] = float(match[8]) * 1e-12
                check_difference(record, line)
            records.append(record)
        elif line.startswith("supply"):
            match = SUPPLY_LINE.match(line)
            if not match:
                raise SampleError(f"garbled supply line: {line!r}")
            supply = float(match[1])
    if board_probes and board is None:
        raise SampleError("no board line in the log")
    if board_probes and supply is None:
        raise SampleError("no supply line in the log")
    indices = [record["index"] for record in records]
    if indices != list(range(1, len(records) + 1)):
        raise SampleError(f"strobe records out of order or missing: {indices}")
    return board, records, supply


def phase_value(records, phase):
    """(S_high - S_low) / 2 of the second chop period of a phase."""
    halves = [record for record in records if record["phase"] == phase]
    periods = []
    for high, low in zip(halves[0::2], halves[1::2]):
        if high["chop"] != 1 or low["chop"] != 0:
            raise SampleError(f"phase {phase}: halves not in CHOP high, low order")
        if low["index"] != high["index"] + 1:
            raise SampleError(f"phase {phase}: halves of one chop period not adjacent")
        periods.append((high["sample"], low["sample"]))
    if len(periods) < 2 or len(halves) % 2:
        raise SampleError(f"phase {phase}: {len(halves)} samples, need two whole chop periods")
    high, low = periods[1]
    return (high - low) / 2


def calibrate(records):
    """(Vx - Voff) / (Vref - Voff) from the three phases, and the output offset."""
    v_off = phase_value(records, 0)
    v_ref = phase_value(records, 1)
    v_x = phase_value(records, 2)
    if v_ref == v_off:
        raise SampleError("reference equals offset")
    return (v_x - v_off) / (v_ref - v_off), v_off


def worst(values):
    """Value of largest magnitude, with its sign."""
    return max(values, key=abs)


def loop_figures(records, rref, vex):
    """Worst loop-current error against VEX / Rref, and worst I(Rref) - I(Rx)."""
    if rref <= 0 or vex <= 0:
        raise SampleError(f"board values out of range: rref {rref}, vex {vex}")
    nominal = vex / rref
    errors = [(record["i_rref"] / nominal - 1) * 100 for record in records]

    # I(Rx) follows CHOP, so a current in the wrong direction shows as a large leakage.
    leakage = max(abs(record["difference"]) for record in records)
    return worst(errors), leakage


def figures(text, board_probes=True):
    board, records, supply = parse_log(text, board_probes)
    ratio, v_off = calibrate(records)
    if not board_probes:
        return [f"ratio = {ratio:.8g}", f"offset_uv = {v_off / IA_GAIN * 1e6:.6g}"]

    rx, rref, vex = board
    iloop_error, leakage = loop_figures(records, rref, vex)
    rx_measured = rref * ratio
    error_pct = (rx_measured / rx - 1) * 100
    lines = [
        f"ratio = {ratio:.8g}",
        f"ratio_error_pct = {abs(error_pct):.6g}",
        f"ratio_error_signed_pct = {error_pct:.6g}",
        f"rx_measured_ohm = {rx_measured:.8g}",
        f"offset_uv = {v_off / IA_GAIN * 1e6:.6g}",
        f"supply_ua = {-supply * 1e6:.6g}",
        f"iloop_error_pct = {iloop_error:.6g}",
        f"loop_leakage_pa = {leakage * 1e12:.6g}",
    ]
    for record in records:
        lines.append(f"iloop_na = {record['i_rref'] * 1e9:.6g}")
        lines.append(f"loop_mismatch_pa = {record['difference'] * 1e12:.6g}")
    return lines


def main():
    arguments = sys.argv[1:]
    board_probes = "--ratio" not in arguments
    arguments = [argument for argument in arguments if argument != "--ratio"]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = arguments[0] if arguments else os.path.join(folder, "run.log")
    with open(path) as handle:
        text = handle.read()
    try:
        for line in figures(text, board_probes):
            print(line)
    except SampleError as error:
        print(f"three_signal: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
