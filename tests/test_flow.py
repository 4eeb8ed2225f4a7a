"""Figures of the logic's ORFS run"""

import importlib.util
import json
import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_metrics", ROOT / "flow" / "metrics.py")
metrics = importlib.util.module_from_spec(spec)
spec.loader.exec_module(metrics)


def write(path, text):
    path.write_text(text)
    return path


def run(route=None, final=None, slow=None, fast=None):
    arguments = [
        "metrics.py",
        route or CASES / "flow_route.json",
        final or CASES / "flow_final.json",
        slow or CASES / "flow_slack_slow.txt",
        fast or CASES / "flow_slack_fast.txt",
    ]
    return metrics.main([str(argument) for argument in arguments])


# Known answer

def test_report_excerpts(capsys):
    assert run() == 0
    lines = capsys.readouterr().out.splitlines()
    values = dict(line.split(" = ") for line in lines)
    assert len(lines) == len(values) == 7
    assert float(values["route_violations"]) == 0
    assert float(values["cell_count"]) == 1643
    assert float(values["area_um2"]) == pytest.approx(23249.7)
    assert float(values["setup_slack_slow_ns"]) == pytest.approx(0.9476)
    assert float(values["hold_slack_slow_ns"]) == pytest.approx(0.3478)
    assert float(values["setup_slack_fast_ns"]) == pytest.approx(1.2763)
    assert float(values["hold_slack_fast_ns"]) == pytest.approx(0.1160)


def test_route_violations_counted(tmp_path, capsys):
    route = write(tmp_path / "route.json", json.dumps({metrics.ROUTE_KEY: 3}))
    assert run(route=route) == 0
    assert "route_violations = 3\n" in capsys.readouterr().out


# Worst of several paths, in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_either_order(order):
    lines = ["setup u_f2d.code[3]$_DFF_PN0_/D 7.5", "setup code[1] 2.25",
             "hold u_f2d.resolved_p[4]$_DFF_PN0_/D 0.3", "hold code[1] 1.2"]
    worst = metrics.worst_slacks("\n".join(lines[::order]), "case")
    assert worst == {"setup": 2.25, "hold": 0.3}


@pytest.mark.parametrize("order", [1, -1])
def test_negative_slack_is_the_worst(order):
    lines = ["hold a/D 0.05", "hold b/D -0.05", "setup a/D 1.0"]
    assert metrics.worst_slacks("\n".join(lines[::order]), "case")["hold"] == -0.05


# Missing or garbled reports fail

def test_missing_reports_fail(tmp_path):
    absent = tmp_path / "absent"
    assert run(route=absent) != 0
    assert run(final=absent) != 0
    assert run(slow=absent) != 0
    assert run(fast=absent) != 0


@pytest.mark.parametrize("text", ["", "{", "[]", json.dumps({"other": 0}),
                                  json.dumps({metrics.ROUTE_KEY: "ERR"}),
                                  json.dumps({metrics.ROUTE_KEY: None}),
                                  json.dumps({metrics.ROUTE_KEY: True})])
def test_garbled_route_json_fails(tmp_path, text):
    assert run(route=write(tmp_path / "route.json", text)) != 0


def test_final_json_without_area_fails(tmp_path):
    final = write(tmp_path / "final.json", json.dumps({metrics.CELL_KEY: 1643}))
    assert run(final=final) != 0


@pytest.mark.parametrize("text", ["", "setup a/D 1.0\n", "hold a/D 1.0\n",
                                  "setup a/D 1.0\nhold a/D fast\n",
                                  "setup a/D 1.0\nhold a/D nan\n",
                                  "setup a/D 1.0\nhold a/D\n",
                                  "setup a/D 1.0\nhold a/D 0.5\nError: no path\n",
                                  "setup a/D 1.0\nrecovery a/RESET_B 0.5\nhold a/D 0.5\n"])
def test_garbled_slack_report_fails(tmp_path, text):
    assert run(slow=write(tmp_path / "slack.txt", text)) != 0
    assert run(fast=write(tmp_path / "slack.txt", text)) != 0


def test_wrong_argument_count_fails():
    assert metrics.main(["metrics.py"]) != 0


def test_failed_flow_fails_the_script(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "missing_flow"),
                       FLOW_WORK=str(tmp_path / "work"))
    result = subprocess.run(["sh", str(ROOT / "flow" / "run.sh")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
