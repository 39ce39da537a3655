#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one instance each.

Magic extracts every gate stripe of a multi-finger device as its own
transistor, so the excitation core's 18-finger pairs, mirrors and dummies give
137 transistors where the schematic has 35, and every whole-circuit transient
evaluates each of them at every iteration. This script reads the netlist that
`signoff extract` writes and writes an equivalent one for simulation:

- Transistors of one model, gate, bulk, width and length, between the same two
  diffusion nets (in either order), become one instance with m = N (which
  multiplies the current and charges) and mult = N (which the kit's mismatch
  expressions divide by, so that N fingers keep the spread of N independent
  draws). Drain and source areas and perimeters are summed over the fingers and
  divided by N, so the junction capacitance of the group is unchanged.
- A transistor whose four terminals are one net carries no current and loads no
  other net, and is left out.
- Every other line (capacitors, resistors, parasitic capacitance, the
  subcircuit header) is copied as it is.

Usage: merge_fingers.py IN OUT
"""

import re
import sys

JUNCTION = ("ad", "as", "pd", "ps")


def logical_lines(text):
    """Join SPICE continuation lines."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def parse_mos(line):
    """Return (name, nets, model, params) for a kit transistor, else None."""
    tokens = line.split()
    if len(tokens) < 6 or not tokens[0][0] in "xX":
        return None
    model = tokens[5]
    if not re.match(r"sky130_fd_pr__[np]fet_", model):
        return None
    params = {}
    for tok in tokens[6:]:
        if "=" not in tok:
            raise ValueError(f"unparsed token {tok!r} in: {line}")
        key, value = tok.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"transistor without {key}: {line}")
    if "m" in params or "mult" in params:
        raise ValueError(f"transistor already multiplied: {line}")
    return tokens[0], tokens[1:5], model, params


def fmt(value):
    return f"{value:.6g}"


def merge(text):
    lines = logical_lines(text)
    groups = {}
    order = []
    out_before = []
    dropped = 0
    body_index = None
    for index, line in enumerate(lines):
        parsed = parse_mos(line)
        if parsed is None:
            out_before.append(line)
            continue
        name, (d, g, s, b), model, params = parsed
        if d == g == s == b:
            dropped += 1
            continue
        # The group's diffusion nets in a fixed order; a finger drawn the
        # other way round has its drain and source values swapped.
        swap = s < d
        first, second = (s, d) if swap else (d, s)
        key = (model, g, b, first, second, params["w"], params["l"])
        extra = {k: v for k, v in params.items() if k not in JUNCTION + ("w", "l")}
        if extra:
            raise ValueError(f"unexpected parameters {sorted(extra)} in: {line}")
        junction = {k: float(params.get(k, "0")) for k in JUNCTION}
        if swap:
            junction = {"ad": junction["as"], "as": junction["ad"],
                        "pd": junction["ps"], "ps": junction["pd"]}
        if key not in groups:
            groups[key] = {"name": name, "count": 0,
                           "sum": dict.fromkeys(JUNCTION, 0.0)}
            order.append(key)
            if body_index is None:
                body_index = len(out_before)
        group = groups[key]
        group["count"] += 1
        for k in JUNCTION:
            group["sum"][k] += junction[k]

    merged = []
    for key in order:
        model, g, b, first, second, w, l = key
        group = groups[key]
        n = group["count"]
        values = " ".join(f"{k}={fmt(group['sum'][k] / n)}" for k in JUNCTION)
        times = f" m={n} mult={n}" if n > 1 else ""
        merged.append(f"{group['name']} {first} {g} {second} {b} {model} "
                      f"{values} w={w} l={l}{times}")
    if not order:
        raise ValueError("no kit transistor in the netlist")
    if not any(line.lower().startswith(".subckt") for line in out_before) or \
            not any(line.lower().startswith(".ends") for line in out_before):
        raise ValueError("the netlist has no .subckt ... .ends")
    result = out_before[:body_index] + merged + out_before[body_index:]
    fingers = sum(groups[k]["count"] for k in order)
    summary = (f"* {fingers} transistors merged into {len(order)} instances, "
               f"{dropped} with all four terminals on one net left out")
    return result, summary


def main(argv):
    if len(argv) != 3:
        sys.stderr.write(__doc__)
        return 2
    with open(argv[1]) as handle:
        text = handle.read()
    try:
        lines, summary = merge(text)
    except ValueError as error:
        sys.stderr.write(f"merge_fingers: {argv[1]}: {error}\n")
        return 1
    header = ["* Generated by layout/merge_fingers.py from " + argv[1] + "; do not edit.",
              summary]
    with open(argv[2], "w") as handle:
        handle.write("\n".join(header + lines) + "\n")
    print(summary.lstrip("* "))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
