#!/usr/bin/env python3
"""function bench: 16 writes over the complement of each word, 32 searches at 100 MHz at the controller's code."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from centam.harness import (Cycle, Run, BITS, KEY, WORDS, PERIOD, FIRST_EDGE, alongside, bench, corner, flags, hits,
                            log, report, sample_time, simulate, trimmed_code)
from centam import measure

# stored words, any two at least 3 bits apart; bit 15 takes both values
PATTERN = [0x1e7e, 0x51c9, 0x80a4, 0xf38b, 0x8306, 0xa5ae, 0xdc28, 0xf3f4,
           0x1a46, 0xe255, 0x3929, 0xe512, 0x99dd, 0x9f19, 0x8e7a, 0x6bad]
HOLD_NS = 50


def held():
    """The core starts at the complement of the pattern, so every write flips all 16 bits of its word."""
    return [word ^ ((1 << BITS) - 1) for word in PATTERN]


def first_half():
    """The 16 writes over the complement, then a search for every word."""
    cycles = [Cycle("write", PATTERN[i], i) for i in range(WORDS)]
    cycles += [Cycle("search", PATTERN[i]) for i in range(WORDS)]
    return cycles


def second_half():
    """From the written words: the last search again, an idle cycle and a rewrite under held flags, then
    one-bit misses of word i in bit i, so every column misses once."""
    cycles = [Cycle("search", PATTERN[WORDS - 1]), Cycle("idle"), Cycle("write", PATTERN[3], 3)]
    cycles += [Cycle("search", PATTERN[i] ^ (1 << i)) for i in range(WORDS)]
    return cycles


def check(run, result, vdd, label, hold_ns=0.0, counted_from=0):
    """Correct flags of the searches from cycle counted_from on, and flag bits that moved in the cycles
    after a search, with the clock held high for hold_ns after the last cycle. A wrong search before
    counted_from counts as a hold error, since the cycles after it are judged against it."""
    cycles = run.cycles
    correct, hold_errors, last = 0, 0, None
    for k, cycle in enumerate(cycles):
        when = sample_time(run, k)
        if k == len(cycles) - 1:
            when += hold_ns * 1e-9
        word = flags(result, when, vdd)
        if cycle.op == "search":
            expected = hits(PATTERN, cycle.din)
            right = measure.count_correct([word], [expected])
            if k >= counted_from:
                correct += right
            else:
                hold_errors += 16 - right
            log(f"{label} search {k} key {cycle.din:04x}: flags {word:04x}, expected {expected:04x}"
                + ("" if word == expected else ", WRONG"))
            last = expected
        elif last is not None:
            errors = 16 - measure.count_correct([word], [last])
            hold_errors += errors
            if errors:
                log(f"{label} {cycle.op} cycle {k}: flags {word:04x}, held {last:04x} expected")

    # clock held high after the last search: flags must not move
    if hold_ns:
        for fraction in (0.2, 0.6, 0.98):
            when = FIRST_EDGE + (len(cycles) - 1) * PERIOD + PERIOD / 2 + fraction * hold_ns * 1e-9
            word = flags(result, when, vdd)
            hold_errors += 16 - measure.count_correct([word], [last])
    return correct, hold_errors


def main():
    here = corner()
    code, first_pass, sweep_cpu = trimmed_code(here.folder, here.trim_vdd, here.trim_temp, log)

    # The two halves run side by side, each in its own ngspice, so that the bench takes about half the
    # wall time of one long run under CI's load; the second starts from the written words and repeats
    # the first half's last search, so that the idle cycle and the rewrite are checked under held flags.
    # The figures are counts, so reltol 1e-3 and a charge floor of 1e-13 are enough. The step is held to
    # 0.05 ns because longer steps stopped with 'timestep too small' (doc/notes/timestep-too-small.md).
    settings = dict(code=code, saves=["xdut.se"], reltol="1e-3", chgtol="1e-13", max_step_ns=0.05)
    first = Run(cycles=first_half(), words=held(), **settings)
    second_cycles = second_half()
    second = Run(cycles=second_cycles, words=list(PATTERN), clock_high_after=len(second_cycles) - 1,
                 clock_high_ns=HOLD_NS, **settings)
    later = alongside(simulate, second, here.folder / "function_second")
    result = simulate(first, here.folder / "function")
    second_result = later.result()

    correct, hold_errors = check(first, result, here.vdd, "first half")
    more, more_hold = check(second, second_result, here.vdd, "second half", HOLD_NS, counted_from=1)
    report("correct_flags", correct + more)
    report("hold_errors", hold_errors + more_hold)
    report("trim_code", code)
    report("passing_code", first_pass)
    report("cpu_s", round(sweep_cpu + result.cpu_s + second_result.cpu_s, 1))


if __name__ == "__main__":
    bench(main)
