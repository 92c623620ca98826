#!/usr/bin/env python3
"""write bench: writes that flip every bit of their words, then every cell's state in the extracted core."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from centam.harness import (Cycle, Run, BITS, KEY, WORDS, bench, corner, log, report, sample_time, simulate,
                            state_node)
from centam import measure

MASK = (1 << BITS) - 1

# Rows at both ends of the bit lines and two between. Every column is written 0 and 1 twice, and
# each write drives the bit lines opposite to the one before.
WRITES = [(0, 0x0000), (15, 0xFFFF), (5, 0x3C5A), (10, 0xC3A5)]
WORD_LINE = "xdut.wl[{}]"


def plan():
    """Held words, written words and cycles. A written row starts at the complement of its new word, and
    the cells are read at the end of the last write cycle."""
    before = [(KEY + 0x1111 * row) & MASK for row in range(WORDS)]
    after = list(before)
    for row, word in WRITES:
        before[row] = word ^ MASK
        after[row] = word
    cycles = [Cycle("write", word, row) for row, word in WRITES]
    return before, after, cycles


def flip_timing(result, run, vdd):
    """Slowest flip after its word line rises, and the least time left in a word-line pulse after a flip."""
    wave = result.wave
    t = wave["time"]
    slowest, least_left = 0.0, None
    for k, (row, word) in enumerate(WRITES):
        edge = run.edges()[k]
        line = wave[WORD_LINE.format(row)]
        rise = measure.first_crossing(t, line, vdd / 2, "rise", after=edge)
        fall = measure.first_crossing(t, line, vdd / 2, "fall", after=rise)
        last = max(measure.flip_time(t, wave[state_node(row, col, "q")], wave[state_node(row, col, "qb")],
                                     (word >> col) & 1, vdd, after=rise)
                   for col in range(BITS))
        log(f"write row {row} word {word:04x}: word line {(fall - rise) * 1e12:.1f} ps, "
            f"last flip {(last - rise) * 1e12:.1f} ps after it rose")
        slowest = max(slowest, last - rise)
        least_left = fall - last if least_left is None else min(least_left, fall - last)
    return slowest, least_left


def main():
    here = corner()
    before, after, cycles = plan()

    # Nothing is searched, so code 0 stands and no trim sweep is run. The figures are counts and a
    # flip time of about 100 ps, so reltol 1e-3 is enough.
    saves = [state_node(row, col, name) for row in range(WORDS) for col in range(BITS) for name in ("q", "qb")]
    saves += [WORD_LINE.format(row) for row, _ in WRITES]
    run = Run(cycles=cycles, code=0, words=before, saves=saves, reltol="1e-3")
    result = simulate(run, here.folder / "write")

    t = result.wave["time"]
    when = sample_time(run, len(cycles) - 1)
    wrong = measure.wrong_cells(t, measure.cell_states(result.wave, state_node), after, when, here.vdd)
    for row, col in wrong:
        log(f"cell row {row} column {col}: expected {(after[row] >> col) & 1}, "
            f"q {measure.value_at(t, result.wave[state_node(row, col, 'q')], when):.3f} V, "
            f"qb {measure.value_at(t, result.wave[state_node(row, col, 'qb')], when):.3f} V")
    report("wrong_bits", len(wrong))

    if wrong:
        log("flip timing is left out because a cell did not take its new value")
    else:
        slowest, least_left = flip_timing(result, run, here.vdd)
        report("flip_ps", round(slowest * 1e12, 1))
        report("flip_slack_ps", round(least_left * 1e12, 1))
    report("cpu_s", round(result.cpu_s, 1))


if __name__ == "__main__":
    bench(main)
