#!/usr/bin/env python3
"""standby bench: supply current with the clock stopped low after a search."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from centam.harness import Cycle, Run, KEY, PERIOD, bench, corner, log, report, simulate, trim_words
from centam import measure

STOPPED_NS = 40
AVERAGE_NS = 20
# the code only sets which trim switches are on, which moves leakage by far less than the figure;
# code 0 is used so that this bench needs no trim sweep
CODE = 0


def main():
    here = corner()
    run = Run(cycles=[Cycle("search", KEY)], code=CODE, words=trim_words(), tail_ns=STOPPED_NS)
    result = simulate(run, here.folder / "standby")
    time, current = result.wave["time"], -result.wave["vdd#branch"]
    window = (time[-1] - AVERAGE_NS * 1e-9, time[-1])
    leakage = measure.mean_over(time, current, window)
    log(f"current at the window's ends: {measure.value_at(time, current, window[0]) * 1e6:.3f} uA, "
        f"{current[-1] * 1e6:.3f} uA")
    report("leakage_ua", round(leakage * 1e6, 4))
    report("cpu_s", round(result.cpu_s, 1))


if __name__ == "__main__":
    bench(main)
