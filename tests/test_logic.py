"""Icarus benches and d_cosim smoke run of the converter logic"""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def make(target):
    return subprocess.run(["make", "-s", target], cwd=ROOT, capture_output=True, text=True)


def figure(output, name):
    found = re.findall(rf"^{name} = (.*)$", output, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times:\n{output}"
    return [float(value) for value in found[0].split()]


def test_logic_bench():
    run = make("logic-bench")
    assert figure(run.stdout, "failures") == [0], run.stdout
    assert figure(run.stdout, "reset_unknown") == [0], run.stdout
    assert run.returncode == 0, run.stdout + run.stderr


def test_cosim_smoke():
    run = make("logic-smoke")
    assert run.returncode == 0, run.stdout + run.stderr
    mode_clocks, settle_clocks, valid_clocks = figure(run.stdout, "smoke_clocks")
    assert abs(mode_clocks - 5) < 0.5 and abs(settle_clocks - 13) < 0.5 and abs(valid_clocks - 17) < 0.5
    [hold_clocks] = figure(run.stdout, "smoke_hold_clocks")
    assert abs(hold_clocks - 12) < 0.5
    assert figure(run.stdout, "smoke_taps_passed") == [42]
    assert figure(run.stdout, "smoke_walk_errors") == [0]
    assert figure(run.stdout, "smoke_control_errors") == [0]
    assert figure(run.stdout, "smoke_pass") == [1]


def test_figure_reads_one_line_only():
    assert figure("smoke_clocks = 5.125 13 17\nsmoke_pass = 1\n", "smoke_clocks") == [5.125, 13, 17]
    for garbled in ("", "smoke_pass = 1\nsmoke_pass = 1\n", "smoke_pass =1\n"):
        try:
            figure(garbled, "smoke_pass")
        except AssertionError:
            continue
        raise AssertionError(f"figure accepted {garbled!r}")
