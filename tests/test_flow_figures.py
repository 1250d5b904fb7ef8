import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "figures.py"
spec = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 14.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""
ROUTE_REPORT = """  violation type: Short
    srcs: net12 net30
    bbox = ( 20.1, 31.4 ) - ( 20.3, 31.6 ) on Layer met1
  violation type: Metal Spacing
    srcs: net7 net8
    bbox = ( 40.0, 12.0 ) - ( 40.2, 12.1 ) on Layer met2
"""
SLOW = """clock_period_ns = 50.0000
setup_slow_ns = 35.6182
hold_slow_ns = 1.2031
design_rules_slow = 3
"""
FAST = """clock_period_ns = 50.0000
setup_fast_ns = 38.1892
hold_fast_ns = 0.2255
design_rules_fast = 4
"""
LAYOUT = """cells = 183
area_um2 = 2030.70
antennas = 1
"""


def folder(tmp_path, slow=SLOW, fast=FAST, layout=LAYOUT, log=ROUTE_LOG, report=ROUTE_REPORT):
    for name, text in [("slow.txt", slow), ("fast.txt", fast), ("layout.txt", layout),
                       ("5_2_route.log", log), ("5_route_drc.rpt", report)]:
        if text is not None:
            (tmp_path / name).write_text(text)
    return tmp_path


def run(path):
    return dict(figures.flow_figures(path, path, path))


def test_known_run(tmp_path):
    result = run(folder(tmp_path))
    # 2 routing, 1 antenna, 3 and 4 design-rule violations
    assert result["violations"] == "10"
    assert result["slack_slow_ns"] == "1.2031"
    assert result["slack_fast_ns"] == "0.2255"
    assert result["setup_slow_ns"] == "35.6182"
    assert result["hold_fast_ns"] == "0.2255"
    assert result["clock_period_ns"] == "50.0000"
    assert result["area_um2"] == "2030.70"
    assert result["cells"] == "183"
    assert list(result) == ["violations", "slack_slow_ns", "slack_fast_ns", "area_um2", "clock_period_ns",
                            "setup_slow_ns", "hold_slow_ns", "setup_fast_ns", "hold_fast_ns", "cells"]


def test_worst_in_both_orders():
    assert figures.worst(0.5, -0.25) == -0.25
    assert figures.worst(-0.25, 0.5) == -0.25
    assert figures.worst(2.0, 3.0) == 2.0


def test_setup_miss_sets_slack(tmp_path):
    slow = SLOW.replace("setup_slow_ns = 35.6182", "setup_slow_ns = -0.4000")
    assert run(folder(tmp_path, slow=slow))["slack_slow_ns"] == "-0.4000"


def test_clean_route_reads_zero():
    log = ROUTE_LOG.replace("= 2.", "= 0.")
    assert figures.router_violations(log, "") == 0


@pytest.mark.parametrize("log, report", [
    (ROUTE_LOG, ""),
    (ROUTE_LOG.replace("= 2.", "= 0."), ROUTE_REPORT),
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
    (ROUTE_LOG.replace("= 2.", "= two."), ROUTE_REPORT),
])
def test_router_disagreement_fails(log, report):
    with pytest.raises(ValueError):
        figures.router_violations(log, report)


@pytest.mark.parametrize("changes", [
    {"slow": SLOW.replace("hold_slow_ns = 1.2031", "hold_slow_ns = n/a")},
    {"fast": FAST.replace("setup_fast_ns = 38.1892\n", "")},
    {"fast": FAST + "hold_fast_ns = 0.3000\n"},
    {"layout": LAYOUT.replace("cells = 183", "cells = 18.3")},
    {"slow": SLOW.replace("design_rules_slow = 3", "design_rules_slow = -3")},
    {"fast": FAST.replace("clock_period_ns = 50.0000", "clock_period_ns = 25.0000")},
    {"layout": None},
    {"report": None},
    {"log": None},
])
def test_garbled_or_missing_input_fails(tmp_path, changes):
    with pytest.raises(ValueError):
        run(folder(tmp_path, **changes))


def test_command_prints_nothing_on_failure(tmp_path):
    path = folder(tmp_path, layout=None)
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), str(path), str(path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "layout.txt" in done.stderr
