#!/usr/bin/env python3
"""controller bench: the trim controller on the real-number model, and its reset test, in Icarus."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TIMEOUT_S = 120

# figure: top module and sources
BENCHES = {
    "failures": ("controller_model_tb", ["rtl/trim_controller.sv", "rtl/centam_model.sv", "tb/controller_model_tb.sv"]),
    "reset_unknowns": ("controller_reset_tb", ["rtl/trim_controller.sv", "rtl/centam_model.sv", "tb/controller_reset_tb.sv"]),
}


class BenchError(Exception):
    """A testbench could not be built or run, or its result line cannot be read."""


def figure(text, name):
    """The count printed once as "name = N" in a simulation's output."""
    lines = re.findall(rf"^\s*{re.escape(name)}\b.*$", text, re.MULTILINE)
    if len(lines) != 1:
        raise BenchError(f"expected one {name} line, found {len(lines)}")
    match = re.fullmatch(rf"\s*{re.escape(name)} = (\d+)\s*", lines[0])
    if not match:
        raise BenchError(f"cannot read {lines[0].strip()!r}")
    return int(match.group(1))


def run(command, log, what):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise BenchError(f"{what} is not installed: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{what} did not finish within {TIMEOUT_S} s") from error
    except OSError as error:
        raise BenchError(f"{what} could not run: {error}") from error
    log.write_text(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(name, workdir):
    top, sources = BENCHES[name]
    image = workdir / f"{top}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top, *(str(ROOT / source) for source in sources)],
        workdir / f"{top}.compile.log", "iverilog")
    output = run(["vvp", "-n", str(image)], workdir / f"{top}.log", "vvp")
    try:
        return figure(output, name)
    except BenchError as error:
        raise BenchError(f"{top}: {error}") from error


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "controller").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        figures = {name: simulate(name, workdir) for name in BENCHES}
    except BenchError as error:
        print(f"controller: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {(after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
