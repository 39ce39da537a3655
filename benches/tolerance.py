"""Convergence of a whole-circuit bench over the simulator's tolerance.

Each tolerance gets a copy of the bench's deck with its own option line, and a
copy of signoff/julion.toml that names those copies as benches, so that every
run goes through `signoff sim` at one corner.
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import cpu_time  # noqa: E402

# reltol with vntol and abstol scaled alongside it; 1e-3 is ngspice's default
TOLERANCES = {
    "1e-3": "reltol=1e-3 vntol=1e-6 abstol=1e-12",
    "1e-4": "reltol=1e-4 vntol=1e-7 abstol=1e-13",
    "1e-5": "reltol=1e-5 vntol=1e-8 abstol=1e-14",
    # vntol and abstol stay at their 1e-5 values here: 1e-9 V and 1e-15 A stopped the
    # sequencer's dac_bridge outputs with a timestep too small.
    "1e-6": "reltol=1e-6 vntol=1e-8 abstol=1e-14",
}
# A run at 1e-5 takes over 30 minutes on a loaded machine.
MINUTES = 180
TOLERANCE_LINE = re.compile(r"(?im)^\.options?\s+reltol=.*$")


def deck_copy(text, options):
    """The deck with its tolerance line replaced, or one added after the title."""
    line = f".option {options}"
    if TOLERANCE_LINE.search(text):
        return TOLERANCE_LINE.sub(line, text, count=1)
    title, _, rest = text.partition("\n")
    return f"{title}\n{line}\n{rest}"


def config_copy(config_text, benches):
    """The configuration with one more bench for each tolerance."""
    lines = [config_text.rstrip(), "", "# TOLERANCE COPIES"]
    for name, deck, post in benches:
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "{deck}"', f"minutes = {MINUTES}"]
        if post:
            lines.append(f'post = "{post}"')
        lines.append("")
    return "\n".join(lines)


def bench_entry(config_text, bench):
    """The deck and post of a bench in the configuration's text."""
    for block in re.split(r"(?m)^\[\[bench\]\]\s*$", config_text)[1:]:
        block = re.split(r"(?m)^\[", block)[0]
        if re.search(rf'(?m)^name\s*=\s*"{re.escape(bench)}"', block):
            deck = re.search(r'(?m)^deck\s*=\s*"([^"]+)"', block)
            post = re.search(r'(?m)^post\s*=\s*"([^"]+)"', block)
            if not deck:
                raise SystemExit(f"tolerance: bench {bench} has no deck")
            return deck[1], post[1] if post else None
    raise SystemExit(f"tolerance: no bench {bench} in the configuration")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", default="function")
    parser.add_argument("--corner", default="ss_1v62_0C")
    parser.add_argument("--at", default="rx=10k")
    parser.add_argument("--samples", default=None)
    parser.add_argument("--tolerances", default=",".join(TOLERANCES))
    parser.add_argument("--figure", default="ratio_error_pct")
    parser.add_argument("--out", default="build/tol")
    parser.add_argument("-j", type=int, default=3)
    args = parser.parse_args()

    with open("signoff/julion.toml") as handle:
        config_text = handle.read()
    deck, post = bench_entry(config_text, args.bench)
    with open(deck) as handle:
        deck_text = handle.read()

    os.makedirs(args.out, exist_ok=True)
    tags = args.tolerances.split(",")
    benches = []
    for tag in tags:
        name = f"{args.bench}_tol_{tag.replace('-', 'm')}"
        path = os.path.join(args.out, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(deck_copy(deck_text, TOLERANCES[tag]))
        benches.append((name, path, post))
    config = os.path.join(args.out, "tolerance.toml")
    with open(config, "w") as handle:
        handle.write(config_copy(config_text, benches))

    def run(entry):
        name = entry[0]
        command = ["signoff", "sim", config, name, "--corner", args.corner, "--out", os.path.join(args.out, name)]
        if args.at:
            command += ["--at", args.at]
        if args.samples:
            command += ["--samples", args.samples]
        with open(os.path.join(args.out, f"{name}.log"), "w") as log:
            return subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.j) as pool:
        codes = list(pool.map(run, benches))

    print(f"| Tolerance | {args.figure} | CPU minutes |")
    print("|---|---|---|")
    status = 0
    for (name, _, _), tag, code in zip(benches, tags, codes):
        folder = os.path.join(args.out, name)
        with open(os.path.join(args.out, f"{name}.log")) as handle:
            values = re.findall(rf"\b{args.figure}=([^,\s]+)", handle.read())
        runs = cpu_time.runs(folder)
        minutes = sum(run.seconds for run in runs if run.seconds is not None) / 60
        missing = [run.log for run in runs if run.seconds is None]
        shown = ", ".join(values) if values and code == 0 else "failed"
        cpu = f"{minutes:.2f}" if runs and not missing else "missing"
        status |= code != 0 or not runs or bool(missing)
        print(f"| {TOLERANCES[tag]} | {shown} | {cpu} |")
    return status


if __name__ == "__main__":
    sys.exit(main())
