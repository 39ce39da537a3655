import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import model_bench  # noqa: E402
import sweep  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# PARAMETER FILE
def test_parameter_file_known_values():
    params = model_bench.read_parameters(os.path.join(CASES, "model_params.txt"))
    assert params["RX"] == 10000
    assert params["VREF_ERROR"] == pytest.approx(-261.616e-6)
    assert params["LEAK_LOW"] == pytest.approx(15e-12)
    assert len(params) == 5


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model_bench.write_parameters(path, {"RX": 31.6e3, "IA_REF_OFFSET": -2.5e-6}, ["a run"])
    assert model_bench.read_parameters(path) == {"RX": 31.6e3, "IA_REF_OFFSET": -2.5e-6}


def test_parameter_file_garbled_or_missing_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.read_parameters(os.path.join(CASES, "model_params_garbled.txt"))
    with pytest.raises(OSError):
        model_bench.read_parameters(os.path.join(CASES, "model_params_missing.txt"))


def test_spice_values():
    assert model_bench.spice_value("10k") == 10e3
    assert model_bench.spice_value("31.6k") == pytest.approx(31.6e3)
    assert model_bench.spice_value("1meg") == 1e6
    assert model_bench.spice_value("100") == 100
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_value("10 k")


# GAP
def test_gap_magnitude_and_sign_in_both_orders():
    assert model_bench.gap(0.03, -0.02) == pytest.approx((0.05, 0.05))
    assert model_bench.gap(-0.02, 0.03) == pytest.approx((0.05, -0.05))
    assert model_bench.gap(0.024, 0.024) == (0.0, 0.0)


# LOGS
def test_model_log_known_ratio_error():
    # Vx = 10.02 mV against Vref = 100 mV at Rx = 10 kohm reads 0.2 % high.
    error = model_bench.ratio_error_pct(case("model_strobe_log.txt"), False, 10e3, 100e3)
    assert error == pytest.approx(0.2, abs=1e-9)


def test_garbled_or_empty_strobe_log_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.ratio_error_pct(case("model_strobe_garbled.txt"), False, 10e3, 100e3)
    with pytest.raises(model_bench.BenchError):
        model_bench.ratio_error_pct("model done\n", False, 10e3, 100e3)


def test_loop_log_gives_the_loop_parameters():
    points, noise = model_bench.parse_loop(case("model_loop_log.txt"))
    assert noise == pytest.approx(50.6216)
    params = model_bench.loop_parameters(points, 10e3)
    assert params["VREFL"] == pytest.approx(0.46712)
    assert params["VREF_ERROR"] == pytest.approx(-261.616e-6)
    assert params["OFAP_OFFSET"] == pytest.approx(3.3095e-6)
    assert params["OFAN_OFFSET"] == pytest.approx(-11.8851e-6)
    # Vx / (drop of the voltage across Rref), CHOP high for the nfet OFA, low for the pfet OFA
    assert params["OFAN_GAIN"] == pytest.approx(0.0997496 / 3.647e-6, rel=1e-6)
    assert params["OFAP_GAIN"] == pytest.approx(0.0997498 / 3.329e-6, rel=1e-6)
    slope = (3.10755 - 1.72432) * 1e-12 / (0.0997496 - 0.0099753)
    assert params["LEAK_HIGH_SLOPE"] == pytest.approx(slope, rel=1e-6)
    assert params["LEAK_HIGH"] == pytest.approx(1.72432e-12 - slope * 0.0099753, rel=1e-6)
    assert params["LEAK_LOW"] + params["LEAK_LOW_SLOPE"] * 0.0997498 == pytest.approx(4.57419e-12)


def test_garbled_or_short_loop_log_fails():
    text = case("model_loop_log.txt")
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_loop(text.replace("997.532 9.9753", "997.532"))
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_loop(text.replace("excitation_noise 50.6216", ""))
    points, _ = model_bench.parse_loop("\n".join(line for line in text.splitlines() if "100000 low" not in line))
    with pytest.raises(model_bench.BenchError):
        model_bench.loop_parameters(points, 10e3)


def test_loop_without_a_drop_across_rref_fails():
    text = case("model_loop_log.txt").replace("loop 100000 high -250.068", "loop 100000 high -246.421")
    points, _ = model_bench.parse_loop(text)
    with pytest.raises(model_bench.BenchError):
        model_bench.loop_parameters(points, 10e3)


