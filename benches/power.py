#!/usr/bin/env python3
"""power bench: all words missing, search data inverting every cycle, 100 M searches per second."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from centam.harness import (Cycle, Run, KEY, PERIOD, bench, corner, flags, log, report, sample_time, simulate,
                            trimmed_code, trim_words)
from centam import measure

SEARCHES = 12
SETTLE = 2     # cycles left out before averaging


def main():
    here = corner()
    code, first_pass, sweep_cpu = trimmed_code(here.folder, here.trim_vdd, here.trim_temp, log)
    words = trim_words()   # each misses KEY by one bit and its complement by fifteen
    cycles = [Cycle("search", KEY if k % 2 == 0 else KEY ^ 0xFFFF) for k in range(SEARCHES)]
    run = Run(cycles=cycles, code=code, words=words, reltol="1e-3")
    result = simulate(run, here.folder / "power")
    for k in range(SEARCHES):
        word = flags(result, sample_time(run, k), here.vdd)
        if word != 0:
            raise measure.MeasureError(f"search {k}: flags {word:04x}, all words should miss")

    # average over whole cycles after the first SETTLE searches
    window = (run.edges()[SETTLE], run.edges()[-1] + PERIOD)
    power = measure.mean_over(result.wave["time"], -result.wave["vdd#branch"], window) * here.vdd
    report("supply_power_mw", round(power * 1e3, 4))
    report("trim_code", code)
    report("cpu_s", round(sweep_cpu + result.cpu_s, 1))


if __name__ == "__main__":
    bench(main)
