import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import merge_fingers  # noqa: E402

NETLIST = """* excitation_core, extracted by Magic
.subckt core A B T VDD VSS
X0 A G T T sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=8
X1 T G A T sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=8
X2 A G T T sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=4 l=8
X3 T T T T sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=16.53 ps=120.96 w=5 l=8
X4 A B sky130_fd_pr__cap_mim_m3_1 l=35.35 w=35.35
X5 B G VSS VSS sky130_fd_pr__nfet_01v8
+ ad=0.1595 pd=1.68 as=0.1595 ps=1.68 w=0.55 l=0.15
C0 A VSS 1.2f
.ends core
"""


def merged_lines(text=NETLIST):
    lines, summary = merge_fingers.merge(text)
    return lines, summary


def test_fingers_in_either_direction_merge_with_their_junctions_summed():
    lines, _ = merged_lines()
    merged = [line for line in lines if line.startswith("X0 ")]
    assert len(merged) == 1
    tokens = dict(tok.split("=") for tok in merged[0].split()[6:])
    assert tokens["m"] == "2" and tokens["mult"] == "2"
    # X1 is drawn from T to A: its drain values belong to the group's source side.
    assert float(tokens["ad"]) * 2 == pytest.approx(0.725 + 0.725)
    assert float(tokens["as"]) * 2 == pytest.approx(0.725 + 1.45)
    assert float(tokens["ps"]) * 2 == pytest.approx(5.29 + 10.58)


def test_other_width_stays_apart_and_single_devices_keep_no_multiplier():
    lines, _ = merged_lines()
    x2 = [line for line in lines if line.startswith("X2 ")]
    assert len(x2) == 1 and " m=" not in x2[0]
    x5 = [line for line in lines if line.startswith("X5 ")]
    assert len(x5) == 1 and "w=0.55" in x5[0]


def test_a_device_on_one_net_is_left_out_and_other_lines_are_kept():
    lines, summary = merged_lines()
    assert not any(line.startswith("X3 ") for line in lines)
    assert "X4 A B sky130_fd_pr__cap_mim_m3_1 l=35.35 w=35.35" in lines
    assert "C0 A VSS 1.2f" in lines
    assert lines[-1] == ".ends core"
    assert "4 transistors merged into 3 instances, 1 with all four terminals" in summary


def test_an_unparsed_token_fails():
    text = NETLIST.replace("w=0.55", "w=0.55 junk")
    with pytest.raises(ValueError):
        merge_fingers.merge(text)


def test_a_netlist_without_transistors_fails():
    text = "\n".join(line for line in NETLIST.splitlines() if "fet" not in line and not line.startswith("+"))
    with pytest.raises(ValueError):
        merge_fingers.merge(text)


def test_a_netlist_without_subcircuit_fails():
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith((".subckt", ".ends")))
    with pytest.raises(ValueError):
        merge_fingers.merge(text)


def test_a_multiplied_device_fails():
    text = NETLIST.replace("w=4 l=8", "w=4 l=8 m=2")
    with pytest.raises(ValueError):
        merge_fingers.merge(text)
