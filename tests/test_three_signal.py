import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import three_signal  # noqa: E402


def make_log(v_off, v_ref, v_x, rx=50e3, rref=100e3, first_period_shift=0.0,
             gain=4.0, reset_level=0.003, order=("high", "low"), vex=0.1, currents=None,
             differences=None):
    """A run.log as the strobe sampling writes it: two chop periods a phase.

    currents maps a strobe index to its (I(Rref), I(Rx)); the others carry
    1 uA through Rref and 0.99999 uA through Rx in the direction of CHOP.
    differences replaces the printed I(Rref) - I(Rx) of a strobe, in pA.
    """
    currents = currents or {}
    differences = differences or {}
    lines = [f"board rx_ohm {rx:g} rref_ohm {rref:g} vex_v {vex:g}"]
    index = 1
    for phase, value in enumerate((v_off, v_ref, v_x)):
        for period in range(2):
            shift = first_period_shift if period == 0 else 0.0
            for half in order:
                sign = 1 if half == "high" else -1
                sample = reset_level + gain * (sign * value + shift)
                chop = 1 if half == "high" else 0
                i_rref, i_rx = currents.get(index, (1e-6, sign * 0.99999e-6))
                difference = differences.get(index, (i_rref - sign * i_rx) * 1e12)
                lines.append(f"strobe {index} {index * 1.953e-3:.6g} {sample:.9g} {chop} {phase}"
                             f" {i_rref:.6g} {i_rx:.6g} {difference:.6g}")
                index += 1
    lines.append("supply -7.5e-06")
    return "\n".join(lines) + "\n"


def values(lines):
    result = {}
    for line in lines:
        name, value = line.split(" = ")
        result.setdefault(name, []).append(float(value))
    return result


def test_known_answer_with_offset():
    # Vx - Voff = 0.0505 - 0.0005 and Vref - Voff = 0.1005 - 0.0005 give exactly 0.5 Rref.
    figures = values(three_signal.figures(make_log(0.0005, 0.1005, 0.0505)))
    assert figures["ratio_error_pct"][0] == pytest.approx(0.0, abs=1e-9)
    assert figures["offset_uv"][0] == pytest.approx(500.0, rel=1e-6)
    assert figures["supply_ua"][0] == pytest.approx(7.5)


def test_known_error_and_sign():
    # Vx one percent high reads +1 %; the offset must be subtracted, not added.
    figures = values(three_signal.figures(make_log(0.002, 0.102, 0.002 + 0.0505)))
    assert figures["ratio_error_signed_pct"][0] == pytest.approx(1.0, rel=1e-6)
    assert figures["ratio_error_pct"][0] == pytest.approx(1.0, rel=1e-6)
    low = values(three_signal.figures(make_log(0.002, 0.102, 0.002 + 0.0495)))
    assert low["ratio_error_signed_pct"][0] == pytest.approx(-1.0, rel=1e-6)
    assert low["ratio_error_pct"][0] == pytest.approx(1.0, rel=1e-6)


def test_takes_the_second_chop_period():
    figures = values(three_signal.figures(make_log(0.0, 0.1, 0.05, first_period_shift=0.01)))
    assert figures["ratio_error_pct"][0] == pytest.approx(0.0, abs=1e-9)


def test_loop_mismatch_per_half():
    figures = values(three_signal.figures(make_log(0.0, 0.1, 0.05)))
    assert len(figures["loop_mismatch_pa"]) == 12
    assert figures["loop_mismatch_pa"][0] == pytest.approx(10.0, rel=1e-3)
    assert figures["iloop_na"][0] == pytest.approx(1000.0)


def test_loop_current_error_known_answer():
    # 0.99 uA against 0.1 V / 100 kohm is -1 %; a factor of 2 or a lost sign would read -2, -0.5 or +1.
    currents = {5: (0.99e-6, 0.99e-6)}
    figures = values(three_signal.figures(make_log(0.0, 0.1, 0.05, currents=currents)))
    assert figures["iloop_error_pct"] == [pytest.approx(-1.0, rel=1e-6)]
    high = {5: (1.02e-6, 1.02e-6)}
    assert values(three_signal.figures(make_log(0.0, 0.1, 0.05, currents=high)))["iloop_error_pct"] == [
        pytest.approx(2.0, rel=1e-6)]


