"""Block benches that give the model its parameters, the model at the run's Rx,
the function bench at the same Rx, and the gap between their ratio errors."""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)

import decks  # noqa: E402
import three_signal  # noqa: E402

RREF = 100e3
VEX = 0.1
C_ISO = 1e-6
LEAK_RX = (10e3, 100e3)
START_WINDOW = 400e-6
START_STEP = 1e-6
NGSPICE_JOBS = 3
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR_LINE = re.compile(r"\b(error|fatal)\b|no such (vector|variable)|not available|mismatched|measure.*fail", re.I)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# Parameter file names and the figures that print them
FIGURES = {
    "RX": ("model_rx_ohm", 1),
    "RREF": ("model_rref_ohm", 1),
    "VREFL": ("model_vrefl_mv", 1e3),
    "VREF_ERROR": ("model_vref_error_uv", 1e6),
    "OFAP_OFFSET": ("model_ofap_offset_uv", 1e6),
    "OFAN_OFFSET": ("model_ofan_offset_uv", 1e6),
    "OFAP_GAIN": ("model_ofap_gain", 1),
    "OFAN_GAIN": ("model_ofan_gain", 1),
    "OFAP_CROSSOVER": ("model_ofap_crossover_khz", 1e-3),
    "OFAN_CROSSOVER": ("model_ofan_crossover_khz", 1e-3),
    "OFAP_DROP": ("model_ofap_drop_pct_per_v", 100),
    "OFAN_DROP": ("model_ofan_drop_pct_per_v", 100),
    "OFAP_ONSET": ("model_ofap_onset_us", 1e6),
    "OFAN_ONSET": ("model_ofan_onset_us", 1e6),
    "OFAP_LOSS": ("model_ofap_loss_us_per_v", 1e6),
    "OFAN_LOSS": ("model_ofan_loss_us_per_v", 1e6),
    "OFAP_TAIL": ("model_ofap_tail_us", 1e6),
    "OFAN_TAIL": ("model_ofan_tail_us", 1e6),
    "LEAK_HIGH": ("model_leak_high_pa", 1e12),
    "LEAK_HIGH_SLOPE": ("model_leak_high_slope_pa_per_v", 1e12),
    "LEAK_LOW": ("model_leak_low_pa", 1e12),
    "LEAK_LOW_SLOPE": ("model_leak_low_slope_pa_per_v", 1e12),
    "LOOP_CAP_HIGH": ("model_loop_cap_high_pf", 1e12),
    "LOOP_CAP_LOW": ("model_loop_cap_low_pf", 1e12),
    "IA_CIN": ("model_ia_cin_pf", 1e12),
    "IA_CFB": ("model_ia_cfb_pf", 1e12),
    "IA_CPAR": ("model_ia_cpar_pf", 1e12),
    "IA_AOL": ("model_ia_aol_db", None),
    "IA_AOL_SWING": ("model_ia_aol_swing_db", None),
    "IA_TAU": ("model_ia_tau_us", 1e6),
    "IA_OFFSET": ("model_ia_offset_uv", 1e6),
    "IA_SNS_SQUARE_HIGH": ("model_ia_sns_square_high_uv_per_v2", 1e6),
    "IA_SNS_SQUARE_LOW": ("model_ia_sns_square_low_uv_per_v2", 1e6),
    "IA_REF_OFFSET": ("model_ia_ref_offset_uv", 1e6),
    "IA_REFX_OFFSET": ("model_ia_refx_offset_uv", 1e6),
    "EXC_NOISE_RMS": ("model_exc_noise_uvrms", 1e6),
    "IA_NOISE_RMS": ("model_ia_noise_uvrms", 1e6),
}


class BenchError(RuntimeError):
    pass


