"""Hit encoder delays and settled outputs from a hit encoder bench run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from centam.measure import MeasureError, crossings, flag_word, logic_level, read_wrdata, value_at  # noqa: E402

FIRST = 1e-9
PERIOD = 2e-9
FLAGS = [f"v(flag{index})" for index in range(16)]
OUTPUTS = ["v(hit)", "v(addr0)", "v(addr1)", "v(addr2)", "v(addr3)", "v(multi)"]
NAMES = ["hit", "hit_addr0", "hit_addr1", "hit_addr2", "hit_addr3", "multi"]

# Levels are sampled this long before each event ends, clear of the next event's source edge.
GUARD = 10e-12


def expected(word):
    """hit, the four bits of the lowest set flag (0 when none) and multi, in OUTPUTS order."""
    lowest = (word & -word).bit_length() - 1 if word else 0
    return [int(word != 0)] + [(lowest >> bit) & 1 for bit in range(4)] + [int(bin(word).count("1") > 1)]


def encoder_events(t, flags, outputs, vdd, first=FIRST, period=PERIOD):
    """Each event's flag words, wrong outputs and delays from its earliest flag crossing to each
    output's last crossing in the event. An output with no crossing has no delay."""
    if len(outputs) != len(NAMES):
        raise MeasureError(f"{len(outputs)} outputs, expected {len(NAMES)}")
    count = int(round((t[-1] - first) / period))
    if count < 1 or first + count * period > t[-1] + period / 100:
        raise MeasureError(f"the record ({t[-1]:.4g} s) holds no whole event")
    half = vdd / 2
    events = []
    for index in range(count):
        start = first + index * period
        end = start + period - GUARD
        before = flag_word(t, flags, start, vdd)
        after = flag_word(t, flags, end, vdd)
        if before == after:
            raise MeasureError(f"event {index} changes no flag")

        # earliest crossing of a flag that changes
        edges = []
        for bit in range(16):
            if (before ^ after) >> bit & 1:
                times = crossings(t, flags[bit], half, "rise" if after >> bit & 1 else "fall")
                times = times[(times >= start) & (times <= end)]
                if len(times) == 0:
                    raise MeasureError(f"event {index}: flag {bit} does not cross {half:.3g} V")
                edges.append(times[0])
        reference = min(edges)

        wrong, delays = settle(t, NAMES, outputs, expected(before), expected(after), start, end, reference, vdd)
        events.append({"before": before, "after": after, "wrong": wrong, "delays": delays})
    return events


def settle(t, names, waves, olds, news, start, end, reference, vdd):
    """Outputs at a wrong level at end, or that should have moved and did not, and each moving output's
    last half-supply crossing between start and end, from reference."""
    half = vdd / 2
    wrong, delays = [], {}
    for name, wave, old, new in zip(names, waves, olds, news):
        if logic_level(value_at(t, wave, end), vdd) != new:
            wrong.append(name)
        times = [crossings(t, wave, half, edge) for edge in ("rise", "fall")]
        times = [time for group in times for time in group if start <= time <= end]
        if times:
            delays[name] = max(times) - reference
        elif old != new and name not in wrong:
            wrong.append(name)
    return wrong, delays


def worst_delays(events):
    """Each output's worst delay and the worst of all, with the event and output that set it."""
    worst = {name: None for name in NAMES}
    where = None
    overall = None
    for index, event in enumerate(events):
        for name, delay in event["delays"].items():
            if worst[name] is None or delay > worst[name]:
                worst[name] = delay
            if overall is None or delay > overall:
                overall, where = delay, (index, name)
    missing = [name for name, delay in worst.items() if delay is None]
    if missing:
        raise MeasureError(f"no event moves {', '.join(missing)}")
    return worst, overall, where


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR must be set")
    waves = read_wrdata(Path(folder) / "hit_encoder.txt", ["v(vdd)"] + FLAGS + OUTPUTS)
    t = waves[next(iter(waves))]
    vdd = float(waves["v(vdd)"][0])
    events = encoder_events(t, [waves[name] for name in FLAGS], [waves[name] for name in OUTPUTS], vdd)
    worst, overall, (index, name) = worst_delays(events)

    for output in NAMES:
        print(f"{output}_delay_ps = {1e12 * worst[output]:.1f}")
    print(f"hit_addr_delay_ps = {1e12 * max(worst[f'hit_addr{bit}'] for bit in range(4)):.1f}")
    print(f"encode_delay_ps = {1e12 * overall:.1f}")
    print(f"encode_errors = {sum(len(event['wrong']) for event in events)}")
    print(f"encode_events = {len(events)}")
    event = events[index]
    print(f"worst case: event {index}, flags {event['before']:04x} to {event['after']:04x}, {name}")
    for number, event in enumerate(events):
        if event["wrong"]:
            print(f"event {number}, flags {event['before']:04x} to {event['after']:04x}: "
                  f"wrong {', '.join(event['wrong'])}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError, KeyError) as error:
        print(f"hit_encoder_post: {error}", file=sys.stderr)
        sys.exit(1)
