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


def passing_code(delays, crossing):
    """First code whose se comes after the crossing (both in ps from sl), or CODES if none does."""
    for code, delay in enumerate(delays):
        if delay > crossing:
            return code
    return CODES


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

    # replica delays
    figures = read_figures(log, r"(delay_first|delay_settled|hit_settled)_c\d+(_ps)?")
    settled = per_code(figures, "delay_settled_c{}_ps")
    first = per_code(figures, "delay_first_c{}_ps")
    hits = per_code(figures, "hit_settled_c{}")
    if any(hit not in (0.0, 1.0) for hit in hits):
        raise MeasureError(f"a flag is neither 0 nor 1: {hits}")
    steps = trim_steps(settled)
    steps_first = trim_steps(first)

    # one-bit miss against se at code 0
    waves = read_wrdata(Path(folder) / "miss_c0.txt", ["v(sl15)", "v(se)", "v(ml0)", "v(xlatch0.sense)"])
    t = waves[next(iter(waves))]
    ml = waves["v(ml0)"]
    trip = trip_point(t, ml, waves["v(xlatch0.sense)"], vdd, SEARCH, RESTORE)
    t_sl = first_crossing(t, waves["v(sl15)"], vdd / 2, "rise", after=SEARCH[0], before=SEARCH[1])
    t_se = first_crossing(t, waves["v(se)"], vdd / 2, "rise", after=SEARCH[0], before=SEARCH[1])
    t_miss = first_crossing(t, ml, trip, "fall", after=SEARCH[0], before=SEARCH[1])
    crossing = 1e12 * (t_miss - t_sl)
    flagged = [code for code in range(CODES) if hits[code] == 0.0]

    print(f"span_ps = {steps['span']:.1f}")
    print(f"step_min_ps = {steps['step_min']:.1f}")
    print(f"step_max_ps = {steps['step_max']:.1f}")
    print(f"span_first_ps = {steps_first['span']:.1f}")
    print(f"step_min_first_ps = {steps_first['step_min']:.1f}")
    print(f"step_max_first_ps = {steps_first['step_max']:.1f}")
    print(f"first_settled_diff_max_ps = {max(abs(a - b) for a, b in zip(first, settled)):.1f}")
    print(f"miss_trip_mv = {1e3 * trip:.1f}")
    print(f"miss_cross_ps = {crossing:.1f}")
    print(f"code0_lead_ps = {1e12 * (t_miss - t_se):.1f}")
    print(f"passing_code_est = {passing_code(settled, crossing)}")
    print(f"passing_code_flag = {flagged[0] if flagged else CODES}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError, KeyError) as error:
        print(f"trim_post: {error}", file=sys.stderr)
        sys.exit(1)