def spice_value(text):
    """A SPICE number with its scale suffix: 10k, 31.6k, 1meg, 100."""
    match = re.fullmatch(rf"\s*({NUMBER})(meg|[fpnumkg])?\s*", text.lower())
    if not match:
        raise BenchError(f"not a SPICE value: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1)


def fields(text, tag, count):
    """Every line 'tag a b c ...' with `count` numbers after the tag (words allowed first)."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != count + 1:
            raise BenchError(f"garbled {tag} line: {line!r}")
        rows.append(words[1:])
    return rows


def number(word, line=""):
    if not re.fullmatch(NUMBER, word):
        raise BenchError(f"not a number: {word!r} {line}")
    value = float(word)
    if not math.isfinite(value):
        raise BenchError(f"not finite: {word!r} {line}")
    return value


# LOG PARSING
def parse_loop(text):
    """Operating points by (Rx, state) and the excitation noise in uV."""
    points = {}
    for words in fields(text, "loop", 10):
        rx = number(words[0])
        state = words[1]
        if state not in ("idle", "high", "low"):
            raise BenchError(f"unknown loop state {state!r}")
        values = [number(word) for word in words[2:]]
        points[(rx, state)] = dict(zip(
            ["vrref_uv", "ofap_uv", "ofan_uv", "vref_uv", "vrefl_mv", "leak_pa", "iref_na", "vx_mv"],
            values))
    noise = [number(words[0]) for words in fields(text, "excitation_noise", 1)]
    if len(noise) != 1:
        raise BenchError("loop bench: no excitation noise line")
    return points, noise[0]


def parse_startup(text):
    halves = {}
    for words in fields(text, "startup", 5):
        if words[0] not in ("high", "low"):
            raise BenchError(f"unknown half {words[0]!r}")
        halves[words[0]] = dict(zip(["iend_na", "loss_pc", "leak_pa", "drive_us"],
                                    [number(word) for word in words[1:]]))
    if set(halves) != {"high", "low"}:
        raise BenchError(f"startup bench: halves {sorted(halves)}, need high and low")
    return halves


def parse_openings(text):
    """Times at which BYP opens for the two logged halves of the start-up bench."""
    openings = {}
    for words in fields(text, "startup_open", 2):
        if words[0] not in ("high", "low") or words[0] in openings:
            raise BenchError(f"startup bench: unexpected or repeated opening {words[0]!r}")
        openings[words[0]] = number(words[1])
    if set(openings) != {"high", "low"} or min(openings.values()) <= 0:
        raise BenchError(f"startup bench: BYP openings {openings}")
    return openings


def read_table(path, columns):
    """Rows of numbers from an ngspice wrdata file (x y pairs; only the first
    pair's columns are kept)."""
    rows = []
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if not words:
                    continue
                if len(words) < columns:
                    raise BenchError(f"{os.path.basename(path)}: short line {line.strip()!r}")
                rows.append([number(word, line) for word in words[:columns]])
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if len(rows) < 2 or any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise BenchError(f"{os.path.basename(path)}: fewer than two rows or an axis that does not rise")
    return rows


def crossover(rows):
    """First frequency at which a loop gain in dB falls through 0 dB, log-interpolated."""
    for (f_a, g_a), (f_b, g_b) in zip(rows, rows[1:]):
        if g_a >= 0 > g_b:
            share = g_a / (g_a - g_b)
            return f_a * math.exp(share * math.log(f_b / f_a))
    raise BenchError("loop gain never falls through 0 dB")


def sample(rows, times):
    """Linear interpolation of a waveform (time, value) at each of `times`."""
    values = []
    index = 1
    for moment in times:
        if moment < rows[0][0] or moment > rows[-1][0]:
            raise BenchError(f"waveform does not cover {moment:g} s")
        while rows[index][0] < moment:
            index += 1
        (t_a, v_a), (t_b, v_b) = rows[index - 1], rows[index]
        values.append(v_a + (v_b - v_a) * (moment - t_a) / (t_b - t_a))
    return values


def filtered_noise(rows, corner_hz):
    """RMS of a noise density spectrum (Hz, V/rtHz) through a first-order low-pass."""
    if corner_hz <= 0:
        raise BenchError(f"low-pass corner {corner_hz:g} Hz")
    power = 0.0
    for (f_a, d_a), (f_b, d_b) in zip(rows, rows[1:]):
        w_a = d_a * d_a / (1 + (f_a / corner_hz) ** 2)
        w_b = d_b * d_b / (1 + (f_b / corner_hz) ** 2)
        power += 0.5 * (w_a + w_b) * (f_b - f_a)
    return math.sqrt(power)


def parse_ia_ac(text):
    names = ["mim_ca", "mim_dw", "aol", "beta", "crossover", "output_noise_uv", "aol_pos", "aol_neg"]
    values = {}
    for words in fields(text, "ia_ac", 2):
        if words[0] not in names or words[0] in values:
            raise BenchError(f"IA bench: unexpected or repeated ia_ac {words[0]!r}")
        values[words[0]] = number(words[1])
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"IA bench: missing {missing}")
    return values


def ia_capacitors(netlist, mim_ca, mim_dw):
    """Cin and Cfb of one side of the IA, from its MIM units in the netlist."""
    block = re.search(r"^\.subckt ia (.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not block:
        raise BenchError("no subcircuit ia in the netlist")
    between = {}
    for line in block.group(1).splitlines():
        words = line.split()
        if len(words) < 4 or not words[3].lower().startswith("sky130_fd_pr__cap_mim"):
            continue
        options = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
        count = number(options.get("mf", "1")) * number(options.get("m", "1"))
        width = number(options["w"]) + mim_dw * 1e6
        length = number(options["l"]) + mim_dw * 1e6
        key = frozenset((words[1].lower(), words[2].lower()))
        between[key] = between.get(key, 0.0) + count * mim_ca * width * length
    sides = [(between.get(frozenset(("inp", "sp")), 0.0), between.get(frozenset(("outn", "sp")), 0.0)),
             (between.get(frozenset(("inn", "sn")), 0.0), between.get(frozenset(("outp", "sn")), 0.0))]
    for cin, cfb in sides:
        if cin <= 0 or cfb <= 0:
            raise BenchError("IA input or feedback capacitors not found in the netlist")
    if any(abs(sides[0][index] - sides[1][index]) > 1e-6 * sides[0][index] for index in (0, 1)):
        raise BenchError(f"IA sides differ: {sides}")
    return sides[0]


# EQUATIONS
def ia_gain(params, v_in):
    """Closed-loop gain at an input step, as the model computes it."""
    beta = params["IA_CFB"] / (params["IA_CIN"] + params["IA_CFB"] + params["IA_CPAR"])

    def gain(v_out):
        swing = v_out / 0.4
        aol = params["IA_AOL"] + (params["IA_AOL_SWING"] - params["IA_AOL"]) * swing * swing
        return params["IA_CIN"] / params["IA_CFB"] / (1 + 1 / (aol * beta))

    first = gain(0.0)
    return gain(first * v_in)


def loop_parameters(points, rx):
    """References, OFA offsets and gains, and leakage from the operating points."""
    needed = [(value, state) for value in sorted(set(LEAK_RX) | {rx}) for state in ("idle", "high", "low")]
    missing = [key for key in needed if key not in points]
    if missing:
        raise BenchError(f"loop bench: operating points missing: {missing}")
    idle = points[(rx, "idle")]
    params = {
        "VREFL": idle["vrefl_mv"] * 1e-3,
        "VREF_ERROR": idle["vref_uv"] * 1e-6,
        "OFAP_OFFSET": idle["ofap_uv"] * 1e-6,
        "OFAN_OFFSET": idle["ofan_uv"] * 1e-6,
    }

    # A half's drop of the voltage across Rref is Vx / A, taken at the largest Vx.
    largest = max(LEAK_RX)
    for state, name in (("high", "OFAN_GAIN"), ("low", "OFAP_GAIN")):
        drop = (points[(largest, "idle")]["vrref_uv"] - points[(largest, state)]["vrref_uv"]) * 1e-6
        vx = abs(points[(largest, state)]["vx_mv"]) * 1e-3
        if drop <= 0:
            raise BenchError(f"loop bench: the voltage across Rref does not drop in the {state} half ({drop:g} V)")
        params[name] = vx / drop

    for state, name in (("high", "LEAK_HIGH"), ("low", "LEAK_LOW")):
        (rx_a, rx_b) = LEAK_RX
        vx_a = abs(points[(rx_a, state)]["vx_mv"]) * 1e-3
        vx_b = abs(points[(rx_b, state)]["vx_mv"]) * 1e-3
        leak_a = points[(rx_a, state)]["leak_pa"] * 1e-12
        leak_b = points[(rx_b, state)]["leak_pa"] * 1e-12
        if vx_b <= vx_a:
            raise BenchError(f"loop bench: sensor voltages {vx_a} and {vx_b} V do not rise with Rx")
        slope = (leak_b - leak_a) / (vx_b - vx_a)
        params[name + "_SLOPE"] = slope
        params[name] = leak_a - slope * vx_a
    return params


def deficit(t, drop, onset, crossover_hz, tail, share):
    """Share of a half's current missing t seconds after BYP opens, as the model has it."""
    w = 2 * math.pi * crossover_hz
    return drop * ((1 + share) * math.exp(-w * t) - share * math.exp(-t / tail) - math.exp(-t / onset))


def tail_share(loss_time, drop, onset, crossover_hz, tail):
    """Share of the overshoot that makes the deficit's integral equal the loss (s)."""
    span = 1 / (2 * math.pi * crossover_hz) - tail
    if drop <= 0 or abs(span) < 1e-9:
        return 0.0
    return (loss_time / drop + onset - 1 / (2 * math.pi * crossover_hz)) / span


def nelder_mead(cost, start, scale, iterations=600):
    """Plain downhill simplex; returns the best point found."""
    points = [list(start)] + [[value + (scale[k] if k == index else 0) for k, value in enumerate(start)]
                              for index in range(len(start))]
    costs = [cost(point) for point in points]
    for _ in range(iterations):
        order = sorted(range(len(points)), key=costs.__getitem__)
        points = [points[k] for k in order]
        costs = [costs[k] for k in order]
        centre = [sum(point[k] for point in points[:-1]) / (len(points) - 1) for k in range(len(start))]
        worst = points[-1]
        reflected = [2 * c - w for c, w in zip(centre, worst)]
        cost_r = cost(reflected)
        if cost_r < costs[0]:
            expanded = [3 * c - 2 * w for c, w in zip(centre, worst)]
            cost_e = cost(expanded)
            points[-1], costs[-1] = (expanded, cost_e) if cost_e < cost_r else (reflected, cost_r)
        elif cost_r < costs[-2]:
            points[-1], costs[-1] = reflected, cost_r
        else:
            contracted = [(c + w) / 2 for c, w in zip(centre, worst)]
            cost_c = cost(contracted)
            if cost_c < costs[-1]:
                points[-1], costs[-1] = contracted, cost_c
            else:
                best = points[0]
                points = [best] + [[(b + x) / 2 for b, x in zip(best, point)] for point in points[1:]]
                costs = [costs[0]] + [cost(point) for point in points[1:]]
    best = min(range(len(points)), key=costs.__getitem__)
    return points[best]


def fit_start(current, times, crossover_hz, loss_time):
    """Drop, onset and overshoot decay that bring the model's deficit closest, by
    its largest difference, to a half's measured current, given the loop's
    crossover and the half's loss. `current` is the share of the half's settled
    current at each of `times` after BYP opens."""
    floor = min(current)
    if not 0 < floor < 1:
        raise BenchError(f"startup bench: least current {floor:g} of the settled one")

    def unpack(point):
        return point[0], math.exp(point[1]), math.exp(point[2])

    def cost(point):
        drop, onset, tail = unpack(point)
        if not 0 < drop < 1 or onset > 50e-6 or tail > 5e-3:
            return 1e9
        share = tail_share(loss_time, drop, onset, crossover_hz, tail)
        return max(abs(1 - deficit(t, drop, onset, crossover_hz, tail, share) - value)
                   for t, value in zip(times, current))

    # The largest difference has corners, so the simplex starts from three decays.
    fits = [nelder_mead(cost, [1 - floor, math.log(2e-6), math.log(tail)], [0.05, 0.5, 0.5], 1500)
            for tail in (3e-5, 1e-4, 3e-4)]
    return unpack(min(fits, key=cost))


def startup_parameters(halves, openings, wave, crossovers, rx, rref, leakage, c_iso=C_ISO):
    """Each half's start-up from the transistors: the loop's crossover from the loop
    gain, the loss from the sensor's charge, drop, onset and overshoot decay fitted
    to the current through Rref; and the capacitance of the loop nodes whose
    displacement current adds to the DC leakage at the STROBE."""
    params = {"C_ISO": c_iso}
    times = [k * START_STEP for k in range(int(round(START_WINDOW / START_STEP)) + 1)]
    for state, ofa, cap in (("high", "OFAN", "LOOP_CAP_HIGH"), ("low", "OFAP", "LOOP_CAP_LOW")):
        half = halves[state]
        current = half["iend_na"] * 1e-9
        loss = half["loss_pc"] * 1e-12
        if current <= 0 or loss <= 0:
            raise BenchError(f"startup bench: {state} half current {current} A, loss {loss} C")
        vx = current * rx
        settled = sample(wave, [openings[state] + half["drive_us"] * 1e-6])[0]
        shape = [value / settled for value in sample(wave, [openings[state] + t for t in times])]
        drop, onset, tail = fit_start(shape, times, crossovers[state], loss / current)
        params[f"{ofa}_CROSSOVER"] = crossovers[state]
        params[f"{ofa}_DROP"] = drop / vx
        params[f"{ofa}_ONSET"] = onset
        params[f"{ofa}_LOSS"] = loss / current / vx
        params[f"{ofa}_TAIL"] = tail
        dc = leakage[state][0] + leakage[state][1] * vx
        params[cap] = (half["leak_pa"] * 1e-12 - dc) * c_iso / current
    return params


def parse_wave(text):
    """The model's current through Rref after BYP opens, by half and microsecond."""
    waves = {"high": {}, "low": {}}
    for words in fields(text, "wave", 3):
        if words[0] not in waves:
            raise BenchError(f"model: unknown half {words[0]!r}")
        waves[words[0]][int(number(words[1]))] = number(words[2])
    for state, wave in waves.items():
        if sorted(wave) != list(range(len(wave))) or len(wave) * START_STEP < START_WINDOW:
            raise BenchError(f"model: drive-start log of the {state} half is incomplete")
    return waves


def start_gap(model_waves, wave, openings, vex, rref):
    """Largest difference between the model's and the transistors' current through
    Rref over the first 400 us of each half, in percent of VEX / Rref."""
    gaps = {}
    for state, model in model_waves.items():
        steps = sorted(model)
        measured = sample(wave, [openings[state] + k * START_STEP for k in steps])
        gaps[state] = max(abs(model[k] - value) for k, value in zip(steps, measured)) / (vex / rref) * 100
    return gaps


def ia_parameters(ac, cin, cfb):
    """The IA's capacitors, gain and bandwidth. Its noise in one sample is the whole
    band's output noise over the closed-loop gain."""
    if not (0 < ac["beta"] < 1) or ac["aol"] <= 1 or ac["crossover"] <= 0 or ac["output_noise_uv"] <= 0:
        raise BenchError(f"IA bench: values out of range: {ac}")
    params = {
        "IA_CIN": cin,
        "IA_CFB": cfb,
        "IA_CPAR": cfb / ac["beta"] - cin - cfb,
        "IA_AOL": ac["aol"],
        "IA_AOL_SWING": (ac["aol_pos"] + ac["aol_neg"]) / 2,
        "IA_TAU": 1 / (2 * math.pi * ac["crossover"]),
    }
    params["IA_NOISE_RMS"] = ac["output_noise_uv"] * 1e-6 / ia_gain(params, 0.0)
    return params


def second_period(records, phase):
    halves = [record for record in records if record["phase"] == phase]
    if len(halves) < 4 or halves[2]["chop"] != 1 or halves[3]["chop"] != 0:
        raise BenchError(f"IA bench: phase {phase} lacks a second chop period, CHOP high first")
    return halves[2]["sample"], halves[3]["sample"]


def offset_parameters(records, params, v_ref, vx_high, vx_low):
    """Input-referred offsets that each pair leaves against the shorted inputs,
    the sensor pair's over the square of its voltage."""
    off_high, off_low = second_period(records, 0)
    ref_high, ref_low = second_period(records, 1)
    sns_high, sns_low = second_period(records, 2)
    gain_ref = ia_gain(params, v_ref)
    gain_x = ia_gain(params, (vx_high + vx_low) / 2)
    gain_off = ia_gain(params, 0.0)
    return {
        "IA_OFFSET": (off_high + off_low) / 2 / gain_off,
        "IA_REF_OFFSET": (ref_high - off_high) / gain_ref - v_ref,
        "IA_REFX_OFFSET": (ref_low - off_low) / gain_ref + v_ref,
        "IA_SNS_SQUARE_HIGH": ((sns_high - off_high) / gain_x - vx_high) / vx_high ** 2,
        "IA_SNS_SQUARE_LOW": ((sns_low - off_low) / gain_x + vx_low) / vx_low ** 2,
    }


def ratio_error_pct(text, board_probes, rx=None, rref=None):
    """Signed ratio error of a strobe log, calibrated by benches/three_signal.py."""
    try:
        board, records, _ = three_signal.parse_log(text, board_probes)
        ratio, _ = three_signal.calibrate(records)
    except three_signal.SampleError as error:
        raise BenchError(f"strobe log: {error}") from error
    if board is not None:
        rx, rref = board[0], board[1]
    if not rx or not rref:
        raise BenchError("strobe log: no board values")
    return (rref * ratio / rx - 1) * 100


def gap(model_error, transistor_error):
    """Model ratio error against the transistors', in percentage points: magnitude and sign."""
    signed = model_error - transistor_error
    return abs(signed), signed


# PARAMETER FILE
def netlist_cells(netlist):
    """Which cells of the run's netlist are extracted and which are schematics."""
    extracted = set(re.findall(r"^\*\s*(\w+), extracted", netlist, re.M))
    cells = re.findall(r"^\.subckt\s+(\w+)", netlist, re.M | re.I)
    if not cells:
        raise BenchError("no subcircuit in the netlist")
    parts = [f"{cell} extracted" for cell in cells if cell in extracted]
    schematic = [cell for cell in cells if cell not in extracted]
    if schematic:
        parts.append(", ".join(schematic) + " schematic")
    return "; ".join(parts)


def write_parameters(path, params, comments):
    with open(path, "w") as handle:
        for comment in comments:
            handle.write(f"# {comment}\n")
        for name, value in params.items():
            handle.write(f"{name} = {value:.10g}\n")


def read_parameters(path):
    params = {}
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            match = re.fullmatch(rf"([A-Z_]+)\s*=\s*({NUMBER})", line)
            if not match:
                raise BenchError(f"garbled parameter line in {path}: {line!r}")
            params[match[1]] = float(match[2])
    if not params:
        raise BenchError(f"no parameters in {path}")
    return params


def figure_lines(params):
    lines = []
    for name, value in params.items():
        if name not in FIGURES:
            continue
        figure, scale = FIGURES[name]
        shown = 20 * math.log10(value) if scale is None else value * scale
        lines.append(f"{figure} = {shown:.6g}")
    return lines


# RUNS
def run(command, folder, log_name, marker=None):
    start = time.time()
    with open(os.path.join(folder, log_name), "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, log_name)) as log:
        text = log.read()
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log_name}")
    errors = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise BenchError(f"{log_name}: {errors[0]}")
    if marker and marker not in text:
        raise BenchError(f"{log_name}: the run did not reach its end ({marker!r} missing)")
    return text, time.time() - start


def ngspice(folder, name, text, marker):
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    return run(["ngspice", "-b", deck], folder, name + ".log", marker)


def run_model(folder, root, params_path, strobes=12, extra=()):
    """Compile the model and its testbench once per folder and log its STROBEs."""
    binary = os.path.join(folder, "model_tb.vvp")
    if not os.path.exists(binary):
        sources = [os.path.join(root, path) for path in
                   ("model/model_tb.sv", "model/julion_fe_model.sv", "rtl/julion_sequencer.sv")]
        run(["iverilog", "-g2012", "-Wall", "-o", binary] + sources, folder, "model_compile.log")
    text, _ = run(["vvp", "-n", binary, f"+model_params={params_path}", f"+strobes={strobes}"] + list(extra),
                  folder, "model.log", "model done")
    return text


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        paths = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
        rx = spice_value(os.environ["SIGNOFF_RX"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
        pdk = os.environ["PDK_ROOT"]
    except (KeyError, ValueError, BenchError) as error:
        print(f"model_bench: environment: {error}", file=sys.stderr)
        return 1
    root = os.getcwd()

    try:
        with open(paths["netlist"]) as handle:
            netlist = handle.read()
        with open(os.path.join(pdk, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")) as handle:
            kit = decks.kit_cells(handle.read())
        paths["kit"] = os.path.join(folder, "kit_cells.spice")
        with open(paths["kit"], "w") as handle:
            handle.write(kit)
        header = paths["header"]
        paths["header"] = os.path.join(folder, "model_header.spice")
        with open(paths["header"], "w") as handle:
            handle.write(f".include {header}\n.include {paths['kit']}\n")

        # The sequencer is compiled here, so that no earlier build is compared. d_cosim
        # finds no ports in a file named by a long path, so the decks name it relative
        # to the run folder, where ngspice runs.
        vvp = "./julion_sequencer.vvp"
        run(["iverilog", "-g2012", "-Wall", "-o", os.path.join(folder, vvp),
             os.path.join(root, "rtl/julion_sequencer.sv")], folder, "rtl_compile.log")
        with open(os.path.join(root, "benches/function.sp")) as handle:
            function_text = handle.read()
        with open(os.path.join(root, "spice/julion_fe.spice")) as handle:
            top_text = handle.read()

        # The pool holds the number of ngspice jobs at once; the IA decks wait for
        # the loop's levels.
        times = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=NGSPICE_JOBS) as pool:
            function_job = pool.submit(ngspice, folder, "function",
                                       decks.function_deck({**paths, "header": header}, root, function_text,
                                                           top_text, vvp), "summing_droop_cm_uv")
            startup_job = pool.submit(ngspice, folder, "startup", decks.startup_deck(paths, vvp, RREF),
                                      "startup_done")
            rx_values = list(LEAK_RX) + ([rx] if rx not in LEAK_RX else [])
            loop_job = pool.submit(ngspice, folder, "loop", decks.loop_deck(paths, rx_values, RREF, vdd, rx),
                                   "loop_done")
            loop_text, times["loop"] = loop_job.result()
            points, excitation_noise = parse_loop(loop_text)
            if (rx, "idle") not in points:
                raise BenchError(f"loop bench: no operating point at Rx = {rx:g}")
            idle = points[(rx, "idle")]
            rref2 = idle["vrefl_mv"] * 1e-3 + idle["ofan_uv"] * 1e-6
            levels = (rref2 + VEX + idle["vrref_uv"] * 1e-6, rref2)
            amplitudes = (abs(points[(rx, "high")]["vx_mv"]) * 1e-3, abs(points[(rx, "low")]["vx_mv"]) * 1e-3)
            ia_tran_job = pool.submit(ngspice, folder, "ia_tran",
                                      decks.ia_tran_deck(paths, vvp, root, levels, amplitudes), "ia_tran_done")
            ia_ac_job = pool.submit(ngspice, folder, "ia_ac", decks.ia_ac_deck(paths, levels), "ia_ac_done")
            ia_ac_text, times["ia_ac"] = ia_ac_job.result()
            startup_text, times["startup"] = startup_job.result()
            ia_tran_text, times["ia_tran"] = ia_tran_job.result()
            function_log, times["function"] = function_job.result()

        # PARAMETERS
        params = {"RX": rx, "RREF": RREF, "VEX": VEX, "VCM": vdd / 2}
        params.update(loop_parameters(points, rx))
        leakage = {state: (params[f"LEAK_{state.upper()}"], params[f"LEAK_{state.upper()}_SLOPE"])
                   for state in ("high", "low")}
        openings = parse_openings(startup_text)
        wave = read_table(os.path.join(folder, "startup_wave.txt"), 2)
        crossovers = {state: crossover(read_table(os.path.join(folder, f"loop_gain_{state}.txt"), 2))
                      for state in ("high", "low")}
        params.update(startup_parameters(parse_startup(startup_text), openings, wave, crossovers,
                                         rx, RREF, leakage))
        ac = parse_ia_ac(ia_ac_text)
        params.update(ia_parameters(ac, *ia_capacitors(netlist, ac["mim_ca"], ac["mim_dw"])))
        try:
            _, ia_records, _ = three_signal.parse_log(ia_tran_text, board_probes=False)
        except three_signal.SampleError as error:
            raise BenchError(f"IA bench: {error}") from error
        params.update(offset_parameters(ia_records, params, levels[0] - levels[1], *amplitudes))
        # The excitation noise reaches a sample through the IA's closed-loop bandwidth.
        spectrum = read_table(os.path.join(folder, "excitation_noise_spectrum.txt"), 2)
        params["EXC_NOISE_RMS"] = filtered_noise(spectrum, ac["crossover"])
        if not 0 < params["EXC_NOISE_RMS"] <= excitation_noise * 1e-6 * 1.001:
            raise BenchError(f"loop bench: filtered excitation noise {params['EXC_NOISE_RMS']:g} V "
                             f"against {excitation_noise:g} uV over the whole band")
        params_path = os.path.join(folder, "model_params.txt")
        write_parameters(params_path, params, [
            f"block benches of bench model at {corner}, Rx {rx:g} ohm, Rref {RREF:g} ohm",
            f"netlist: {netlist_cells(netlist)}"])

        # COMPARISON
        model_text = run_model(folder, root, params_path, extra=("+wave",))
        model_error = ratio_error_pct(model_text, False, rx, RREF)
        start_gaps = start_gap(parse_wave(model_text), wave, openings, VEX, RREF)
        transistor_error = ratio_error_pct(function_log, True)
        gap_pp, gap_signed = gap(model_error, transistor_error)
    except (BenchError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for line in figure_lines(params):
        print(line)
    for name, seconds in times.items():
        print(f"{name}_run_s = {seconds:.4g}")
    print(f"model_ratio_error_pct = {model_error:.6g}")
    print(f"transistor_ratio_error_pct = {transistor_error:.6g}")
    print(f"gap_signed_pp = {gap_signed:.6g}")
    print(f"gap_pp = {gap_pp:.6g}")
    for state, value in start_gaps.items():
        print(f"start_gap_{state}_pp = {value:.6g}")
    print(f"start_gap_pp = {max(start_gaps.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
