"""Waveform measurements for the CENTAM benches (times in seconds, levels in volts)."""

import math
import re

import numpy as np

WORDS = 16
BITS = 16


class MeasureError(Exception):
    """A figure that cannot be decided from the waveforms given."""


# input checks

def _number(value, what):
    if isinstance(value, (bool, np.bool_, str, bytes)) or value is None:
        raise MeasureError(f"{what} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise MeasureError(f"{what} is not finite: {number}")
    return number


def _array(values, what):
    array = np.asarray(values)
    if array.ndim != 1 or array.dtype.kind not in "iuf":
        raise MeasureError(f"{what} is not a 1-D numeric array")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds NaN or infinite values")
    return array


def _wave(t, v, what="v"):
    t = _array(t, "t")
    v = _array(v, what)
    if len(t) < 2:
        raise MeasureError(f"fewer than two time points ({len(t)})")
    if len(v) != len(t):
        raise MeasureError(f"{what} has {len(v)} points against {len(t)} times")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def _vdd(vdd):
    vdd = _number(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, not {vdd}")
    return vdd


def _window(window, what):
    try:
        start, end = window
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what} is not a pair of times: {window!r}") from error
    start = _number(start, f"{what} start")
    end = _number(end, f"{what} end")
    if end <= start:
        raise MeasureError(f"{what} ends before it starts: {window!r}")
    return start, end


def _sixteen(items, what):
    try:
        count = len(items)
    except TypeError as error:
        raise MeasureError(f"{what} is not a list") from error
    if count != WORDS:
        raise MeasureError(f"{what} has {count} entries, not {WORDS}")
    return list(items)


# wrdata files

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _lookup_keys(name):
    key = name.strip().strip('"').lower()
    match = re.fullmatch(r"v\((.*)\)", key)
    inner = match.group(1).strip().strip('"') if match else key
    return key, inner


def read_wrdata(path, names=None):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by vector name."""
    try:
        with open(path) as file:
            lines = [line.split() for line in file]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    rows = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not rows:
        raise MeasureError(f"{path} is empty")

    # header
    # ngspice keeps the quotes of a quoted vector ("xdut.ml[3]") in the header
    _, header = rows[0]
    header = [name.strip('"') for name in header]
    if _is_number(header[0]):
        raise MeasureError(f"{path} has no header line (set wr_vecnames)")
    folded = [name.lower() for name in header]
    if len(set(folded)) != len(folded):
        raise MeasureError(f"{path} repeats a column name (set wr_singlescale): {header}")

    # data rows
    data = []
    for number, fields in rows[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            data.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from error
    if len(data) < 2:
        raise MeasureError(f"{path} has {len(data)} data rows, at least two are needed")
    table = np.array(data)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds NaN or infinite values")

    # scale
    # Eight significant digits can print two steps near a breakpoint as the same
    # time. Keep the later row so the scale stays strictly increasing.
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise MeasureError(f"{path}: {header[0]} decreases")
    table = table[np.append(step > 0, True)]
    if len(table) < 2:
        raise MeasureError(f"{path} has fewer than two distinct {header[0]} points")
    columns = {name: table[:, index] for index, name in enumerate(header)}
    if names is None:
        return columns

    # requested vectors, v(x) and x being the same node
    exact = {name.lower(): name for name in header}
    bare = {}
    for name in header:
        bare.setdefault(_lookup_keys(name)[1], []).append(name)
    chosen = {header[0]: columns[header[0]]}
    for name in names:
        key, inner = _lookup_keys(name)
        if key in exact:
            chosen[name] = columns[exact[key]]
        elif len(bare.get(inner, [])) == 1:
            chosen[name] = columns[bare[inner][0]]
        else:
            raise MeasureError(f"{path} has no column {name!r} (columns: {header})")
    return chosen


# crossings

def crossings(t, v, level, edge):
    """Every time v crosses level on the given edge ('rise' or 'fall')."""
    t, v = _wave(t, v)
    level = _number(level, "level")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _in_window(times, after, before):
    if after is not None:
        times = times[times >= _number(after, "after")]
    if before is not None:
        times = times[times <= _number(before, "before")]
    return times


def first_crossing(t, v, level, edge, after=None, before=None):
    """The first crossing of level on edge between after and before."""
    times = _in_window(crossings(t, v, level, edge), after, before)
    if len(times) == 0:
        raise MeasureError(f"no {edge} crossing of {level} between {after} and {before}")
    return float(times[0])


def last_crossing(t, v, level, edge=None, after=None, before=None):
    """The last crossing of level between after and before, on either edge unless one is given."""
    edges = ("rise", "fall") if edge is None else (edge,)
    times = np.concatenate([crossings(t, v, level, name) for name in edges])
    times = _in_window(times, after, before)
    if len(times) == 0:
        raise MeasureError(f"no {edge or 'rise or fall'} crossing of {level} between {after} and {before}")
    return float(times.max())


def value_at(t, v, when):
    """v at time when, interpolated linearly."""
    t, v = _wave(t, v)
    when = _number(when, "when")
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when} is outside the record ({t[0]} to {t[-1]})")
    return float(np.interp(when, t, v))


def mean_over(t, v, window):
    """Time average of v over window, integrated with the trapezoid rule on the samples and
    linearly interpolated ends."""
    t, v = _wave(t, v)
    start, end = _window(window, "window")
    if start < t[0] or end > t[-1]:
        raise MeasureError(f"window {start} to {end} is outside the record ({t[0]} to {t[-1]})")
    inside = (t > start) & (t < end)
    times = np.concatenate([[start], t[inside], [end]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(end, t, v)]])
    if inside.sum() < 3:
        raise MeasureError(f"fewer than three samples between {start} and {end}")
    return float(np.trapezoid(values, times) / (end - start))


# logic

def logic_level(value, vdd):
    """1 above 0.7 vdd, 0 below 0.3 vdd."""
    value = _number(value, "value")
    vdd = _vdd(vdd)
    if value > 0.7 * vdd:
        return 1
    if value < 0.3 * vdd:
        return 0
    raise MeasureError(f"{value:.4g} V is neither low nor high at vdd {vdd:.4g} V")


def flag_word(t, flags, when, vdd):
    """The 16 flags at time when as a word, flags[i] being bit i."""
    word = 0
    for bit, flag in enumerate(_sixteen(flags, "flags")):
        word |= logic_level(value_at(t, flag, when), vdd) << bit
    return word


def _one_clk_edge(t, clk, vdd, edge_after, edge_before):
    """The time of the one clk rising edge between edge_after and edge_before."""
    edge_after = _number(edge_after, "edge_after")
    edge_before = _number(edge_before, "edge_before")
    edges = _in_window(crossings(t, clk, vdd / 2, "rise"), edge_after, edge_before)
    if len(edges) != 1:
        raise MeasureError(f"{len(edges)} clk rising edges between {edge_after} and {edge_before}, expected one")
    return float(edges[0])


def settle_time(t, clk, waves, edge_after, edge_before, vdd):
    """From the clk rising edge in the window to the last half-supply crossing of any wave before edge_before."""
    vdd = _vdd(vdd)
    edge_before = _number(edge_before, "edge_before")
    start = _one_clk_edge(t, clk, vdd, edge_after, edge_before)
    waves = list(waves)
    if not waves:
        raise MeasureError("no waves to time")

    ends = []
    for wave in waves:
        moves = np.concatenate([crossings(t, wave, vdd / 2, edge) for edge in ("rise", "fall")])
        moves = _in_window(moves, start, edge_before)
        if len(moves):
            ends.append(float(moves.max()))
    if not ends:
        raise MeasureError(f"nothing moved between {start} and {edge_before}")
    return max(ends) - start


def search_time(t, clk, flags, edge_after, edge_before, vdd):
    """From the clk rising edge in the window to the last flag crossing before edge_before."""
    return settle_time(t, clk, _sixteen(flags, "flags"), edge_after, edge_before, vdd)


def crossing_times(t, clk, signals, vdd, edge_after, edge_before):
    """Delay from the one clk rising edge in the window to each signal's first half-supply crossing
    on its own edge, before edge_before.

    signals is a list of (name, wave, edge) with edge 'rise' or 'fall'.
    """
    vdd = _vdd(vdd)
    edge_before = _number(edge_before, "edge_before")
    start = _one_clk_edge(t, clk, vdd, edge_after, edge_before)

    try:
        signals = list(signals)
    except TypeError as error:
        raise MeasureError("signals is not a list of (name, wave, edge)") from error
    if not signals:
        raise MeasureError("no signals to time")
    delays = {}
    for item in signals:
        try:
            name, wave, edge = item
        except (TypeError, ValueError) as error:
            raise MeasureError(f"{item!r} is not a (name, wave, edge) triple") from error
        if name in delays:
            raise MeasureError(f"{name} is given twice")
        try:
            delays[name] = first_crossing(t, wave, vdd / 2, edge, after=start, before=edge_before) - start
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    return delays


# sensing

def trip_point(t, ml, sense, vdd, fall_window, rise_window):
    """The ml level at which the latch input inverter switches, from one fall and one rise of ml."""
    vdd = _vdd(vdd)
    fall_start, fall_end = _window(fall_window, "fall_window")
    rise_start, rise_end = _window(rise_window, "rise_window")
    t, ml = _wave(t, ml, "ml")

    # The inverter delay puts ml past the trip in both directions, below it on
    # the fall and above it on the rise, so the mean of the two cancels most of it.
    fall = first_crossing(t, sense, vdd / 2, "rise", after=fall_start, before=fall_end)
    rise = first_crossing(t, sense, vdd / 2, "fall", after=rise_start, before=rise_end)
    return (value_at(t, ml, fall) + value_at(t, ml, rise)) / 2


def sense_margins(t, mls, trips, se, hit, after, vdd):
    """Match and miss margins (mV) at the se rising edge and se slack (ps) over the slowest miss."""
    vdd = _vdd(vdd)
    mls = _sixteen(mls, "mls")
    trips = [_number(trip, f"trips[{word}]") for word, trip in enumerate(_sixteen(trips, "trips"))]
    hit = _sixteen(hit, "hit")
    for word, value in enumerate(hit):
        if not isinstance(value, (bool, np.bool_)):
            raise MeasureError(f"hit[{word}] is not a boolean: {value!r}")
    after = _number(after, "after")
    t_se = first_crossing(t, se, vdd / 2, "rise", after=after)
    at_se = [value_at(t, ml, t_se) for ml in mls]

    hits = [word for word in range(WORDS) if hit[word]]
    misses = [word for word in range(WORDS) if not hit[word]]
    result = {"t_se": t_se,
              "match_margin_mv": None, "match_worst": None,
              "miss_margin_mv": None, "miss_worst": None,
              "se_slack_ps": None, "slack_worst": None}

    # match words
    if hits:
        margins = [at_se[word] - trips[word] for word in hits]
        worst = int(np.argmin(margins))
        result["match_margin_mv"] = 1e3 * margins[worst]
        result["match_worst"] = hits[worst]

    # miss words
    if misses:
        margins = [trips[word] - at_se[word] for word in misses]
        worst = int(np.argmin(margins))
        result["miss_margin_mv"] = 1e3 * margins[worst]
        result["miss_worst"] = misses[worst]

        falls = [first_crossing(t, mls[word], trips[word], "fall", after=after) for word in misses]
        latest = int(np.argmax(falls))
        result["se_slack_ps"] = 1e12 * (t_se - falls[latest])
        result["slack_worst"] = misses[latest]
    return result


# trim and function

def trim_steps(delays):
    """Span and smallest and largest step of the 16 replica delays for codes 0 to 15."""
    delays = _array(delays, "delays")
    if len(delays) != WORDS:
        raise MeasureError(f"{len(delays)} delays, expected {WORDS}")
    steps = np.diff(delays)
    return {"span": float(delays[-1] - delays[0]),
            "step_min": float(steps.min()),
            "step_max": float(steps.max())}


def _word(value, what):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise MeasureError(f"{what} is not an integer word: {value!r}")
    if not 0 <= value < 1 << BITS:
        raise MeasureError(f"{what} is not a {BITS}-bit word: {value}")
    return int(value)


def count_correct(observed, expected):
    """Flags that agree between observed and expected words, 16 per word."""
    try:
        count = len(observed), len(expected)
    except TypeError as error:
        raise MeasureError("observed and expected must be lists of words") from error
    if count[0] != count[1]:
        raise MeasureError(f"{count[0]} observed words against {count[1]} expected")
    if count[0] == 0:
        raise MeasureError("no words to compare")
    correct = 0
    for index, (seen, wanted) in enumerate(zip(observed, expected)):
        difference = _word(seen, f"observed[{index}]") ^ _word(wanted, f"expected[{index}]")
        correct += BITS - bin(difference).count("1")
    return correct


# wake outputs

WAKE_BITS = 6     # hit, hit_addr[3:0], multi


def wake_outputs(flags):
    """hit, hit_addr and multi that a flag word must give: the lowest matching word, 0 when none."""
    flags = _word(flags, "flags")
    if flags == 0:
        return 0, 0, 0
    lowest = (flags & -flags).bit_length() - 1
    return 1, lowest, int(bin(flags).count("1") > 1)


def wake_word(hit, address, multi):
    """The six wake outputs packed as hit, hit_addr[3:0] and multi from bit 0 up."""
    for value, what, top in ((hit, "hit", 1), (address, "hit_addr", 15), (multi, "multi", 1)):
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise MeasureError(f"{what} is not an integer from 0 to {top}: {value!r}")
    return int(hit) | int(address) << 1 | int(multi) << 5


def output_errors(observed, expected):
    """Outputs that differ between two (flags, wake word) pairs: 16 flags and 6 wake outputs."""
    try:
        (flags_seen, wake_seen), (flags_wanted, wake_wanted) = observed, expected
    except (TypeError, ValueError) as error:
        raise MeasureError("observed and expected must be (flags, wake word) pairs") from error
    errors = BITS - count_correct([flags_seen], [flags_wanted])
    for what, value in (("observed wake word", wake_seen), ("expected wake word", wake_wanted)):
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) or not 0 <= value < 1 << WAKE_BITS:
            raise MeasureError(f"{what} is not a {WAKE_BITS}-bit word: {value!r}")
    return errors + bin(int(wake_seen) ^ int(wake_wanted)).count("1")


# wake from sleep

def peak_over(t, waves, window):
    """The highest level of any wave over window, as (level, name, time); waves maps names to waveforms.

    The window's ends are interpolated, so a level that is already up when it opens counts."""
    start, end = _window(window, "window")
    try:
        items = list(waves.items())
    except AttributeError as error:
        raise MeasureError("waves is not a mapping of names to waveforms") from error
    if not items:
        raise MeasureError("no waves to search for a peak")
    best = None
    for name, wave in items:
        times, levels = _wave(t, wave, str(name))
        if start < times[0] or end > times[-1]:
            raise MeasureError(f"window {start} to {end} is outside the record ({times[0]} to {times[-1]})")
        inside = (times > start) & (times < end)
        when = np.concatenate([[start], times[inside], [end]])
        level = np.concatenate([[np.interp(start, times, levels)], levels[inside], [np.interp(end, times, levels)]])
        index = int(np.argmax(level))
        if best is None or level[index] > best[0]:
            best = (float(level[index]), name, float(when[index]))
    return best


def wake_window(t, sleep, se, vdd, after):
    """From sleep falling to the first se rising after it. The record must hold exactly one fall of sleep
    after the time after, which keeps the settling of the bench's own buffers at power-up out."""
    vdd = _vdd(vdd)
    falls = _in_window(crossings(t, sleep, vdd / 2, "fall"), after, None)
    if len(falls) != 1:
        raise MeasureError(f"{len(falls)} falling edges of sleep after {after}, expected one")
    start = float(falls[0])
    return start, first_crossing(t, se, vdd / 2, "rise", after=start)


def wake_peak(t, sleep, se, outputs, vdd, after):
    """The highest level of any output from sleep falling to the first se, as a fraction of vdd, with the
    output that reached it and when: (fraction, name, time)."""
    level, name, when = peak_over(t, outputs, wake_window(t, sleep, se, vdd, after))
    return level / _vdd(vdd), name, when


# storage cells

def cell_bit(q, qb, vdd):
    """A cell's stored bit from its q and qb levels, or None when they are not at opposite logic levels."""
    q = _number(q, "q")
    qb = _number(qb, "qb")
    vdd = _vdd(vdd)
    if q > 0.7 * vdd and qb < 0.3 * vdd:
        return 1
    if q < 0.3 * vdd and qb > 0.7 * vdd:
        return 0
    return None


def cell_states(wave, node):
    """The (q, qb) waveforms of every array cell by (row, col); node(row, col, name) names their columns."""
    states = {}
    for row in range(WORDS):
        for col in range(BITS):
            pair = []
            for name in ("q", "qb"):
                column = node(row, col, name)
                if column not in wave:
                    raise MeasureError(f"no waveform of {column}")
                pair.append(wave[column])
            states[(row, col)] = tuple(pair)
    return states


def wrong_cells(t, states, expected, when, vdd):
    """The (row, col) of every cell whose bit at time when is not that of expected[row].

    A cell whose q and qb are not at opposite levels is wrong, whatever it should hold.
    """
    expected = [_word(word, f"expected[{row}]") for row, word in enumerate(_sixteen(expected, "expected"))]
    cells = {(row, col) for row in range(WORDS) for col in range(BITS)}
    if set(states) != cells:
        raise MeasureError(f"states cover {len(set(states) & cells)} of the {len(cells)} cells "
                           f"and {len(set(states) - cells)} others")
    wrong = []
    for row, col in sorted(cells):
        q, qb = states[(row, col)]
        bit = cell_bit(value_at(t, q, when), value_at(t, qb, when), vdd)
        if bit != (expected[row] >> col) & 1:
            wrong.append((row, col))
    return wrong


def flip_time(t, q, qb, bit, vdd, after, before=None):
    """When a cell that is written bit has flipped: the later of q and qb crossing half supply towards it."""
    if bit not in (0, 1) or isinstance(bit, (bool, np.bool_)):
        raise MeasureError(f"bit must be 0 or 1, not {bit!r}")
    vdd = _vdd(vdd)
    towards, away = ("rise", "fall") if bit else ("fall", "rise")
    return max(first_crossing(t, q, vdd / 2, towards, after, before),
               first_crossing(t, qb, vdd / 2, away, after, before))
