import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import three_signal  # noqa: E402


def make_log(v_off, v_ref, v_x, rx=50e3, rref=100e3, first_period_shift=0.0,
             gain=4.0, reset_level=0.003, order=("high", "low")):
    """A run.log as the strobe sampling writes it: two chop periods a phase."""
    lines = [f"board rx_ohm {rx:g} rref_ohm {rref:g}"]
    index = 1
    for phase, value in enumerate((v_off, v_ref, v_x)):
        for period in range(2):
            shift = first_period_shift if period == 0 else 0.0
            for half in order:
                sign = 1 if half == "high" else -1
                sample = reset_level + gain * (sign * value + shift)
                chop = 1 if half == "high" else 0
                lines.append(f"strobe {index} {index * 1.953e-3:.6g} {sample:.9g} {chop} {phase}"
                             f" 1e-06 {sign * 0.99999e-6:.6g}")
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
