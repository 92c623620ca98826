"""Delays from se rising to each match flag and wake output from a hit path bench run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from centam.measure import MeasureError, crossings, flag_word, read_wrdata  # noqa: E402
from benches.hit_encoder_post import settle  # noqa: E402

FIRST = 1e-9
PERIOD = 4e-9
SETTLE = 3e-9
FLAGS = [f"v(match{index})" for index in range(16)]
OUTPUTS = ["v(hit)", "v(addr0)", "v(addr1)", "v(addr2)", "v(addr3)", "v(multi)"]
WAKE = ["hit", "hit_addr0", "hit_addr1", "hit_addr2", "hit_addr3", "multi"]
NAMES = [f"match{index}" for index in range(16)] + WAKE


def expected(word):
    """The sixteen flags, then hit, the four bits of the lowest set flag (0 when none) and multi."""
    lowest = (word & -word).bit_length() - 1 if word else 0
    wake = [int(word != 0)] + [(lowest >> bit) & 1 for bit in range(4)] + [int(bin(word).count("1") > 1)]
    return [(word >> bit) & 1 for bit in range(16)] + wake


def path_events(t, se, waves, vdd, first=FIRST, period=PERIOD):
    """Each event's flag words, wrong outputs and delays from se rising to each output's last
    crossing before se falls. Event 0 only clears the flags and is not timed."""
    if len(waves) != len(NAMES):
        raise MeasureError(f"{len(waves)} outputs, expected {len(NAMES)}")
    count = int(round((t[-1] - first) / period))
    if count < 2:
        raise MeasureError(f"the record ({t[-1]:.4g} s) holds no timed event")
    half = vdd / 2
    rises = crossings(t, se, half, "rise")
    events = []
    for index in range(count):
        start = first + index * period
        edges = rises[(rises >= start) & (rises < start + period)]
        if len(edges) != 1:
            raise MeasureError(f"event {index}: {len(edges)} se rising edges")
        reference = edges[0]
        end = start + SETTLE
        after = flag_word(t, waves[:16], end, vdd)
        if index == 0:
            events.append({"before": None, "after": after, "wrong": [], "delays": {}})
            continue
        before = events[-1]["after"]
        wrong, delays = settle(t, NAMES, waves, expected(before), expected(after), reference, end, reference, vdd)
        events.append({"before": before, "after": after, "wrong": wrong, "delays": delays})
    return events


def worst_delays(events):
    """Each output's worst delay, None when no event moves it."""
    worst = {name: None for name in NAMES}
    where = {name: None for name in NAMES}
    for index, event in enumerate(events):
        for name, delay in event["delays"].items():
            if worst[name] is None or delay > worst[name]:
                worst[name], where[name] = delay, index
    return worst, where


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR must be set")
    waves = read_wrdata(Path(folder) / "hit_path.txt", ["v(vdd)", "v(se)"] + FLAGS + OUTPUTS)
    t = waves[next(iter(waves))]
    vdd = float(waves["v(vdd)"][0])
    events = path_events(t, waves["v(se)"], [waves[name] for name in FLAGS + OUTPUTS], vdd)
    worst, where = worst_delays(events)
    missing = [name for name in NAMES if worst[name] is None]
    if missing:
        raise MeasureError(f"no event moves {', '.join(missing)}")

    for name in NAMES:
        event = events[where[name]]
        print(f"{name}_delay_ps = {1e12 * worst[name]:.1f}  (event {where[name]}, "
              f"{event['before']:04x} to {event['after']:04x})")
    print(f"flag_delay_ps = {1e12 * max(worst[name] for name in NAMES[:16]):.1f}")
    print(f"wake_delay_ps = {1e12 * max(worst[name] for name in WAKE):.1f}")
    print(f"encode_errors = {sum(len(event['wrong']) for event in events)}")
    print(f"encode_events = {len(events) - 1}")
    for number, event in enumerate(events):
        if event["wrong"]:
            print(f"event {number}, flags {event['before']:04x} to {event['after']:04x}: "
                  f"wrong {', '.join(event['wrong'])}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError, KeyError) as error:
        print(f"hit_path_post: {error}", file=sys.stderr)
        sys.exit(1)
