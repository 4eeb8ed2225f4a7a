"""Icarus benches and d_cosim smoke run of the converter logic"""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def make(target):
    return subprocess.run(["make", "-s", target], cwd=ROOT, capture_output=True, text=True)


def figure(output, name):
    found = re.findall(rf"^{name} = (-?\d+)$", output, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times:\n{output}"
    return int(found[0])


def test_logic_bench():
    run = make("logic-bench")
    assert figure(run.stdout, "failures") == 0, run.stdout
    assert figure(run.stdout, "reset_unknown") == 0, run.stdout
    assert run.returncode == 0, run.stdout + run.stderr


def test_cosim_smoke():
    run = make("logic-smoke")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "smoke_code = 42" in run.stdout
    assert "smoke_pass = 1" in run.stdout
