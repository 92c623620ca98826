#!/usr/bin/env python3
"""write bench: two writes that flip every bit of their words, then searches of the new and old words."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from centam.harness import (Cycle, Run, KEY, WORDS, bench, corner, flags, hits, log, report, sample_time, simulate,
                            trimmed_code)
from centam import measure

NEW = {0: 0x3C5A, 9: 0x6B2D}
MASK = 0xFFFF


def main():
    here = corner()
    code, first_pass, sweep_cpu = trimmed_code(here.folder, here.trim_vdd, here.trim_temp, log)

    # every word starts distinct; the two written words start as the complement of their new data
    before = [(KEY + 0x1111 * i) & MASK for i in range(WORDS)]
    for row, word in NEW.items():
        before[row] = word ^ MASK
    after = list(before)
    for row, word in NEW.items():
        after[row] = word

    cycles = [Cycle("write", word, row) for row, word in NEW.items()]
    cycles += [Cycle("search", word) for word in NEW.values()]
    cycles += [Cycle("search", before[row]) for row in NEW]
    run = Run(cycles=cycles, code=code, words=before)
    result = simulate(run, here.folder / "write")

    wrong = 0
    for k, cycle in enumerate(cycles):
        if cycle.op != "search":
            continue
        word = flags(result, sample_time(run, k), here.vdd)
        expected = hits(after, cycle.din)
        wrong += 16 - measure.count_correct([word], [expected])
        log(f"search {k} key {cycle.din:04x}: flags {word:04x}, expected {expected:04x}")

    report("wrong_flags", wrong)
    report("trim_code", code)
    report("passing_code", first_pass)
    report("cpu_s", round(sweep_cpu + result.cpu_s, 1))


if __name__ == "__main__":
    bench(main)
