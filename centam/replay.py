"""Trim code from flag vectors measured on the transistors, replayed to the trim controller in Icarus."""

import dataclasses
import json
import numbers
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ("rtl/trim_controller.sv", "tb/centam_stub.sv", "tb/replay_top.sv")
CODES = 16
TIMEOUT_S = 120

RESULT = re.compile(
    r"^replay done=(\S+) fail=(\S+) fuse_code=(\S+) stub_errors=(\S+) clears=(\S+) searches=(\S+) cycles=(\S+)$",
    re.MULTILINE,
)


class ReplayError(Exception):
    """The controller could not be run, or its result cannot be trusted."""


LIMITS = re.compile(r"^package trim_limits;\s*$(.*?)^endpackage", re.MULTILINE | re.DOTALL)
MAX_PASS = re.compile(r"^\s*localparam int MAX_PASS = (\S+?);", re.MULTILINE)


def max_pass(text=None):
    """The highest passing code that the controller fuses, from its package in the RTL."""
    if text is None:
        try:
            text = (ROOT / SOURCES[0]).read_text()
        except OSError as error:
            raise ReplayError(f"cannot read {SOURCES[0]}: {error.strerror}") from None
    packages = LIMITS.findall(text)
    if len(packages) != 1:
        raise ReplayError(f"expected one package trim_limits in the controller, found {len(packages)}")
    values = MAX_PASS.findall(packages[0])
    if len(values) != 1:
        raise ReplayError(f"expected one MAX_PASS in package trim_limits, found {len(values)}")
    if not re.fullmatch(r"[0-9]+", values[0]) or not 0 <= int(values[0]) < CODES:
        raise ReplayError(f"MAX_PASS is not a code from 0 to {CODES - 1}: {values[0]!r}")
    return int(values[0])


@dataclasses.dataclass(frozen=True)
class Replay:
    code: int | None
    done: bool
    fail: bool
    log: str


# input checks

def _integer(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ReplayError(f"{what} is not an integer: {value!r}")
    return int(value)


def table_lines(flags):
    """The sixteen lines of the stub's flag table, xxxx for codes not simulated."""
    if not isinstance(flags, dict) or not flags:
        raise ReplayError("the flag table is empty")

    words = {}
    for code, word in flags.items():
        code = _integer(code, "code")
        word = _integer(word, f"flag word of code {code}")
        if not 0 <= code < CODES:
            raise ReplayError(f"code {code} is outside 0 to {CODES - 1}")
        if not 0 <= word <= 0xFFFF:
            raise ReplayError(f"flag word {word:#x} of code {code} is outside 0 to 0xffff")
        words[code] = word

    # A gap, or a sweep that stops before its first pass, would leave the
    # controller reading a code that was never simulated.
    codes = sorted(words)
    if codes != list(range(len(codes))):
        raise ReplayError(f"codes must run from 0 without a gap, not {codes}")
    if len(codes) < CODES and all(words[code] != 0 for code in codes):
        raise ReplayError(f"the sweep stops at code {codes[-1]} without a passing code")

    return [f"{words[code]:04x}" if code in words else "xxxx" for code in range(CODES)]


# run

def _run(command, log, what):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ReplayError(f"{what} could not run: {error}") from error
    log.append(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        raise ReplayError(f"{what} exited with {result.returncode}\n" + "\n".join(log))
    return result.stdout


def replay(flags, workdir):
    """Fused code of the trim controller for flag words measured at codes 0 upward."""
    lines = table_lines(flags)

    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    table = workdir / "flags.hex"
    image = workdir / "replay.vvp"
    table.write_text("\n".join(lines) + "\n")
    image.unlink(missing_ok=True)

    log = []
    _run(["iverilog", "-g2012", "-o", str(image), "-s", "replay_top",
          *(str(ROOT / source) for source in SOURCES)], log, "iverilog")
    output = _run(["vvp", "-n", str(image), f"+flags={table}"], log, "vvp")
    text = "\n".join(log)
    (workdir / "replay.log").write_text(text)

    results = RESULT.findall(output)
    if len(results) != 1:
        raise ReplayError(f"expected one result line from the replay, found {len(results)}\n{text}")
    done, fail, fuse_code, stub_errors, clears, _, _ = results[0]

    if stub_errors != "0":
        raise ReplayError(f"the stub counted {stub_errors} errors in the controller's pin sequence\n{text}")
    if clears != "1":
        raise ReplayError(f"the controller cleared the macro {clears} times, not once\n{text}")
    if done != "1":
        raise ReplayError(f"the controller never set done (done={done})\n{text}")
    if fail not in ("0", "1") or not fuse_code.isdigit():
        raise ReplayError(f"unknown controller result: fail={fail} fuse_code={fuse_code}\n{text}")

    if fail == "1":
        return Replay(code=None, done=True, fail=True, log=text)
    return Replay(code=int(fuse_code), done=True, fail=False, log=text)


# command line

def _unique_keys(pairs):
    keys = [key for key, _ in pairs]
    if len(keys) != len(set(keys)):
        raise ReplayError(f"a code appears twice in {keys}")
    return dict(pairs)


def load_flags(path):
    """Flag table from a JSON object of code strings to flag words."""
    try:
        data = json.loads(pathlib.Path(path).read_text(), object_pairs_hook=_unique_keys)
    except (OSError, ValueError) as error:
        raise ReplayError(f"cannot read {path}: {error}") from error
    if not isinstance(data, dict):
        raise ReplayError(f"{path} does not hold a JSON object")

    flags = {}
    for key, word in data.items():
        if not re.fullmatch(r"[0-9]+", key):
            raise ReplayError(f"code {key!r} in {path} is not a number")
        flags[int(key)] = word
    return flags


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m centam.replay FILE.json WORKDIR", file=sys.stderr)
        return 2

    try:
        result = replay(load_flags(argv[0]), argv[1])
    except ReplayError as error:
        print(f"replay: {error}", file=sys.stderr)
        return 2

    if result.fail:
        print("replay: the controller raised fail, so no code is fused", file=sys.stderr)
        return 1
    print(f"trim_code = {result.code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
