#!/usr/bin/env python3
"""sense bench: margins at sense enable and se slack, after trim, with each latch's own trip point."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from centam.harness import (Cycle, Run, KEY, WORDS, PERIOD, bench, corner, flags, hits, log, miss_columns, report,
                            seed, simulate, trimmed_code)
from centam import measure

# Every word holds KEY. The all-match search comes first, so the one-bit misses right after it
# see whatever the matchlines kept from a hit. The two miss columns come from the seed, one where
# KEY has a 1 and one where it has a 0, so the miss searches use one compare stack each and five
# samples cover ten columns.

FLAGS_NS = 4.8


def main():
    here = corner()
    code, first_pass, sweep_cpu = trimmed_code(here.folder, here.trim_vdd, here.trim_temp, log)
    sample = seed()
    columns = miss_columns(sample)
    log(f"seed {sample}: miss columns {columns[0]} (KEY 1) and {columns[1]} (KEY 0)")
    words = [KEY] * WORDS
    cycles = [Cycle("search", KEY)] + [Cycle("search", KEY ^ (1 << bit)) for bit in columns]
    saves = ["xdut.se"] + [f"xdut.ml[{i}]" for i in range(WORDS)] + [f"xdut.xsa[{i}].sense" for i in range(WORDS)]
    # the run ends in the last search's high phase: its flags are valid well before the clock falls
    stop_ns = (len(cycles) - 1) * PERIOD * 1e9 + FLAGS_NS
    # reltol 3e-4 moved no sense row's figure by more than 0.4 %, and no sample's by 1 %, against 2e-4
    # (doc/notes/verification-cost.md); the trim sweep keeps the header's 1e-4, because its code-0 decision
    # sits close to the capture boundary
    run = Run(cycles=cycles, code=code, words=words, saves=saves, stop_ns=stop_ns, reltol="3e-4")
    result = simulate(run, here.folder / "sense")
    wave = result.wave
    time = wave["time"]
    mls = [wave[f"xdut.ml[{i}]"] for i in range(WORDS)]
    edges = run.edges()

    observed = [flags(result, edge + (FLAGS_NS - 0.2) * 1e-9, here.vdd) for edge in edges]
    expected = [hits(words, cycle.din) for cycle in cycles]
    for k, cycle in enumerate(cycles):
        if observed[k] != expected[k]:
            log(f"search {k} key {cycle.din:04x}: flags {observed[k]:04x}, expected {expected[k]:04x}")
    wrong = WORDS * len(cycles) - measure.count_correct(observed, expected)

    # trip points from the first miss search: ml falls in evaluate and rises in restore
    fall = (edges[1], edges[1] + PERIOD / 2)
    rise = (edges[1] + PERIOD / 2, edges[2])
    trips = [measure.trip_point(time, mls[i], wave[f"xdut.xsa[{i}].sense"], here.vdd, fall, rise)
             for i in range(WORDS)]
    log("trip points (mV): " + " ".join(f"{trip * 1e3:.0f}" for trip in trips))

    match = measure.sense_margins(time, mls, trips, wave["xdut.se"], [True] * WORDS, edges[0], here.vdd)
    misses = [measure.sense_margins(time, mls, trips, wave["xdut.se"], [False] * WORDS, edges[k], here.vdd)
              for k in (1, 2)]
    miss_margin = min(item["miss_margin_mv"] for item in misses)
    slack = min(item["se_slack_ps"] for item in misses)
    log(f"worst match word {match['match_worst']}, miss words {[item['miss_worst'] for item in misses]}, "
        f"slack words {[item['slack_worst'] for item in misses]}")

    report("wrong_flags", wrong)
    report("match_margin_mv", round(match["match_margin_mv"], 1))
    report("miss_margin_mv", round(miss_margin, 1))
    report("se_slack_ps", round(slack, 1))
    report("trip_min_mv", round(min(trips) * 1e3, 1))
    report("trip_max_mv", round(max(trips) * 1e3, 1))
    report("trim_code", code)
    report("passing_code", first_pass)
    report("cpu_s", round(sweep_cpu + result.cpu_s, 1))


if __name__ == "__main__":
    bench(main)