def test_loop_current_error_uses_board_values():
    # The same 1 uA is 25 % high against 0.1 V / 125 kohm and 20 % low against 0.125 V / 100 kohm.
    high = values(three_signal.figures(make_log(0.0, 0.1, 0.05, rref=125e3)))
    assert high["iloop_error_pct"] == [pytest.approx(25.0, rel=1e-6)]
    low = values(three_signal.figures(make_log(0.0, 0.1, 0.05, vex=0.125)))
    assert low["iloop_error_pct"] == [pytest.approx(-20.0, rel=1e-6)]


@pytest.mark.parametrize("first, second", [(3, 9), (9, 3)])
def test_loop_current_error_keeps_the_worst(first, second):
    # -0.5 % and +1.5 % in either order give +1.5 %; -1.5 % and +0.5 % give -1.5 %.
    currents = {first: (0.995e-6, 0.995e-6), second: (1.015e-6, 1.015e-6)}
    figures = values(three_signal.figures(make_log(0.0, 0.1, 0.05, currents=currents)))
    assert figures["iloop_error_pct"] == [pytest.approx(1.5, rel=1e-6)]
    currents = {first: (0.985e-6, 0.985e-6), second: (1.005e-6, 1.005e-6)}
    figures = values(three_signal.figures(make_log(0.0, 0.1, 0.05, currents=currents)))
    assert figures["iloop_error_pct"] == [pytest.approx(-1.5, rel=1e-6)]


def test_loop_leakage_known_answer():
    # Strobe 4 is CHOP low: 30 pA enter between Rref and Rx. Every other strobe differs by 10 pA.
    currents = {4: (1e-6, -(1e-6 + 30e-12))}
    figures = values(three_signal.figures(make_log(0.0, 0.1, 0.05, currents=currents)))
    assert figures["loop_leakage_pa"] == [pytest.approx(30.0, rel=1e-4)]


@pytest.mark.parametrize("first, second", [(2, 9), (9, 2)])
def test_loop_leakage_keeps_the_worst(first, second):
    # Strobe 2 is CHOP low and strobe 9 CHOP high; both signs of the difference count.
    sign = {2: -1, 9: 1}
    currents = {first: (1e-6, sign[first] * (1e-6 - 40e-12)),
                second: (1e-6, sign[second] * (1e-6 + 70e-12))}
    figures = values(three_signal.figures(make_log(0.0, 0.1, 0.05, currents=currents)))
    assert figures["loop_leakage_pa"] == [pytest.approx(70.0, rel=1e-4)]


def test_loop_leakage_keeps_the_resolution_of_the_deck():
    # Six printed digits of 1.01 uA resolve only 10 pA; the deck's own difference resolves 0.1 pA.
    currents = {4: (1.01234e-6, -1.01232e-6)}
    differences = {4: 17.3}
    figures = values(three_signal.figures(make_log(0.0, 0.1, 0.05, currents=currents,
                                                   differences=differences)))
    assert figures["loop_leakage_pa"] == [pytest.approx(17.3, rel=1e-6)]


def test_difference_against_the_currents_fails():
    # A difference of the wrong sign, or from another strobe, does not match the currents.
    for differences in ({4: -10.0}, {4: 1000.0}):
        with pytest.raises(three_signal.SampleError):
            three_signal.figures(make_log(0.0, 0.1, 0.05, differences=differences))


def test_loop_leakage_sees_a_reversed_current():
    # A CHOP-high half whose Rx current flows backwards is a 2 uA difference, not 0.
    currents = {1: (1e-6, -1e-6)}
    figures = values(three_signal.figures(make_log(0.0, 0.1, 0.05, currents=currents)))
    assert figures["loop_leakage_pa"] == [pytest.approx(2e6, rel=1e-6)]


