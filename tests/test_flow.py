import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "flow.py"
CASES = ROOT / "tests" / "cases" / "flow"
spec = importlib.util.spec_from_file_location("flow", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def slack_of(name):
    slack = flow.corner_slack(case(name))
    return flow.worst_slack(slack, "setup"), flow.worst_slack(slack, "hold")


def test_corner_slack_known_values():
    slack = flow.corner_slack(case("corner_slack_slow_worse.rpt"))
    assert slack == {("slow", "setup"): 12.5, ("slow", "hold"): 0.4,
                     ("fast", "setup"): 40.25, ("fast", "hold"): 0.125}


def test_worst_slack_from_either_corner():
    # setup worst at slow and hold at fast in one, the other way round in the other
    assert slack_of("corner_slack_slow_worse.rpt") == (12.5, 0.125)
    assert slack_of("corner_slack_fast_worse.rpt") == (-1.75, 0.125)


def test_missing_corner_fails():
    slack = flow.corner_slack(case("corner_slack_no_fast.rpt"))
    with pytest.raises(flow.FlowError):
        flow.worst_slack(slack, "setup")


@pytest.mark.parametrize("name", ["corner_slack_garbled.rpt", "corner_slack_untimed.rpt"])
def test_unreadable_slack_fails(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slack(case(name))


def test_slack_given_twice_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slack(case("corner_slack_slow_worse.rpt") + "slow hold 0.2000\n")


def test_route_and_finish_counts():
    route = flow.metric_counts(case("5_2_route.json"), flow.ROUTE_KEYS, "route")
    assert route == {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1}
    finish = flow.metric_counts(case("6_report.json"), flow.FINISH_KEYS, "finish")
    assert finish == {"finish__timing__drv__max_slew": 2, "finish__timing__drv__max_cap": 0,
                      "finish__timing__drv__max_fanout": 4}


@pytest.mark.parametrize("name, keys", [("5_2_route_no_drc.json", flow.ROUTE_KEYS),
                                        ("6_report_cut.json", flow.FINISH_KEYS)])
def test_missing_or_cut_metrics_fail(name, keys):
    with pytest.raises(flow.FlowError):
        flow.metric_counts(case(name), keys, name)


def test_drc_counts_split_block_and_chip_rules():
    assert flow.drc_counts(case("6_drc.lyrdb")) == (1, 2)


@pytest.mark.parametrize("name", ["6_drc_cut.lyrdb", "6_drc_unknown_rule.lyrdb"])
def test_unreadable_drc_fails(name):
    with pytest.raises(flow.FlowError):
        flow.drc_counts(case(name))


def flow_tree(tmp_path, files):
    reports = tmp_path / "reports" / flow.STAGE
    logs = tmp_path / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for source, folder, target in files:
        shutil.copy(CASES / source, (reports if folder == "reports" else logs) / target)
    return tmp_path


FILES = [("corner_slack_fast_worse.rpt", "reports", "6_corner_slack.rpt"),
         ("6_drc.lyrdb", "reports", "6_drc.lyrdb"),
         ("5_2_route.json", "logs", "5_2_route.json"),
         ("6_report.json", "logs", "6_report.json")]


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True,
                          cwd=ROOT)


def test_script_prints_figures(tmp_path):
    result = run_script("--reports", str(flow_tree(tmp_path, FILES)))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "setup_slack_ns = -1.7500" in lines
    assert "hold_slack_ns = 0.1250" in lines
    # route 3, antenna 1, slew 2, fanout 4, one block DRC item
    assert "violations = 11" in lines


@pytest.mark.parametrize("left_out", range(len(FILES)))
def test_script_fails_on_missing_report(tmp_path, left_out):
    result = run_script("--reports", str(flow_tree(tmp_path, FILES[:left_out] + FILES[left_out + 1:])))
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_script_fails_without_signoff_dir():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT, env=env)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_script_fails_without_tools(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PATH=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT, env=env)
    assert result.returncode != 0
    assert " = " not in result.stdout
