"""Trim span and steps, and the code-0 lead over the one-bit miss, from a trim bench run."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from centam.measure import MeasureError, first_crossing, read_wrdata, trim_steps, trip_point  # noqa: E402

CODES = 16
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"

# code-0 settled search (clk rises at 12 ns) and the restore after it
SEARCH = (12e-9, 17e-9)
RESTORE = (17e-9, 22e-9)


def read_figures(log, pattern):
    """The "name = number" lines of the deck's output whose name matches pattern, each printed once."""
    figures = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or not re.fullmatch(pattern, match.group(1)):
            continue
        name, text = match.groups()
        if name in figures:
            raise MeasureError(f"{name} is printed twice")
        if not re.fullmatch(NUMBER, text):
            raise MeasureError(f"{name} is not a number: {text!r}")
        figures[name] = float(text)
    return figures


def per_code(figures, pattern):
    values = []
    for code in range(CODES):
        name = pattern.format(code)
        if name not in figures:
            raise MeasureError(f"{name} is missing")
        values.append(figures[name])
    return values


def passing_code(hits):
    """First code at which word 0's one-bit miss reads as a miss (flag 0), or CODES if none does.

    Every flag is checked, including those after the pass."""
    bad = [code for code, hit in enumerate(hits) if hit not in (0.0, 1.0)]
    if bad:
        raise MeasureError(f"flags at codes {bad} are neither 0 nor 1: {hits}")
    return next((code for code, hit in enumerate(hits) if hit == 0.0), CODES)


def replica_figures(log):
    """Span, steps and passing code from the deck's printed delays and flags."""
    figures = read_figures(log, r"(delay_first|delay_settled|hit_settled)_c\d+(_ps)?")
    settled = per_code(figures, "delay_settled_c{}_ps")
    first = per_code(figures, "delay_first_c{}_ps")
    hits = per_code(figures, "hit_settled_c{}")
    code = passing_code(hits)
    steps = trim_steps(settled)
    steps_first = trim_steps(first)
    return {
        "span_ps": steps["span"],
        "step_min_ps": steps["step_min"],
        "step_max_ps": steps["step_max"],
        "span_first_ps": steps_first["span"],
        "step_min_first_ps": steps_first["step_min"],
        "step_max_first_ps": steps_first["step_max"],
        "first_settled_diff_max_ps": max(abs(a - b) for a, b in zip(first, settled)),
        "passing_code": code,
        "code0_fails": int(code != 0),
    }


def transient_cpu(log):
    """The transient's CPU seconds from the deck's rusage line."""
    times = re.findall(r"^Transient analysis time = " + NUMBER + r"\s*$", log, re.MULTILINE)
    if len(times) != 1:
        raise MeasureError(f"{len(times)} 'Transient analysis time' lines, expected 1")
    return float(times[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise MeasureError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(vdd)
    try:
        log = (Path(folder) / "run.log").read_text()
    except OSError as error:
        raise MeasureError(f"cannot read run.log: {error}") from error

    figures = replica_figures(log)

    # one-bit miss against se at code 0
    waves = read_wrdata(Path(folder) / "miss_c0.txt", ["v(sl15)", "v(se)", "v(ml0)", "v(xlatch0.sense)"])
    t = waves[next(iter(waves))]
    ml = waves["v(ml0)"]
    trip = trip_point(t, ml, waves["v(xlatch0.sense)"], vdd, SEARCH, RESTORE)
    t_sl = first_crossing(t, waves["v(sl15)"], vdd / 2, "rise", after=SEARCH[0], before=SEARCH[1])
    t_se = first_crossing(t, waves["v(se)"], vdd / 2, "rise", after=SEARCH[0], before=SEARCH[1])
    t_miss = first_crossing(t, ml, trip, "fall", after=SEARCH[0], before=SEARCH[1])

    for name in ("span_ps", "step_min_ps", "step_max_ps", "span_first_ps", "step_min_first_ps",
                 "step_max_first_ps", "first_settled_diff_max_ps"):
        print(f"{name} = {figures[name]:.1f}")
    print(f"passing_code = {figures['passing_code']}")
    print(f"code0_fails = {figures['code0_fails']}")
    print(f"miss_trip_mv = {1e3 * trip:.1f}")
    print(f"miss_cross_ps = {1e12 * (t_miss - t_sl):.1f}")
    # se after the miss's trip crossing at code 0; the flag still reads a hit while this is below
    # the latch's capture time, which is why the passing code comes from the flags
    print(f"code0_se_after_cross_ps = {1e12 * (t_se - t_miss):.1f}")
    print(f"cpu_s = {transient_cpu(log):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError, KeyError) as error:
        print(f"trim_post: {error}", file=sys.stderr)
        sys.exit(1)