def run_script(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    script = os.path.join(HERE, "..", "benches", "three_signal.py")
    return subprocess.run([sys.executable, script, str(path)], capture_output=True, text=True)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace(" vex_v 0.1", ""),
    lambda text: text.replace(" vex_v 0.1", " vex_v"),
    lambda text: text.replace(" vex_v 0.1", " vex_v 0"),
    lambda text: text.replace(" rref_ohm 100000", " rref_ohm -100000"),
    lambda text: text.replace("board", "#board"),
    lambda text: text.replace(" 1e-06 ", " 1e-0x6 ", 1),
    lambda text: "\n".join(" ".join(line.split()[:6]) if line.startswith("strobe 7 ") else line
                           for line in text.splitlines()),
    lambda text: "\n".join(" ".join(line.split()[:7]) if line.startswith("strobe 8 ") else line
                           for line in text.splitlines()),
])
def test_loop_figures_fail_on_bad_input(tmp_path, damage):
    text = damage(make_log(0.0, 0.1, 0.05))
    assert text != make_log(0.0, 0.1, 0.05)
    result = run_script(tmp_path, text)
    assert result.returncode != 0
    assert "iloop_error_pct" not in result.stdout
    assert "loop_leakage_pa" not in result.stdout
    assert "three_signal:" in result.stderr


def test_loop_figures_from_the_command(tmp_path):
    currents = {6: (0.98e-6, -0.98e-6 - 50e-12)}
    result = run_script(tmp_path, make_log(0.0, 0.1, 0.05, currents=currents))
    assert result.returncode == 0
    figures = values(result.stdout.splitlines())
    assert figures["iloop_error_pct"] == [pytest.approx(-2.0, rel=1e-6)]
    assert figures["loop_leakage_pa"] == [pytest.approx(50.0, rel=1e-4)]


def test_swapped_halves_fail():
    with pytest.raises(three_signal.SampleError):
        three_signal.figures(make_log(0.0, 0.1, 0.05, order=("low", "high")))


def test_missing_sample_fails():
    text = make_log(0.0, 0.1, 0.05)
    lines = [line for line in text.splitlines() if not line.startswith("strobe 12 ")]
    with pytest.raises(three_signal.SampleError):
        three_signal.figures("\n".join(lines))


def test_garbled_line_fails():
    text = make_log(0.0, 0.1, 0.05).replace("strobe 5 ", "strobe 5 nan ")
    with pytest.raises(three_signal.SampleError):
        three_signal.figures(text)


def test_missing_board_and_supply_fail():
    text = make_log(0.0, 0.1, 0.05)
    with pytest.raises(three_signal.SampleError):
        three_signal.figures(text.replace("board", "#board"))
    with pytest.raises(three_signal.SampleError):
        three_signal.figures(text.replace("supply", "#supply"))


def test_command_on_case_file():
    case = os.path.join(HERE, "cases", "strobe_log_rx50k.txt")
    script = os.path.join(HERE, "..", "benches", "three_signal.py")
    result = subprocess.run([sys.executable, script, case], capture_output=True, text=True)
    assert result.returncode == 0
    figures = values(result.stdout.splitlines())
    assert figures["ratio_error_pct"][0] == pytest.approx(0.0, abs=1e-6)


def test_command_fails_on_empty_log(tmp_path):
    empty = tmp_path / "run.log"
    empty.write_text("")
    script = os.path.join(HERE, "..", "benches", "three_signal.py")
    result = subprocess.run([sys.executable, script, str(empty)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "ratio_error_pct" not in result.stdout


def strip_currents(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("strobe"):
            line = " ".join(line.split()[:6])
        if not line.startswith(("board", "supply")):
            lines.append(line)
    return "\n".join(lines)


def test_ratio_only_known_answer():
    text = strip_currents(make_log(0.001, 0.101, 0.051))
    figures = values(three_signal.figures(text, board_probes=False))
    assert figures["ratio"][0] == pytest.approx(0.5, rel=1e-9)
    skewed = strip_currents(make_log(0.001, 0.101, 0.0515))
    assert values(three_signal.figures(skewed, board_probes=False))["ratio"][0] == pytest.approx(0.505, rel=1e-9)


def test_ratio_only_rejects_lines_with_currents():
    with pytest.raises(three_signal.SampleError):
        three_signal.figures(make_log(0.0, 0.1, 0.05), board_probes=False)
