import re
import sys
from pathlib import Path

ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.MULTILINE)
ROUTER_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    return path.read_text(encoding="utf-8", errors="replace")


def router_violations(log, report):
    # the log's last count and the final report must agree, so that an empty
    # report left by a crash never reads as a clean route
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise ValueError("the router's log has no violation count")
    logged = int(counts[-1])
    reported = len(ROUTER_ENTRY.findall(report))
    if logged != reported:
        raise ValueError(f"the router logs {logged} violations and reports {reported}")
    return logged


def figure(text, name):
    found = re.findall(rf"^{re.escape(name)} = ({NUMBER})\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one '{name} = number' line, found {len(found)}")
    return float(found[0])


def count(text, name):
    value = figure(text, name)
    if value < 0 or value != int(value):
        raise ValueError(f"{name} = {value:g} is not a count")
    return int(value)


def worst(setup, hold):
    return min(setup, hold)


def flow_figures(work, reports, logs):
    slow = read(Path(work) / "slow.txt")
    fast = read(Path(work) / "fast.txt")
    layout = read(Path(work) / "layout.txt")
    drc = router_violations(read(Path(logs) / "5_2_route.log"), read(Path(reports) / "5_route_drc.rpt"))

    violations = (drc + count(layout, "antennas")
                  + count(slow, "design_rules_slow") + count(fast, "design_rules_fast"))
    setup_slow = figure(slow, "setup_slow_ns")
    hold_slow = figure(slow, "hold_slow_ns")
    setup_fast = figure(fast, "setup_fast_ns")
    hold_fast = figure(fast, "hold_fast_ns")
    period = figure(slow, "clock_period_ns")
    if figure(fast, "clock_period_ns") != period:
        raise ValueError("the corners were timed at different clock periods")

    return [
        ("violations", f"{violations}"),
        ("slack_slow_ns", f"{worst(setup_slow, hold_slow):.4f}"),
        ("slack_fast_ns", f"{worst(setup_fast, hold_fast):.4f}"),
        ("area_um2", f"{figure(layout, 'area_um2'):.2f}"),
        ("clock_period_ns", f"{period:.4f}"),
        ("setup_slow_ns", f"{setup_slow:.4f}"),
        ("hold_slow_ns", f"{hold_slow:.4f}"),
        ("setup_fast_ns", f"{setup_fast:.4f}"),
        ("hold_fast_ns", f"{hold_fast:.4f}"),
        ("cells", f"{count(layout, 'cells')}"),
    ]


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: figures.py WORK REPORTS LOGS")
    try:
        lines = flow_figures(*sys.argv[1:])
    except ValueError as error:
        sys.exit(f"flow: {error}")
    for name, value in lines:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
