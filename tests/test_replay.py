"""Tests of the trim controller replay and the controller's own Icarus testbench."""

import os
import pathlib
import stat
import subprocess
import sys

import pytest

from centam.replay import ROOT, ReplayError, main, replay

CASES = ROOT / "tests" / "cases"


def sweep(first_pass):
    """Flags from code 0 to the first pass, the code below it missing in one bit."""
    flags = {code: 0xFFFF for code in range(first_pass)}
    if first_pass > 0:
        flags[first_pass - 1] = 0x0010
    flags[first_pass] = 0x0000
    return flags


# known answers

@pytest.mark.parametrize("first_pass, code", [(0, 3), (1, 4), (4, 7), (9, 12), (12, 15)])
def test_passing_code_plus_guard(tmp_path, first_pass, code):
    result = replay(sweep(first_pass), tmp_path)
    assert (result.code, result.done, result.fail) == (code, True, False)


@pytest.mark.parametrize("first_pass", [13, 15])
def test_pass_above_12_fails(tmp_path, first_pass):
    result = replay(sweep(first_pass), tmp_path)
    assert (result.code, result.done, result.fail) == (None, True, True)


def test_no_pass_fails(tmp_path):
    flags = {code: 1 << code for code in range(16)}
    result = replay(flags, tmp_path)
    assert (result.code, result.fail) == (None, True)


def test_flags_above_first_pass_do_not_matter(tmp_path):
    flags = sweep(5) | {6: 0xFFFF, 7: 0x0001}
    assert replay(flags, tmp_path).code == 8


def test_numpy_words(tmp_path):
    np = pytest.importorskip("numpy")
    flags = {np.int64(code): np.uint16(word) for code, word in sweep(2).items()}
    assert replay(flags, tmp_path).code == 5


# garbled inputs

@pytest.mark.parametrize("flags", [
    {},
    {0: 0x10000},
    {0: 0xFFFF, 1: -1, 2: 0},
    {0: 0xFFFF, "1": 0},
    {0: 0xFFFF, 1.0: 0},
    {0: True, 1: 0},
    {0: 0xFFFF, 1: 0.0},
    {0: 0xFFFF, 16: 0},
    {0: 0xFFFF, 2: 0},
    {0: 0xFFFF, 1: 0xFFFF},
], ids=["empty", "word_above_ffff", "negative_word", "string_code", "float_code",
        "bool_word", "float_word", "code_16", "gap", "stops_before_pass"])
def test_garbled_flags_raise(tmp_path, flags):
    with pytest.raises(ReplayError):
        replay(flags, tmp_path)


@pytest.fixture
def fake_vvp(tmp_path, monkeypatch):
    """Puts a vvp on PATH that prints the given text and exits with the given status."""
    def install(text, status=0):
        bin_dir = tmp_path / "bin"
        bin_dir.mkdir(exist_ok=True)
        script = bin_dir / "vvp"
        script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {status}\n")
        script.chmod(script.stat().st_mode | stat.S_IXUSR)
        monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    return install


GOOD = "replay done=1 fail=0 fuse_code=7 stub_errors=0 searches=6 cycles=24"


@pytest.mark.parametrize("text, status", [
    (GOOD, 1),
    ("", 0),
    ("replay done=1 fail=0", 0),
    (GOOD.replace("fuse_code=7", "fuse_code=x"), 0),
    (GOOD.replace("done=1", "done=0"), 0),
    (GOOD.replace("done=1", "done=x"), 0),
    (GOOD.replace("fail=0", "fail=z"), 0),
    (GOOD.replace("stub_errors=0", "stub_errors=2"), 0),
    (GOOD + "\n" + GOOD, 0),
], ids=["exit_status", "no_line", "cut_line", "x_code", "never_done", "x_done", "z_fail",
        "stub_errors", "two_lines"])
def test_bad_simulator_output_raises(tmp_path, fake_vvp, text, status):
    fake_vvp(text, status)
    with pytest.raises(ReplayError):
        replay(sweep(4), tmp_path / "run")


def test_fake_vvp_good_line_is_read(tmp_path, fake_vvp):
    fake_vvp(GOOD)
    assert replay(sweep(0), tmp_path / "run").code == 7


# command line

def run_cli(case, workdir):
    return subprocess.run([sys.executable, "-m", "centam.replay", str(CASES / case), str(workdir)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_cli_prints_code(tmp_path):
    result = run_cli("replay_pass_at_4.json", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "trim_code = 7"


def test_cli_fail_exits_nonzero(tmp_path):
    result = run_cli("replay_pass_at_13.json", tmp_path)
    assert result.returncode == 1
    assert "trim_code" not in result.stdout


@pytest.mark.parametrize("case", ["replay_code_not_numeric.json", "replay_word_too_wide.json",
                                  "replay_empty.json", "replay_missing.json"])
def test_cli_garbled_exits_nonzero(tmp_path, case):
    result = run_cli(case, tmp_path)
    assert result.returncode == 2
    assert "trim_code" not in result.stdout


def test_cli_duplicate_code(tmp_path):
    path = tmp_path / "twice.json"
    path.write_text('{"0": 1, "0": 0}')
    assert main([str(path), str(tmp_path / "run")]) == 2


# controller testbench

def test_controller_testbench(tmp_path):
    image = tmp_path / "trim_controller_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "trim_controller_tb",
                    "rtl/trim_controller.sv", "tb/centam_stub.sv", "tb/trim_controller_tb.sv"],
                   cwd=ROOT, check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True,
                            timeout=120, check=True)
    lines = result.stdout.strip().splitlines()
    assert lines[-2:] == ["failures = 0", "reset_unknowns = 0"], result.stdout
