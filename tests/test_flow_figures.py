import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "logic"))
from flow_figures import (  # noqa: E402
    corner_slacks, flow_figures, main, route_violations, worst_slacks)
from stavra_measure import MeasureError  # noqa: E402

FIXTURES = Path(__file__).parent / "fixtures"
HEADER = "corner derate       setup_ns      hold_ns\n"


def corner_report(rows):
    return HEADER + "".join(f"{corner} {derate} {setup} {hold}\n" for corner, derate, setup, hold in rows)


def copy_case(case, folder):
    for path in (FIXTURES / case).iterdir():
        shutil.copy(path, folder)
    return folder


# KNOWN ANSWER

def test_good_run_gives_its_figures():
    figures, slacks = flow_figures(FIXTURES / "flow_good", FIXTURES / "flow_good")
    assert figures["setup_slack_ns"] == pytest.approx(8.8231, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(0.1244, abs=1e-9)
    assert figures["route_violations"] == 2
    assert slacks[("slow", "sdc")] == (8.8231, 0.2606)
    assert slacks[("fast", "none")] == (9.6026, 0.1510)


def test_negative_slack_keeps_its_sign():
    text = corner_report([("slow", "sdc", -0.25, 0.3), ("fast", "sdc", 1.5, -0.02),
                          ("slow", "none", -0.2, 0.35), ("fast", "none", 1.6, 0.01)])
    assert worst_slacks(corner_slacks(text)) == (-0.25, -0.02)


# WORST CORNER

@pytest.mark.parametrize("slow, fast", [((3.0, 0.5), (7.0, 0.2)), ((7.0, 0.2), (3.0, 0.5))])
def test_worst_corner_is_picked_in_either_order(slow, fast):
    text = corner_report([("slow", "sdc", *slow), ("fast", "sdc", *fast),
                          ("slow", "none", slow[0] + 0.1, slow[1] + 0.1),
                          ("fast", "none", fast[0] + 0.1, fast[1] + 0.1)])
    assert worst_slacks(corner_slacks(text)) == (3.0, 0.2)


def test_rows_in_any_order_read_alike():
    rows = [("fast", "none", 9.6, 0.15), ("slow", "sdc", 8.8, 0.26),
            ("slow", "none", 8.9, 0.34), ("fast", "sdc", 9.5, 0.12)]
    assert worst_slacks(corner_slacks(corner_report(rows))) == (8.8, 0.12)
    assert worst_slacks(corner_slacks(corner_report(rows[::-1]))) == (8.8, 0.12)


def test_underated_slack_is_never_the_figure():
    text = corner_report([("slow", "sdc", 5.0, 0.3), ("fast", "sdc", 6.0, 0.2),
                          ("slow", "none", 5.5, 0.4), ("fast", "none", 6.5, 0.25)])
    assert worst_slacks(corner_slacks(text)) == (5.0, 0.2)


# DERATE

@pytest.mark.parametrize("plain", [(8.8231, 0.3361), (8.8231, 0.2606), (8.0, 0.3361)])
def test_derate_that_cuts_no_slack_fails(plain):
    text = corner_report([("slow", "sdc", 8.8231, 0.2606), ("fast", "sdc", 9.5827, 0.1244),
                          ("slow", "none", *plain), ("fast", "none", 9.6026, 0.1510)])
    with pytest.raises(MeasureError):
        worst_slacks(corner_slacks(text))


# BAD REPORTS

def test_garbled_report_fails():
    with pytest.raises(MeasureError):
        flow_figures(FIXTURES / "flow_garbled", FIXTURES / "flow_garbled")


@pytest.mark.parametrize("text", [
    "",
    "slow sdc 8.8 0.2\n",
    HEADER + "slow sdc 8.8 0.2\nfast sdc 9.5 0.1\nslow none 8.9 0.3\n",
    HEADER + "slow sdc 8.8 0.2\nfast sdc 9.5 0.1\nslow none 8.9 0.3\nfast none 9.6 0.15\nslow sdc 8.8 0.2\n",
    HEADER + "slow sdc 8.8 0.2\nfast sdc 9.5 nan\nslow none 8.9 0.3\nfast none 9.6 0.15\n",
    HEADER + "slow sdc 8.8 0.2\nfast sdc 9.5 0.1ns\nslow none 8.9 0.3\nfast none 9.6 0.15\n",
    HEADER + "slow sdc 8.8 0.2\ntypical sdc 9.5 0.1\nslow none 8.9 0.3\nfast none 9.6 0.15\n",
])
def test_incomplete_or_garbled_rows_fail(text):
    with pytest.raises(MeasureError):
        corner_slacks(text)


@pytest.mark.parametrize("missing", ["6_corner_slack.rpt", "6_report.json", "5_2_route.json"])
def test_missing_file_fails(tmp_path, missing):
    (copy_case("flow_good", tmp_path) / missing).unlink()
    with pytest.raises(MeasureError):
        flow_figures(tmp_path, tmp_path)


def test_metrics_that_disagree_with_the_corner_report_fail(tmp_path):
    copy_case("flow_good", tmp_path)
    metrics = json.loads((tmp_path / "6_report.json").read_text())
    metrics["finish__timing__hold__ws"] = 0.2606
    (tmp_path / "6_report.json").write_text(json.dumps(metrics))
    with pytest.raises(MeasureError):
        flow_figures(tmp_path, tmp_path)


@pytest.mark.parametrize("value", [None, "0", 1.5, -1, True, float("nan")])
def test_bad_violation_count_fails(value):
    metrics = {} if value is None else {"detailedroute__route__drc_errors": value}
    with pytest.raises(MeasureError):
        route_violations(metrics)


def test_failure_prints_no_figure_and_exits_non_zero(capsys):
    assert main(["flow_figures.py", str(FIXTURES / "flow_garbled"), str(FIXTURES / "flow_garbled")]) != 0
    assert " = " not in capsys.readouterr().out


def test_good_run_prints_the_three_figures(capsys):
    assert main(["flow_figures.py", str(FIXTURES / "flow_good"), str(FIXTURES / "flow_good")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert [line for line in out if " = " in line] == [
        "setup_slack_ns = 8.8231", "hold_slack_ns = 0.1244", "route_violations = 2"]


# SCRIPT

def run_script(tmp_path, **env):
    return subprocess.run([shutil.which("bash"), str(ROOT / "flow" / "run.sh")], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "run"), **env})


def test_script_fails_without_the_flow(tmp_path):
    result = run_script(tmp_path, FLOW_HOME=str(tmp_path))
    assert result.returncode != 0
    assert "no Makefile" in result.stderr and " = " not in result.stdout


def test_script_fails_without_openroad(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "dirname").symlink_to(shutil.which("dirname"))
    result = run_script(tmp_path, PATH=str(tools), FLOW_HOME=os.environ.get("FLOW_HOME", str(tmp_path)))
    assert result.returncode != 0
    assert "openroad is not installed" in result.stderr and " = " not in result.stdout
