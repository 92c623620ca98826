#!/usr/bin/env python3
"""demo: a clear, four writes and six searches (two masked) at typical, every output printed."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from centam.harness import (Cycle, Run, FIRST_EDGE, PERIOD, bench, corner, expected_outputs, log, outputs, report,
                            simulate)
from centam import measure
from centam.modes import expected_flags

# typical's fused code from the search bench, so the demo needs no trim sweep
CODE = 3
WORDS = [0x0000] * 16
A, B, C = 0x3C96, 0xC35A, 0x5AA5
READ_AFTER_EDGE = 7e-9


def sequence():
    return [Cycle("clear"),
            Cycle("write", A, 2), Cycle("write", B, 5), Cycle("write", A, 9), Cycle("write", C, 12),
            Cycle("search", A),                          # words 2 and 9
            Cycle("search", B),
            Cycle("search", C ^ 1 << 4),                 # one-bit miss
            Cycle("search", C ^ 1 << 4, mask=1 << 4),    # the same key with column 4 masked
            Cycle("search", C),
            Cycle("search", A ^ 1 << 15, mask=0x7FFF)]   # column 15 is compared under any mask


def main():
    here = corner()
    cycles = sequence()
    # the run ends once the last cycle's outputs are read
    stop = (len(cycles) - 1) * PERIOD + READ_AFTER_EDGE + 0.1e-9
    run = Run(cycles=cycles, code=CODE, words=WORDS, valid=0xFFFF, reltol="1e-3", max_step_ns=0.5, stop_ns=stop * 1e9)
    result = simulate(run, here.folder / "demo")
    wrong = 0
    log("cycle  operation         flags  hit addr multi   expected")
    for k, (cycle, flags) in enumerate(zip(cycles, expected_flags(cycles, WORDS, 0xFFFF))):
        seen = outputs(result, FIRST_EDGE + k * PERIOD + READ_AFTER_EDGE, here.vdd)
        expected = expected_outputs(flags)
        errors = measure.output_errors(seen, expected)
        wrong += errors
        hit, address, multi = seen[1] & 1, seen[1] >> 1 & 15, seen[1] >> 5
        what = f"{cycle.op} {cycle.din:04x}" + (f"@{cycle.addr}" if cycle.op == "write" else "")
        what += f" m{cycle.mask:04x}" if cycle.mask else ""
        log(f"{k:5d}  {what:<16}  {seen[0]:04x}   {hit}   {address:2d}   {multi}     "
            f"{expected[0]:04x} {measure.wake_outputs(flags)}" + ("" if not errors else f"  {errors} WRONG"))
    report("wrong_outputs", wrong)
    report("cpu_s", round(result.cpu_s, 1))


if __name__ == "__main__":
    bench(main)
