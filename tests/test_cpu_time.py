import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import cpu_time  # noqa: E402

CONFIG = """
[[bench]]
name = "function"
deck = "benches/function.sp"

[[bench]]
name = "model"
command = "python3 benches/model/model_bench.py"
minutes = 25
"""


def run_folder(root, *parts, log="run.log", text=None):
    folder = root.joinpath(*parts)
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells\n")
    if text is not None:
        (folder / log).write_text(text)
    return folder


def output(tmp_path):
    config = tmp_path / "julion.toml"
    config.write_text(CONFIG)
    lines = []
    failures = cpu_time.report([str(config)], str(tmp_path / "out"), lines.append)
    return failures, lines


def test_seconds_of_a_deck_log():
    text = "strobe 1 ...\ncpu_time_s: user 119.50 system 0.75\nNote: done\n"
    assert cpu_time.seconds_of(text) == 120.25


def test_missing_repeated_or_garbled_line_is_no_figure():
    assert cpu_time.seconds_of("charge_imbalance_pct = 0.04\n") is None
    assert cpu_time.seconds_of("cpu_time_s: user 1 system 2\ncpu_time_s: user 1 system 2\n") is None
    assert cpu_time.seconds_of("cpu_time_s: no ngspice process above this shell\n") is None
    assert cpu_time.seconds_of("cpu_time_s: user 12..5 system 0.1\n") is None
    assert cpu_time.seconds_of("cpu_time_s: user -3 system 0.1\n") is None


def test_sums_each_bench_and_each_fault(tmp_path):
    out = tmp_path / "out" / "julion"
    run_folder(out, "spec", "function", "tt_rx_10k", text="cpu_time_s: user 60 system 0\n")
    run_folder(out, "spec", "function", "ss_rx_10k", text="cpu_time_s: user 170 system 10\n")
    run_folder(out, "spec", "model", "tt_rx_10k", log="command.log", text="cpu_time_s: user 600.0 system 0\n")
    run_folder(out, "faults", "slip", "run", "spec", "model", "tt_rx_10k", log="command.log",
               text="cpu_time_s: user 300 system 0\n")
    failures, lines = output(tmp_path)
    assert failures == 0
    rows = {" ".join(line.split()[:2]): line.split() for line in lines}
    assert rows["julion function"][2:5] == ["2", "4.0", "3.0"]
    assert rows["julion model"][2:5] == ["1", "10.0", "10.0"]
    assert rows["julion fault"][3:6] == ["1", "5.0", "5.0"]
    assert rows["julion sum"][2] == "19.0"
    assert rows["all configurations"][2] == "19.0"


def test_over_a_third_of_the_limit_is_flagged(tmp_path):
    out = tmp_path / "out" / "julion"
    run_folder(out, "spec", "function", "tt", text="cpu_time_s: user 660 system 0\n")
    run_folder(out, "spec", "model", "tt", log="command.log", text="cpu_time_s: user 480 system 0\n")
    failures, lines = output(tmp_path)
    flagged = [line.split()[1] for line in lines if "over a third" in line]
    assert failures == 0 and flagged == ["function"]


def test_a_run_without_its_line_fails(tmp_path):
    out = tmp_path / "out" / "julion"
    run_folder(out, "spec", "function", "tt", text="cpu_time_s: user 60 system 0\n")
    run_folder(out, "spec", "function", "ss", text="ngspice stopped\n")
    run_folder(out, "spec", "model", "tt", log="command.log")
    failures, lines = output(tmp_path)
    assert failures == 2
    columns = {" ".join(line.split()[:2]): line.split() for line in lines}
    assert columns["julion function"][3] == "missing" and columns["julion function"][-1].endswith("ss/run.log")
    assert columns["julion model"][3] == "missing"
    assert columns["julion sum"][2] == "missing" and columns["all configurations"][2] == "missing"


def test_no_output_at_all_fails(tmp_path):
    config = tmp_path / "julion.toml"
    config.write_text(CONFIG)
    done = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "cpu_time.py"), str(config),
                           "--out", str(tmp_path / "nothing")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "no runs" in done.stdout
