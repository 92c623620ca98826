#!/usr/bin/env python3
"""modes bench: clear, valid bits, masked searches, several matches and, at ss, a sleep and wake, with every
output checked after every cycle."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from centam.harness import (Cycle, Run, FIRST_EDGE, PERIOD, SLEEP_DELAY, WAKE_OUTPUTS, WORDS, bench, corner,
                            expected_outputs, log, outputs, report, simulate, trimmed_code)
from centam import measure
from centam.modes import expected_flags

A, B = 0x3C96, 0xC35A
# stored words and valid bits at power-up: the words are anything, and valid bits that were set must go at
# the clear
POWER_UP_WORDS = [(0x1111 * row) ^ 0x5A5A for row in range(16)]
POWER_UP_VALID = 0xB6D9
SLEEP_CORNERS = ("ss",)
SLEEP_CYCLES = 2
# outputs are read in each cycle's low phase, before sleep may move
READ_AFTER_EDGE = SLEEP_DELAY - 0.5e-9
# the wake window's ends, and the periphery supply and flag reset for the log
WAKE_SAVES = ["sleep", "xdut.se", "xdut.vddp", "xdut.frst"]


def sequence(with_sleep):
    cycles = [Cycle("clear"),
              Cycle("write", A, 2), Cycle("write", B, 5), Cycle("write", A, 9),
              Cycle("search", A),                            # words 2 and 9: multi
              Cycle("search", B),
              Cycle("clear"),                                # flags drop at the clear
              Cycle("idle"),
              Cycle("write", B, 5),                          # no flag may rise at the write
              Cycle("search", B),
              Cycle("search", A),                            # 2 and 9 were cleared and read as empty
              Cycle("search", B ^ 1 << 3, mask=1 << 3),      # a one-bit miss masked into a hit
              Cycle("search", B ^ 1 << 7, mask=1 << 3),      # the same mask leaves column 7 compared
              Cycle("search", B ^ 0x7FFF, mask=0x7FFF)]      # only column 15 compared
    if with_sleep:
        cycles += [Cycle("idle", clock=False, sleep=True) for _ in range(SLEEP_CYCLES)]
        cycles += [Cycle("idle", clock=False), Cycle("search", B)]
    return cycles


def main():
    here = corner()
    code, first_pass, sweep_cpu = trimmed_code(here.folder, here.trim_vdd, here.trim_temp, log)
    with_sleep = here.name in SLEEP_CORNERS
    cycles = sequence(with_sleep)
    # Counts only, so reltol 1e-3 is enough, and without the sleep a charge floor of 1e-13 as well; the
    # wake peak is a level, so the run with the sleep keeps the default floor. The step is held to 0.05 ns
    # because longer steps stopped with 'timestep too small' (doc/notes/timestep-too-small.md).
    run = Run(cycles=cycles, code=code, words=POWER_UP_WORDS, valid=POWER_UP_VALID, reltol="1e-3",
              chgtol=None if with_sleep else "1e-13", max_step_ns=0.05, saves=WAKE_SAVES if with_sleep else [])
    result = simulate(run, here.folder / "modes")

    wrong = 0
    for k, (cycle, flags) in enumerate(zip(cycles, expected_flags(cycles, POWER_UP_WORDS, POWER_UP_VALID))):
        when = FIRST_EDGE + k * PERIOD + READ_AFTER_EDGE
        seen = outputs(result, when, here.vdd)
        expected = expected_outputs(flags)
        errors = measure.output_errors(seen, expected)
        wrong += errors
        what = f"{cycle.op} {cycle.din:04x}" + (f" mask {cycle.mask:04x}" if cycle.mask else "")
        what += " asleep" if cycle.sleep else ""
        log(f"cycle {k} {what}: flags {seen[0]:04x}, wake outputs {seen[1]:02x}"
            + (f", expected {expected[0]:04x} {expected[1]:02x}, {errors} wrong" if errors else ""))

    # highest output from sleep falling to the first se
    if with_sleep:
        wave = result.wave
        time = wave["time"]
        pins = {name: wave[name] for name in [f"match[{i}]" for i in range(WORDS)] + WAKE_OUTPUTS}
        peak, pin, when = measure.wake_peak(time, wave["sleep"], wave["xdut.se"], pins, here.vdd, FIRST_EDGE)
        start, end = measure.wake_window(time, wave["sleep"], wave["xdut.se"], here.vdd, FIRST_EDGE)
        supply_up = measure.first_crossing(time, wave["xdut.vddp"], 0.9 * here.vdd, "rise", after=start)
        reset_off = measure.first_crossing(time, wave["xdut.frst"], here.vdd / 2, "fall", after=start)
        log(f"after sleep falls: vddp at 90 % {(supply_up - start) * 1e9:.3f} ns, "
            f"frst falls {(reset_off - start) * 1e9:.3f} ns, se {(end - start) * 1e9:.3f} ns; "
            f"highest output {pin} at {peak * here.vdd * 1e3:.1f} mV, {(when - start) * 1e9:.3f} ns")

    report("wrong_outputs", wrong)
    if with_sleep:
        report("wake_peak_pct", round(100 * peak, 2))
    report("checked_outputs", len(cycles) * 22)
    report("trim_code", code)
    report("passing_code", first_pass)
    report("cpu_s", round(sweep_cpu + result.cpu_s, 1))


if __name__ == "__main__":
    bench(main)