def start_wave(openings, shapes, current=1e-6, step=0.5e-6, stop=6e-3):
    """Current through Rref with each half's deficit starting at its opening."""
    rows = []
    for k in range(int(stop / step) + 1):
        t = k * step
        value = current
        for state, opening in openings.items():
            if opening <= t < opening + 1.6e-3:
                value = current * (1 - model_bench.deficit(t - opening, *shapes[state]))
        rows.append([t, value])
    return rows


def test_startup_fit_recovers_each_half():
    # Rx = 10 kohm and 1 uA, so Vx = 10 mV; the halves differ, so a swap shows.
    openings = {"high": 1e-3, "low": 3e-3}
    truth = {"high": (0.03, 1.5e-6, 1800.0, 8e-5), "low": (0.05, 3e-6, 2000.0, 1.2e-4)}
    losses = {"high": 4e-6 * 0.03, "low": 6e-6 * 0.05}
    shapes = {state: truth[state] + (model_bench.tail_share(losses[state], truth[state][0], truth[state][1],
                                                           truth[state][2], truth[state][3]),)
              for state in truth}
    wave = start_wave(openings, shapes)
    halves = {state: {"iend_na": 1000, "loss_pc": losses[state] * 1e6, "leak_pa": 0, "drive_us": 1526}
              for state in truth}
    leakage = {"high": (0.0, 0.0), "low": (0.0, 0.0)}
    crossovers = {state: truth[state][2] for state in truth}
    params = model_bench.startup_parameters(halves, openings, wave, crossovers, 10e3, 100e3, leakage)
    for state, ofa in (("high", "OFAN"), ("low", "OFAP")):
        assert params[f"{ofa}_CROSSOVER"] == truth[state][2]
        assert params[f"{ofa}_LOSS"] == pytest.approx(losses[state] / 0.01)
        assert params[f"{ofa}_DROP"] == pytest.approx(truth[state][0] / 0.01, rel=0.05)
    gaps = model_bench.start_gap({state: {k: 1e-6 * (1 - model_bench.deficit(k * 1e-6, *shapes[state]))
                                          for k in range(401)} for state in truth},
                                 wave, openings, 0.1, 100e3)
    assert max(gaps.values()) < 0.01
    with pytest.raises(model_bench.BenchError):
        model_bench.startup_parameters({**halves, "low": {**halves["low"], "loss_pc": -0.1}}, openings, wave,
                                       crossovers, 10e3, 100e3, leakage)


def test_loop_capacitance_from_the_leakage_at_the_strobe():
    openings = {"high": 1e-3, "low": 3e-3}
    shape = (0.03, 1.5e-6, 1800.0, 8e-5, 0.0)
    wave = start_wave(openings, {"high": shape, "low": shape})
    halves = {"high": {"iend_na": 1000, "loss_pc": 1.0, "leak_pa": 25, "drive_us": 1526},
              "low": {"iend_na": 1000, "loss_pc": 2.0, "leak_pa": 10, "drive_us": 1526}}
    leakage = {"high": (5e-12, 0.0), "low": (10e-12, 0.0)}
    params = model_bench.startup_parameters(halves, openings, wave, {"high": 1800.0, "low": 1800.0},
                                            10e3, 100e3, leakage)
    assert params["LOOP_CAP_HIGH"] == pytest.approx(20e-12)
    assert params["LOOP_CAP_LOW"] == pytest.approx(0.0, abs=1e-18)


def test_start_gap_takes_the_worse_half_in_either_order():
    openings = {"high": 1e-3, "low": 3e-3}
    wave = start_wave(openings, {"high": (0, 1e-6, 1e3, 1e-4, 0), "low": (0, 1e-6, 1e3, 1e-4, 0)})
    flat = {k: 1e-6 for k in range(401)}
    for worse in ("high", "low"):
        model = {"high": dict(flat), "low": dict(flat)}
        model[worse][200] = 1.02e-6
        other = "low" if worse == "high" else "high"
        model[other][100] = 0.99e-6
        gaps = model_bench.start_gap(model, wave, openings, 0.1, 100e3)
        assert gaps[worse] == pytest.approx(2.0)
        assert gaps[other] == pytest.approx(1.0)


def test_incomplete_model_wave_fails():
    text = "\n".join(f"wave high {k} 1e-6" for k in range(401))
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_wave(text)
    text += "\n" + "\n".join(f"wave low {k} 1e-6" for k in range(401) if k != 7)
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_wave(text)


