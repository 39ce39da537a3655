import argparse
import math
import re
import sys

PATH_TYPE = re.compile(r"^\s*Path Type:\s*(max|min)\s*$")
PATH_SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")
WORST_SLACK = re.compile(r"^\s*worst slack (max|min)\s+(\S+)\s*$")
VIOLATION = re.compile(r"^\s*violation type:")
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$")

# report_checks prints three decimals and report_worst_slack four.
AGREEMENT_NS = 0.0006


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")


def corner_slacks(path):
    """Worst setup and hold slack in ns from one corner's STA log."""
    paths = {"max": [], "min": []}
    worst = {}
    path_type = None
    for number, line in enumerate(read(path), 1):
        if line.startswith("[ERROR") or line.startswith("Error"):
            raise ReportError(f"{path}:{number}: {line.strip()}")

        match = PATH_TYPE.match(line)
        if match:
            path_type = match.group(1)
            continue

        if "slack (" in line:
            match = PATH_SLACK.match(line)
            if not match or path_type is None:
                raise ReportError(f"{path}:{number}: unreadable slack line: {line.strip()}")
            paths[path_type].append(float(match.group(1)))
            path_type = None
            continue

        if "worst slack" in line:
            match = WORST_SLACK.match(line)
            if not match:
                raise ReportError(f"{path}:{number}: unreadable worst slack: {line.strip()}")
            side, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise ReportError(f"{path}:{number}: worst slack {side} is {text}")
            if not math.isfinite(value):
                raise ReportError(f"{path}:{number}: worst slack {side} is {text}")
            if side in worst:
                raise ReportError(f"{path}:{number}: second worst slack {side}")
            worst[side] = value

    figures = []
    for side, check in (("max", "setup"), ("min", "hold")):
        if side not in worst:
            raise ReportError(f"{path}: no worst {check} slack")
        if not paths[side]:
            raise ReportError(f"{path}: no {check} path")
        if abs(min(paths[side]) - worst[side]) > AGREEMENT_NS:
            raise ReportError(
                f"{path}: worst {check} path {min(paths[side])} ns against worst slack {worst[side]} ns"
            )
        figures.append(worst[side])
    return tuple(figures)


def route_violations(drc_path, log_path):
    """Violations left by detailed routing, counted in its report and checked against its log."""
    lines = read(drc_path)
    count = sum(1 for line in lines if VIOLATION.match(line))
    if count == 0 and any(line.strip() for line in lines):
        raise ReportError(f"{drc_path}: text but no violation type")

    logged = None
    for line in read(log_path):
        match = ROUTE_COUNT.search(line)
        if match:
            logged = int(match.group(1))
    if logged is None:
        raise ReportError(f"{log_path}: no count of violations")
    if logged != count:
        raise ReportError(f"{drc_path} lists {count} violations, {log_path} counts {logged}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--slow", required=True, help="STA log at the slow corner")
    parser.add_argument("--fast", required=True, help="STA log at the fast corner")
    parser.add_argument("--drc", required=True, help="detailed-route violation report")
    parser.add_argument("--route-log", required=True, help="detailed-route log")
    args = parser.parse_args(argv)

    try:
        setup_slow, hold_slow = corner_slacks(args.slow)
        setup_fast, hold_fast = corner_slacks(args.fast)
        violations = route_violations(args.drc, args.route_log)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_slow_ns = {setup_slow:.4f}")
    print(f"hold_slack_slow_ns = {hold_slow:.4f}")
    print(f"setup_slack_fast_ns = {setup_fast:.4f}")
    print(f"hold_slack_fast_ns = {hold_fast:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
