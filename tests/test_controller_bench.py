"""Tests of the controller bench: its parser, its failures, and the planted guard fault."""
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("controller", ROOT / "benches/controller.py")
controller = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(controller)

SLEEP = shutil.which("sleep")
GOOD = "case pass_at_0: pass at 0, done=1 fail=0 fuse_code=3\nfailures = 0\n"


# parser

def test_good_lines_in_either_order():
    text = "sampled 51 times\nfailures = 2\nreset_unknowns = 7\n"
    swapped = "reset_unknowns = 7\nfailures = 2\n"
    for output in (text, swapped):
        assert controller.figure(output, "failures") == 2
        assert controller.figure(output, "reset_unknowns") == 7


def test_case_lines_are_not_figures():
    assert controller.figure(GOOD, "failures") == 0


@pytest.mark.parametrize("text", [
    "",
    "case pass_at_0: FAIL\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures =\n",
    "failures=0\n",
    "failures = 0 cases\n",
    "failures = 0\nfailures = 3\n",
    "failures = 3\nfailures = 0\n",
], ids=["empty", "missing", "x", "negative", "fraction", "no_value", "no_spaces", "trailing_word",
        "twice", "twice_swapped"])
def test_missing_or_garbled_line_raises(text):
    with pytest.raises(controller.BenchError):
        controller.figure(text, "failures")


# whole bench

def run_main(monkeypatch, capsys, workdir):
    monkeypatch.setenv("SIGNOFF_DIR", str(workdir))
    status = controller.main()
    return status, capsys.readouterr()


def test_bench_on_the_project(tmp_path, monkeypatch, capsys):
    status, output = run_main(monkeypatch, capsys, tmp_path)
    assert status == 0, output.err
    assert re.fullmatch(r"failures = 0\nreset_unknowns = 0\ncpu_s = \d+\.\d\n", output.out)
    assert (tmp_path / "controller_model_tb.log").exists()
    assert (tmp_path / "controller_reset_tb.log").exists()


@pytest.fixture
def fake_tools(tmp_path, monkeypatch):
    """Puts an iverilog and a vvp on PATH that run the given shell lines, and nothing else."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    monkeypatch.setenv("PATH", str(bin_dir))

    def install(iverilog="exit 0", vvp="exit 0"):
        for name, body in (("iverilog", iverilog), ("vvp", vvp)):
            if body is None:
                continue
            script = bin_dir / name
            script.write_text(f"#!/bin/sh\n{body}\n")
            script.chmod(0o755)
    return install


BOTH = "printf 'failures = 0\\nreset_unknowns = 0\\n'"


def test_fake_tools_good_output_is_read(tmp_path, fake_tools, monkeypatch, capsys):
    fake_tools(vvp=BOTH)
    status, output = run_main(monkeypatch, capsys, tmp_path / "run")
    assert status == 0
    assert re.fullmatch(r"failures = 0\nreset_unknowns = 0\ncpu_s = \d+\.\d\n", output.out)


@pytest.mark.parametrize("iverilog, vvp", [
    (None, None),
    ("exit 0", None),
    ("echo 'syntax error' >&2; exit 1", BOTH),
    ("exit 0", BOTH + "; exit 1"),
    ("exit 0", "printf 'failures = 0\\n'"),
    ("exit 0", "printf 'failures = 0\\nreset_unknowns = z\\n'"),
    ("exit 0", "echo 'controller_model_tb: time limit reached'"),
], ids=["no_tools", "no_vvp", "compile_error", "vvp_status", "reset_line_missing", "reset_line_garbled",
        "time_limit"])
def test_failure_exits_nonzero_and_prints_no_figure(tmp_path, fake_tools, monkeypatch, capsys, iverilog, vvp):
    fake_tools(iverilog=iverilog, vvp=vvp)
    status, output = run_main(monkeypatch, capsys, tmp_path / "run")
    assert status != 0
    assert output.out == ""
    assert output.err.startswith("controller: ")


def test_hung_simulation_fails(tmp_path, fake_tools, monkeypatch, capsys):
    # exec, so that the time-out kills the sleep itself and its pipes close
    fake_tools(vvp=f"exec {SLEEP} 30")
    monkeypatch.setattr(controller, "TIMEOUT_S", 1)
    status, output = run_main(monkeypatch, capsys, tmp_path / "run")
    assert status != 0
    assert output.out == ""
    assert "did not finish" in output.err


# planted fault

def test_guard_of_two_codes_is_caught(tmp_path):
    tree = tmp_path / "tree"
    for folder in ("rtl", "tb", "benches"):
        shutil.copytree(ROOT / folder, tree / folder)
    patch = ROOT / "tests/cases/faults/controller_guard_two.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tree, check=True, capture_output=True, timeout=60)
    result = subprocess.run([sys.executable, "benches/controller.py"], cwd=tree, capture_output=True, text=True,
                            timeout=300, env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path / "run")})
    assert result.returncode == 0, result.stderr
    assert controller.figure(result.stdout, "failures") > 0
    assert controller.figure(result.stdout, "reset_unknowns") == 0
