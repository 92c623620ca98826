#!/usr/bin/env python3
"""window bench: the search bench's searches at the highest code the trim controller can fuse, timing the flags
and the wake outputs."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from centam.harness import (PERIOD, WAKE_OUTPUTS, WORDS, Run, bench, corner, expected_outputs, hits, log, outputs,
                            report, sample_time, simulate, trim_words)
from centam import measure, replay
from benches.search import sequence

GUARD = 3


def main():
    here = corner()
    # a die whose first pass sits at the window's top is fused there plus the guard
    code = replay.max_pass() + GUARD
    words = trim_words()
    cycles = sequence(words)
    run = Run(cycles=cycles, code=code, words=words, reltol="1e-3", max_step_ns=0.1)
    result = simulate(run, here.folder / "window")
    wave = result.wave
    time = wave["time"]
    flag_waves = [wave[f"match[{i}]"] for i in range(WORDS)]
    wake_waves = [wave[pin] for pin in WAKE_OUTPUTS]

    worst_flags, worst_wake = 0.0, 0.0
    for k, cycle in enumerate(cycles):
        expected = expected_outputs(hits(words, cycle.din))
        seen = outputs(result, sample_time(run, k), here.vdd)
        if seen != expected:
            raise measure.MeasureError(f"search {k} at code {code}: outputs {seen[0]:04x} {seen[1]:02x}, "
                                       f"expected {expected[0]:04x} {expected[1]:02x}")
        if k == 0:
            continue
        edge = run.edges()[k]
        window = (edge - PERIOD / 4, edge + PERIOD * 0.9)
        elapsed = measure.search_time(time, wave["clk"], flag_waves, *window, here.vdd)
        wake = measure.settle_time(time, wave["clk"], wake_waves, *window, here.vdd)
        log(f"search {k} key {cycle.din:04x} at code {code}: flags {elapsed * 1e9:.3f} ns, wake outputs {wake * 1e9:.3f} ns")
        worst_flags, worst_wake = max(worst_flags, elapsed), max(worst_wake, wake)

    report("search_time_ns", round(max(worst_flags, worst_wake) * 1e9, 4))
    report("flags_ns", round(worst_flags * 1e9, 4))
    report("wake_ns", round(worst_wake * 1e9, 4))
    report("code", code)
    report("cpu_s", round(result.cpu_s, 1))


if __name__ == "__main__":
    bench(main)
