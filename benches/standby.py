#!/usr/bin/env python3
"""standby bench: supply current with the clock stopped low, awake and in sleep, then a wake and a search."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from centam.harness import (Cycle, Run, PERIOD, FIRST_EDGE, SLEEP_DELAY, WAKE_OUTPUTS, WORDS, bench, corner,
                            expected_outputs, hits, log, outputs, report, simulate, trim_words)
from centam import measure

AVERAGE_NS = 20
AWAKE_CYCLES = 4      # clock stopped low, awake
SLEEP_CYCLES = 8      # clock stopped low, asleep: vddp and the matchlines empty within the first half
WAKE_CYCLES = 0       # whole cycles between sleep falling and the next edge, beyond the 2.5 ns of its own
# the code only sets which trim switches are on, which moves leakage by far less than the figure;
# code 0 is used so that this bench needs no trim sweep
CODE = 0
# word 3 hits, so that every output has a level to lose in sleep
WORD = 3
# Nothing switches while the clock is stopped, so the step may grow to 2 ns there; the searches still take
# their steps from the error control and the sources' breakpoints.
MAX_STEP_NS = 2.0
# the wake window's ends, and the periphery supply and flag reset for the log
SAVES = ["sleep", "xdut.se", "xdut.vddp", "xdut.frst"]


def sequence(words):
    key = words[WORD]
    cycles = [Cycle("search", key)]
    cycles += [Cycle("idle", clock=False) for _ in range(AWAKE_CYCLES)]
    cycles += [Cycle("idle", clock=False, sleep=True) for _ in range(SLEEP_CYCLES)]
    cycles += [Cycle("idle", clock=False) for _ in range(WAKE_CYCLES)]
    cycles += [Cycle("search", key)]
    # a clear after the wake's search must drop the flags it raised
    cycles += [Cycle("clear")]
    return cycles


def main():
    here = corner()
    words = trim_words()
    cycles = sequence(words)
    run = Run(cycles=cycles, code=CODE, words=words, max_step_ns=MAX_STEP_NS, tail_ns=0, saves=SAVES)
    result = simulate(run, here.folder / "standby")
    time, current = result.wave["time"], -result.wave["vdd#branch"]

    def window_before(cycle):
        end = FIRST_EDGE + (cycle - 1) * PERIOD + SLEEP_DELAY
        return end - AVERAGE_NS * 1e-9, end

    asleep_from = 1 + AWAKE_CYCLES
    awake = measure.mean_over(time, current, window_before(asleep_from))
    sleep = measure.mean_over(time, current, window_before(asleep_from + SLEEP_CYCLES))
    log(f"awake with the clock stopped low: {awake * 1e6:.3f} uA; asleep: {sleep * 1e6:.3f} uA")

    # every output after the first search, low through sleep and wake, right after the search that follows
    # and low again after the clear
    expected = hits(words, words[WORD])
    checks = [(FIRST_EDGE + PERIOD - 0.2e-9, expected, "after the first search")]
    search = len(cycles) - 2
    for k in range(asleep_from, search):
        checks.append((FIRST_EDGE + k * PERIOD + SLEEP_DELAY + 1e-9, 0, f"cycle {k}, {'asleep' if cycles[k].sleep else 'awake'}"))
    checks.append((FIRST_EDGE + (search + 1) * PERIOD - 0.2e-9, expected, "after the search that follows the wake"))
    checks.append((FIRST_EDGE + (search + 2) * PERIOD - 0.2e-9, 0, "after the clear"))
    wrong = 0
    for when, flag_word, what in checks:
        seen = outputs(result, when, here.vdd)
        errors = measure.output_errors(seen, expected_outputs(flag_word))
        wrong += errors
        log(f"{what}: flags {seen[0]:04x}, wake outputs {seen[1]:02x}" + (f", {errors} wrong" if errors else ""))

    # highest output from sleep falling to the first se
    wave = result.wave
    pins = {name: wave[name] for name in [f"match[{i}]" for i in range(WORDS)] + WAKE_OUTPUTS}
    peak, pin, when = measure.wake_peak(time, wave["sleep"], wave["xdut.se"], pins, here.vdd, FIRST_EDGE)
    start, end = measure.wake_window(time, wave["sleep"], wave["xdut.se"], here.vdd, FIRST_EDGE)
    supply_up = measure.first_crossing(time, wave["xdut.vddp"], 0.9 * here.vdd, "rise", after=start)
    reset_off = measure.first_crossing(time, wave["xdut.frst"], here.vdd / 2, "fall", after=start)
    log(f"after sleep falls: vddp at 90 % {(supply_up - start) * 1e9:.3f} ns, "
        f"frst falls {(reset_off - start) * 1e9:.3f} ns, se {(end - start) * 1e9:.3f} ns; "
        f"highest output {pin} at {peak * here.vdd * 1e3:.1f} mV, {(when - start) * 1e9:.3f} ns")

    sleep_falls = FIRST_EDGE + (asleep_from + SLEEP_CYCLES - 1) * PERIOD + SLEEP_DELAY
    wake = FIRST_EDGE + search * PERIOD - sleep_falls
    report("leakage_ua", round(sleep * 1e6, 4))
    report("awake_leakage_ua", round(awake * 1e6, 4))
    report("wrong_outputs", wrong)
    report("wake_peak_pct", round(100 * peak, 2))
    report("wake_ns", round(wake * 1e9, 3))
    report("cpu_s", round(result.cpu_s, 1))


if __name__ == "__main__":
    bench(main)
