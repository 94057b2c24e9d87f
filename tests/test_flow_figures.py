import json
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "flow_figures.py"
CASES = Path(__file__).resolve().parent / "cases" / "flow"


def run_script(checks, drc=CASES / "drc_clean.rpt", route=CASES / "route_metrics.json"):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(checks), str(drc), str(route)], capture_output=True, text=True
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def slack_report(path, slacks):
    path.write_text("".join(f"slack {check} {corner} {value}\n" for (check, corner), value in slacks.items()))
    return path


def test_known_report():
    result, figures = run_script(CASES / "final_checks.txt")
    assert result.returncode == 0, result.stderr
    assert figures == {"setup_slack_ns": 9.4812, "hold_slack_ns": 0.1278, "violations": 0}


@pytest.mark.parametrize("worst", ["slow", "fast"])
def test_worst_corner_in_either_order(tmp_path, worst):
    other = "fast" if worst == "slow" else "slow"
    slacks = {
        ("setup", worst): 1.5,
        ("setup", other): 2.5,
        ("hold", other): 0.3,
        ("hold", worst): -0.02,
    }
    result, figures = run_script(slack_report(tmp_path / "checks.txt", slacks))
    assert result.returncode == 0, result.stderr
    assert figures["setup_slack_ns"] == 1.5
    assert figures["hold_slack_ns"] == -0.02


def test_listed_violations_count():
    result, figures = run_script(CASES / "final_checks.txt", drc=CASES / "drc_two.rpt")
    assert result.returncode == 0, result.stderr
    assert figures["violations"] == 2


def test_router_count_when_larger(tmp_path):
    route = tmp_path / "route.json"
    route.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    result, figures = run_script(CASES / "final_checks.txt", drc=CASES / "drc_two.rpt", route=route)
    assert result.returncode == 0, result.stderr
    assert figures["violations"] == 3


def test_missing_corner_fails(tmp_path):
    checks = tmp_path / "checks.txt"
    lines = (CASES / "final_checks.txt").read_text().splitlines()
    checks.write_text("\n".join(line for line in lines if line != "slack hold fast 0.1278") + "\n")
    result, figures = run_script(checks)
    assert result.returncode != 0
    assert "hold at fast" in result.stderr
    assert figures == {}


@pytest.mark.parametrize(
    "line",
    ["slack setup slow nan", "slack setup slow 1e+39", "slack setup slow", "slack setup typical 1.0", "worst 1.0"],
)
def test_garbled_report_fails(tmp_path, line):
    checks = tmp_path / "checks.txt"
    checks.write_text((CASES / "final_checks.txt").read_text() + line + "\n")
    result, figures = run_script(checks)
    assert result.returncode != 0
    assert figures == {}


def test_truncated_drc_report_fails(tmp_path):
    drc = tmp_path / "drc.rpt"
    drc.write_text("".join((CASES / "drc_two.rpt").read_text().splitlines(keepends=True)[:-1]))
    result, figures = run_script(CASES / "final_checks.txt", drc=drc)
    assert result.returncode != 0
    assert figures == {}


@pytest.mark.parametrize("text", ["{}", '{"detailedroute__route__drc_errors": "0"}', "not json"])
def test_garbled_route_metrics_fail(tmp_path, text):
    route = tmp_path / "route.json"
    route.write_text(text)
    result, figures = run_script(CASES / "final_checks.txt", route=route)
    assert result.returncode != 0
    assert figures == {}


@pytest.mark.parametrize("missing", ["checks", "drc", "route"])
def test_missing_file_fails(tmp_path, missing):
    paths = {"checks": CASES / "final_checks.txt", "drc": CASES / "drc_clean.rpt", "route": CASES / "route_metrics.json"}
    paths[missing] = tmp_path / "absent"
    result, figures = run_script(**paths)
    assert result.returncode != 0
    assert "absent" in result.stderr
    assert figures == {}
