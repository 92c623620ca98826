#!/usr/bin/env python3
"""function bench: 16 writes over the complement of each word, 32 searches at 100 MHz at the controller's code."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from centam.harness import (Cycle, Run, BITS, KEY, WORDS, PERIOD, FIRST_EDGE, bench, corner, flags, hits, log, report,
                            sample_time, simulate, trimmed_code)
from centam import measure

# stored words, any two at least 3 bits apart; bit 15 takes both values
PATTERN = [0x1e7e, 0x51c9, 0x80a4, 0xf38b, 0x8306, 0xa5ae, 0xdc28, 0xf3f4,
           0x1a46, 0xe255, 0x3929, 0xe512, 0x99dd, 0x9f19, 0x8e7a, 0x6bad]
HOLD_NS = 50


def held():
    """The core starts at the complement of the pattern, so every write flips all 16 bits of its word."""
    return [word ^ ((1 << BITS) - 1) for word in PATTERN]


def sequence():
    cycles = [Cycle("write", PATTERN[i], i) for i in range(WORDS)]
    cycles += [Cycle("search", PATTERN[i]) for i in range(WORDS)]
    cycles += [Cycle("idle"), Cycle("write", PATTERN[3], 3)]
    # one-bit misses of word i in bit i, so every column misses once
    cycles += [Cycle("search", PATTERN[i] ^ (1 << i)) for i in range(WORDS)]
    return cycles


def main():
    here = corner()
    code, first_pass, sweep_cpu = trimmed_code(here.folder, here.trim_vdd, here.trim_temp, log)
    cycles = sequence()
    # The figures are counts, so reltol 1e-3 and a charge floor of 1e-13 are enough. The step is held to
    # 0.05 ns because longer steps stopped with 'timestep too small' (doc/notes/timestep-too-small.md).
    run = Run(cycles=cycles, code=code, words=held(), clock_high_after=len(cycles) - 1, clock_high_ns=HOLD_NS,
              saves=["xdut.se"], reltol="1e-3", chgtol="1e-13", max_step_ns=0.05)
    result = simulate(run, here.folder / "function")

    correct, hold_errors, last = 0, 0, None
    for k, cycle in enumerate(cycles):
        when = sample_time(run, k)
        if k == len(cycles) - 1:
            when += HOLD_NS * 1e-9
        word = flags(result, when, here.vdd)
        if cycle.op == "search":
            expected = hits(PATTERN, cycle.din)
            correct += measure.count_correct([word], [expected])
            log(f"search {k} key {cycle.din:04x}: flags {word:04x}, expected {expected:04x}"
                + ("" if word == expected else ", WRONG"))
            last = expected
        elif last is not None:
            errors = 16 - measure.count_correct([word], [last])
            hold_errors += errors
            if errors:
                log(f"{cycle.op} cycle {k}: flags {word:04x}, held {last:04x} expected")

    # clock held high after the last search: flags must not move
    for fraction in (0.2, 0.6, 0.98):
        when = FIRST_EDGE + (len(cycles) - 1) * PERIOD + PERIOD / 2 + fraction * HOLD_NS * 1e-9
        word = flags(result, when, here.vdd)
        hold_errors += 16 - measure.count_correct([word], [last])

    report("correct_flags", correct)
    report("hold_errors", hold_errors)
    report("trim_code", code)
    report("passing_code", first_pass)
    report("cpu_s", round(sweep_cpu + result.cpu_s, 1))


if __name__ == "__main__":
    bench(main)