def test_openings_need_both_halves():
    assert model_bench.parse_openings("startup_open high 4e-3\nstartup_open low 6e-3\n") == {
        "high": 4e-3, "low": 6e-3}
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_openings("startup_open high 4e-3\n")


def test_crossover_of_a_known_loop_gain():
    rows = [[10 ** (1 + k / 20), 40 - 20 * (k / 20)] for k in range(80)]
    assert model_bench.crossover(rows) == pytest.approx(1000.0, rel=1e-6)
    with pytest.raises(model_bench.BenchError):
        model_bench.crossover([[f, 10.0] for f, _ in rows])


def test_filtered_noise_of_a_flat_density():
    density = 100e-9
    rows = [[10 ** (k / 200), density] for k in range(1401)]
    expected = density * math.sqrt(1000 * (math.atan(1e7 / 1000) - math.atan(1 / 1000)))
    assert model_bench.filtered_noise(rows, 1000.0) == pytest.approx(expected, rel=1e-3)
    assert model_bench.filtered_noise(rows, 2000.0) > model_bench.filtered_noise(rows, 1000.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.filtered_noise(rows, 0.0)


def test_garbled_or_missing_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" 1.0 2.0\n 2.0 oops\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(str(path), 2)
    path.write_text(" 2.0 2.0\n 1.0 3.0\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(str(path), 2)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(str(tmp_path / "missing.txt"), 2)


def test_missing_startup_half_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_startup("startup high 997.49 0.47 3.8 1525.88\nstartup_done\n")


def test_offsets_of_each_pair_and_half():
    params = {"IA_CIN": 4.0, "IA_CFB": 1.0, "IA_CPAR": 0.0, "IA_AOL": 1e12, "IA_AOL_SWING": 1e12}
    base = {1: 0.002, 0: 0.0021}
    inputs = {(1, 1): 0.1 + 10e-6, (1, 0): -0.1 - 30e-6, (2, 1): 0.01 + 5e-6, (2, 0): -0.011 + 2e-6}
    records = []
    for phase in range(3):
        for chop in (1, 0, 1, 0):
            sample = base[chop] + 4 * inputs.get((phase, chop), 0.0)
            records.append({"phase": phase, "chop": chop, "sample": sample})
    offsets = model_bench.offset_parameters(records, params, 0.1, 0.01, 0.011)
    assert offsets["IA_REF_OFFSET"] == pytest.approx(10e-6, abs=1e-10)
    assert offsets["IA_REFX_OFFSET"] == pytest.approx(-30e-6, abs=1e-10)
    assert offsets["IA_SNS_SQUARE_HIGH"] * 0.01 ** 2 == pytest.approx(5e-6, abs=1e-10)
    assert offsets["IA_SNS_SQUARE_LOW"] * 0.011 ** 2 == pytest.approx(2e-6, abs=1e-10)
    with pytest.raises(model_bench.BenchError):
        model_bench.offset_parameters(records[:-1], params, 0.1, 0.01, 0.011)


def test_ia_gain_from_capacitors_and_open_loop_gain():
    params = {"IA_CIN": 4e-12, "IA_CFB": 1e-12, "IA_CPAR": 5e-12, "IA_AOL": 1e4, "IA_AOL_SWING": 0.5e4}
    # beta = 0.1, so the gain is 4 / (1 + 1e-3) at rest and 4 / (1 + 2e-3) at 0.4 V out.
    assert model_bench.ia_gain(params, 0.0) == pytest.approx(4 / 1.001)
    assert model_bench.ia_gain(params, 0.1) == pytest.approx(4 / (1 + 1 / (0.1 * (1e4 - 0.5e4 * (0.4 / 1.001 / 0.4) ** 2))))


NETLIST = """.subckt ia VDD VSS IB VCM INP INN OUTP OUTN RST
XCI1A INP SP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mf=1 m=1
XCI1B INP SP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mf=1 m=1
XCF1 OUTN SP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mf=1 m=1
XCI2A INN SN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mf=2 m=1
XCF2 OUTP SN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mf=1 m=1
.ends ia
"""


def test_ia_capacitors_from_the_netlist():
    cin, cfb = model_bench.ia_capacitors(NETLIST, 2e-15, 0.15e-6)
    unit = 2e-15 * 22.36 ** 2
    assert cin == pytest.approx(2 * unit)
    assert cfb == pytest.approx(unit)
    with pytest.raises(model_bench.BenchError):
        model_bench.ia_capacitors(NETLIST.replace("mf=2", "mf=3"), 2e-15, 0.15e-6)
    with pytest.raises(model_bench.BenchError):
        model_bench.ia_capacitors(NETLIST.replace(".subckt ia ", ".subckt other "), 2e-15, 0.15e-6)


def test_ia_log_missing_a_value_fails():
    text = "\n".join(f"ia_ac {name} 1" for name in ["mim_ca", "mim_dw", "aol", "beta", "crossover", "output_noise_uv",
                                                    "aol_pos"])
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_ia_ac(text)


# MODEL
def test_model_reads_its_offsets_with_the_right_sign(tmp_path):
    # The reference swap leaves (10 - (-10)) / 2 = 10 uV on Vref = 100 mV, so the
    # ratio reads 0.01 % low; every other imperfection is off.
    params = {name: 0.0 for name in ["VREF_ERROR", "OFAP_OFFSET", "OFAN_OFFSET", "LEAK_HIGH", "LEAK_LOW",
                                     "LEAK_HIGH_SLOPE", "LEAK_LOW_SLOPE",
                                     "LOOP_CAP_HIGH", "LOOP_CAP_LOW", "IA_SNS_SQUARE_HIGH",
                                     "IA_SNS_SQUARE_LOW"]}
    params.update({"RX": 10e3, "RREF": 100e3, "OFAP_GAIN": 1e12, "OFAN_GAIN": 1e12, "IA_AOL": 1e12,
                   "IA_AOL_SWING": 1e12, "IA_REF_OFFSET": 10e-6, "IA_REFX_OFFSET": -10e-6})
    path = tmp_path / "params.txt"
    model_bench.write_parameters(path, params, [])
    text = model_bench.run_model(str(tmp_path), ROOT, str(path))
    assert model_bench.ratio_error_pct(text, False, 10e3, 100e3) == pytest.approx(-0.01, abs=1e-5)


def test_model_drive_start_follows_its_equation(tmp_path):
    # Rx = Rref = 100 kohm and ideal OFAs, so Vx = 0.1 V and the CHOP-high half's
    # deficit is 0.3 at its deepest, with the overshoot share that the loss sets.
    params = {"RX": 100e3, "RREF": 100e3, "VREF_ERROR": 0.0, "OFAP_OFFSET": 0.0, "OFAN_OFFSET": 0.0,
              "OFAP_GAIN": 1e12, "OFAN_GAIN": 1e12, "OFAN_CROSSOVER": 2000.0, "OFAN_DROP": 3.0,
              "OFAN_ONSET": 2e-6, "OFAN_LOSS": 3e-5, "OFAN_TAIL": 1.5e-4}
    path = tmp_path / "params.txt"
    model_bench.write_parameters(path, params, [])
    waves = model_bench.parse_wave(model_bench.run_model(str(tmp_path), ROOT, str(path), extra=("+wave",)))
    share = model_bench.tail_share(3e-6, 0.3, 2e-6, 2000.0, 1.5e-4)
    for k in (0, 3, 50, 150, 400):
        expected = 1e-6 * (1 - model_bench.deficit(k * 1e-6, 0.3, 2e-6, 2000.0, 1.5e-4, share))
        assert waves["high"][k] == pytest.approx(expected, rel=1e-6)


def test_model_rejects_an_unknown_or_garbled_parameter(tmp_path):
    path = tmp_path / "params.txt"
    model_bench.write_parameters(path, {"NOKIT_GAIN": 1.0}, [])
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(str(tmp_path), ROOT, str(path))
    path.write_text("RREF = 1e5 ohm\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(str(tmp_path), ROOT, str(path))


# SWEEP
def test_sweep_statistics():
    mean, deviation = sweep.mean_and_deviation([1.0, 3.0])
    assert mean == 2.0
    assert deviation == pytest.approx(math.sqrt(2.0))
    assert math.isnan(sweep.mean_and_deviation([1.0])[1])


def test_netlist_cells_named_by_their_source():
    netlist = "* The cells\n* excitation_core, extracted by Magic\n.subckt excitation_core A B\n.ends\n* ia\n.subckt ia A\n.ends\n"
    assert model_bench.netlist_cells(netlist) == "excitation_core extracted; ia schematic"
    with pytest.raises(model_bench.BenchError):
        model_bench.netlist_cells("* nothing\n")
