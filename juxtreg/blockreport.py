"""Figures of a routed block from the flow's metrics: utilisation, detailed routing, wirelength and slack."""

import argparse
import json
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def metrics(folder, stage):
    path = Path(folder, f"{stage}.json")
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"flow metrics {path} cannot be read: {error.strerror}") from None
    try:
        found = json.loads(text)
    except ValueError as error:
        raise ReportError(f"flow metrics {path} are not JSON ({error})") from None
    if not isinstance(found, dict):
        raise ReportError(f"flow metrics {path} hold no table of figures")
    return path, found


def figure(source, key):
    path, found = source
    value = found.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ReportError(f"flow metrics {path} give no number for {key}")
    return value


def figures(folder):
    route, finish = metrics(folder, "5_2_route"), metrics(folder, "6_report")
    iterations = sorted(int(match[1]) for key in route[1] if (match := re.fullmatch(r"detailedroute__route__drc_errors__iter:(\d+)", key)))
    # after a few iterations the flow records only some of them, so a gap is kept as a gap
    if not iterations or iterations[0] != 0:
        raise ReportError(f"flow metrics {route[0]} give detailed routing iterations {iterations}, none of them the first (0)")
    return {
        "utilisation": figure(finish, "finish__design__instance__utilization"),
        "core_um2": figure(finish, "finish__design__core__area"),
        "violations": {k: figure(route, f"detailedroute__route__drc_errors__iter:{k}") for k in iterations},
        "final_violations": figure(route, "detailedroute__route__drc_errors"),
        "wirelength_um": figure(route, "detailedroute__route__wirelength"),
        "setup_slack_ns": figure(finish, "finish__timing__setup__ws"),
        "hold_slack_ns": figure(finish, "finish__timing__hold__ws"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m juxtreg.blockreport")
    parser.add_argument("logs", help="the flow's log folder of the block, which holds its metrics")
    parser.add_argument("--least-utilisation", type=float, default=None, metavar="PERCENT")
    options = parser.parse_args(argv)
    try:
        found = figures(options.logs)
    except ReportError as error:
        print(f"FAIL {error}")
        return 1
    utilisation = 100 * found["utilisation"]
    print(f"core utilisation {utilisation:.1f}% of {found['core_um2']:.0f} um2")
    by_iteration = found["violations"]
    if list(by_iteration) == list(range(len(by_iteration))):
        listed = ", ".join(map(str, by_iteration.values()))
    else:
        listed = ", ".join(f"{count} (iteration {k})" for k, count in by_iteration.items()) + ", the others not recorded"
    print(f"detailed routing violations by iteration {listed}; {found['final_violations']} at the end")
    print(f"wirelength {found['wirelength_um']:.0f} um")
    print(f"worst setup slack {found['setup_slack_ns']:.3f} ns, worst hold slack {found['hold_slack_ns']:.3f} ns")
    if options.least_utilisation is not None and utilisation < options.least_utilisation:
        print(f"FAIL core utilisation {utilisation:.2f}% is below {options.least_utilisation:g}%")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
