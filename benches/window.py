#!/usr/bin/env python3
"""window bench: the search bench's searches at the highest code the trim controller can fuse, timing the flags
and the wake outputs."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from centam.harness import Run, bench, corner, report, simulate, trim_words
from centam import replay
from benches.search import sequence, timed_searches

GUARD = 3


def main():
    here = corner()
    # a die whose first pass sits at the window's top is fused there plus the guard
    code = replay.max_pass() + GUARD
    words = trim_words()
    cycles = sequence(words)
    # the search bench's tolerance
    run = Run(cycles=cycles, code=code, words=words, reltol="1e-3")
    result = simulate(run, here.folder / "window")
    flag_times, wake_times = timed_searches(result, run, words, here.vdd, f" at code {code}")
    worst_flags, worst_wake = max(flag_times) * 1e-9, max(wake_times) * 1e-9

    report("search_time_ns", round(max(worst_flags, worst_wake) * 1e9, 4))
    report("flags_ns", round(worst_flags * 1e9, 4))
    report("wake_ns", round(worst_wake * 1e9, 4))
    report("code", code)
    report("cpu_s", round(result.cpu_s, 1))


if __name__ == "__main__":
    bench(main)
