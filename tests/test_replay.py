"""Tests of the trim controller replay and the controller's own Icarus testbench."""

import os
import pathlib
import stat
import subprocess
import sys

import pytest

from centam.replay import ROOT, ReplayError, main, max_pass, replay

CASES = ROOT / "tests" / "cases"


def sweep(first_pass):
    """Flags from code 0 to the first pass, the code below it missing in one bit."""
    flags = {code: 0xFFFF for code in range(first_pass)}
    if first_pass > 0:
        flags[first_pass - 1] = 0x0010
    flags[first_pass] = 0x0000
    return flags


MAX_PASS = max_pass()


# known answers

@pytest.mark.parametrize("first_pass", sorted({0, 1, MAX_PASS // 2, MAX_PASS}))
def test_passing_code_plus_guard(tmp_path, first_pass):
    result = replay(sweep(first_pass), tmp_path)
    assert (result.code, result.done, result.fail) == (first_pass + 3, True, False)


@pytest.mark.parametrize("first_pass", sorted({MAX_PASS + 1, 13, 15}))
def test_pass_above_max_pass_fails(tmp_path, first_pass):
    result = replay(sweep(first_pass), tmp_path)
    assert (result.code, result.done, result.fail) == (None, True, True)


def test_no_pass_fails(tmp_path):
    flags = {code: 1 << code for code in range(16)}
    result = replay(flags, tmp_path)
    assert (result.code, result.fail) == (None, True)


def test_flags_above_first_pass_do_not_matter(tmp_path):
    flags = sweep(1) | {2: 0xFFFF, 3: 0x0001}
    assert replay(flags, tmp_path).code == 4


def test_numpy_words(tmp_path):
    np = pytest.importorskip("numpy")
    flags = {np.int64(code): np.uint16(word) for code, word in sweep(1).items()}
    assert replay(flags, tmp_path).code == 4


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


GOOD = "replay done=1 fail=0 fuse_code=7 stub_errors=0 clears=1 searches=6 cycles=24"


@pytest.mark.parametrize("text, status", [
    (GOOD, 1),
    ("", 0),
    ("replay done=1 fail=0", 0),
    (GOOD.replace("fuse_code=7", "fuse_code=x"), 0),
    (GOOD.replace("done=1", "done=0"), 0),
    (GOOD.replace("done=1", "done=x"), 0),
    (GOOD.replace("fail=0", "fail=z"), 0),
    (GOOD.replace("stub_errors=0", "stub_errors=2"), 0),
    (GOOD.replace("clears=1", "clears=0"), 0),
    (GOOD.replace("clears=1", "clears=2"), 0),
    (GOOD.replace("clears=1 ", ""), 0),
    (GOOD + "\n" + GOOD, 0),
], ids=["exit_status", "no_line", "cut_line", "x_code", "never_done", "x_done", "z_fail",
        "stub_errors", "no_clear", "two_clears", "old_line", "two_lines"])
def test_bad_simulator_output_raises(tmp_path, fake_vvp, text, status):
    fake_vvp(text, status)
    with pytest.raises(ReplayError):
        replay(sweep(4), tmp_path / "run")


def test_fake_vvp_good_line_is_read(tmp_path, fake_vvp):
    fake_vvp(GOOD)
    assert replay(sweep(0), tmp_path / "run").code == 7


# the acceptance window's top, read from the RTL

PACKAGE = "package trim_limits;\n    localparam int MAX_PASS = {};\nendpackage\nmodule trim_controller;\nendmodule\n"


@pytest.mark.parametrize("value", [0, 2, 12])
def test_max_pass_is_read_from_the_package(value):
    assert max_pass(PACKAGE.format(value)) == value


@pytest.mark.parametrize("text", [
    "module trim_controller #(parameter int MAX_PASS = 2);\nendmodule\n",
    PACKAGE.format(2) + PACKAGE.format(3),
    PACKAGE.format("2 + 1"),
    PACKAGE.format(16),
    PACKAGE.format("x"),
    PACKAGE.format(2).replace("    localparam int MAX_PASS = 2;\n", ""),
    PACKAGE.format(2).replace("    localparam", "    localparam int MAX_PASS = 3;\n    localparam"),
], ids=["no_package", "two_packages", "expression", "code_16", "unknown", "no_value", "two_values"])
def test_max_pass_refuses_a_missing_or_garbled_value(text):
    with pytest.raises(ReplayError):
        max_pass(text)


def test_max_pass_of_the_project_is_within_the_codes():
    assert 0 <= MAX_PASS and MAX_PASS + 3 <= 15


# command line

def run_cli(case, workdir):
    return subprocess.run([sys.executable, "-m", "centam.replay", str(CASES / case), str(workdir)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_cli_prints_code(tmp_path):
    result = run_cli("replay_pass_at_1.json", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "trim_code = 4"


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
