from pathlib import Path

from centam import measure

import numpy as np
import pytest

from centam.measure import (MeasureError, count_correct, crossing_times, crossings, first_crossing, flag_word,
                            last_crossing, logic_level, read_wrdata, search_time, sense_margins,
                            trim_steps, trip_point, value_at, mean_over)

CASES = Path(__file__).parent / "cases"
WRDATA = CASES / "measure_wrdata.txt"
VDD = 1.2
NS = 1e-9
PS = 1e-12
T = np.arange(0, 3001) * PS


def pwl(*points):
    times, values = zip(*points)
    return np.interp(T, np.array(times) * NS, values)


RAMP_UP = pwl((0, 0), (1, 1.2))
RAMP_DOWN = pwl((0, 1.2), (1, 0))
TRIANGLE = pwl((0, 0), (1, 1.2), (2, 0))


# wrdata

def test_wrdata_from_ngspice():
    data = read_wrdata(WRDATA)
    assert list(data) == ["time", "v(mid)", "xdut.ml[3]", "v(xdut.ml[3])"]
    assert len(data["time"]) == 66
    assert np.allclose(data["xdut.ml[3]"], 0.75 * data["v(mid)"], rtol=1e-6, atol=1e-9)
    time, ml = data["time"], data["xdut.ml[3]"]
    assert first_crossing(time, ml, 0.3, "rise") == pytest.approx(0.5 / 1.2 * NS, abs=0.01 * PS)
    assert first_crossing(time, ml, 0.3, "fall") == pytest.approx((2 + 0.7 / 1.2) * NS, abs=0.01 * PS)


def test_wrdata_names():
    data = read_wrdata(WRDATA, ["v(xdut.ml[3])", "xdut.ml[3]", "mid"])
    assert list(data) == ["time", "v(xdut.ml[3])", "xdut.ml[3]", "mid"]
    assert data["mid"][-2] == pytest.approx(9.6e-3)
    with pytest.raises(MeasureError):
        read_wrdata(WRDATA, ["xdut.ml[4]"])


def test_wrdata_repeated_time(tmp_path):
    lines = WRDATA.read_text().splitlines()
    path = tmp_path / "repeat.txt"
    path.write_text("\n".join(lines[:5] + [lines[4]] + lines[5:]) + "\n")
    assert len(read_wrdata(path)["time"]) == 66


def _garble(lines, how):
    if how == "text":
        lines[10] = lines[10].replace("e-", "x-", 1)
    elif how == "nan":
        fields = lines[10].split()
        lines[10] = " ".join(fields[:2] + ["nan"] + fields[3:])
    elif how == "short row":
        lines[10] = " ".join(lines[10].split()[:-1])
    elif how == "one row":
        lines = lines[:2]
    elif how == "time back":
        lines[10], lines[11] = lines[11], lines[10]
    elif how == "no header":
        lines = lines[1:]
    elif how == "repeated name":
        lines[0] = lines[0].replace("v(mid)", "time")
    return lines


@pytest.mark.parametrize("how", ["text", "nan", "short row", "one row", "time back", "no header",
                                 "repeated name"])
def test_wrdata_garbled(tmp_path, how):
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(_garble(WRDATA.read_text().splitlines(), how)) + "\n")
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt")


# crossings

def test_crossings_edges():
    assert crossings(T, RAMP_UP, 0.3, "rise") == pytest.approx([0.25 * NS], abs=1e-3 * PS)
    assert len(crossings(T, RAMP_UP, 0.3, "fall")) == 0
    assert len(crossings(T, RAMP_DOWN, 0.3, "rise")) == 0
    assert crossings(T, RAMP_DOWN, 0.3, "fall") == pytest.approx([0.75 * NS], abs=1e-3 * PS)
    with pytest.raises(MeasureError):
        crossings(T, RAMP_UP, 0.3, "up")


def test_crossing_rc():
    tau = 100 * PS
    charge = VDD * (1 - np.exp(-T / tau))
    assert first_crossing(T, charge, VDD / 2, "rise") == pytest.approx(tau * np.log(2), abs=0.1 * PS)
    with pytest.raises(MeasureError):
        first_crossing(T, charge, VDD / 2, "fall")


def test_first_crossing_window():
    pulses = pwl((0, 0), (0.1, 1.2), (0.2, 1.2), (0.3, 0), (0.6, 0), (0.7, 1.2))
    assert first_crossing(T, pulses, 0.6, "rise") == pytest.approx(0.05 * NS)
    assert first_crossing(T, pulses, 0.6, "rise", after=0.1 * NS) == pytest.approx(0.65 * NS)
    assert first_crossing(T, pulses, 0.6, "fall", before=0.5 * NS) == pytest.approx(0.25 * NS)
    with pytest.raises(MeasureError):
        first_crossing(T, pulses, 0.6, "rise", after=0.1 * NS, before=0.6 * NS)


def test_last_crossing():
    assert last_crossing(T, TRIANGLE, 0.3) == pytest.approx(1.75 * NS)
    assert last_crossing(T, TRIANGLE, 0.3, "rise") == pytest.approx(0.25 * NS)
    assert last_crossing(T, 1.2 - TRIANGLE, 0.3) == pytest.approx(1.25 * NS)
    assert last_crossing(T, TRIANGLE, 0.3, before=1.5 * NS) == pytest.approx(0.25 * NS)
    with pytest.raises(MeasureError):
        last_crossing(T, TRIANGLE, 0.3, after=1.8 * NS)
    with pytest.raises(MeasureError):
        last_crossing(T, TRIANGLE, 0.3, "down")


def test_value_at():
    assert value_at(T, RAMP_UP, 0.5 * NS) == pytest.approx(0.6)
    assert value_at(T, RAMP_UP, 0.2505 * NS) == pytest.approx(0.3006)
    for when in (-1 * PS, 3.001 * NS, float("nan")):
        with pytest.raises(MeasureError):
            value_at(T, RAMP_UP, when)


@pytest.mark.parametrize("how", ["nan", "time back", "one point", "length", "text"])
def test_garbled_wave(how):
    t, v = T.copy(), RAMP_UP.copy()
    if how == "nan":
        v[100] = np.nan
    elif how == "time back":
        t[100] = t[98]
    elif how == "one point":
        t, v = t[:1], v[:1]
    elif how == "length":
        v = v[:-1]
    elif how == "text":
        v = ["0.1"] * len(t)
    with pytest.raises(MeasureError):
        crossings(t, v, 0.3, "rise")
    with pytest.raises(MeasureError):
        value_at(t, v, 0.5 * NS)


# logic

def test_logic_level():
    assert logic_level(0.85, VDD) == 1
    assert logic_level(0.35, VDD) == 0
    assert logic_level(0.5, 0.6) == 1
    for value in (0.37, 0.6, 0.83, float("nan"), "1.2"):
        with pytest.raises(MeasureError):
            logic_level(value, VDD)


def test_flag_word():
    word = 0xA5C3
    flags = [np.full(len(T), VDD * (word >> bit & 1)) for bit in range(16)]
    assert flag_word(T, flags, 1 * NS, VDD) == word
    flags[6] = np.full(len(T), 0.6)
    with pytest.raises(MeasureError):
        flag_word(T, flags, 1 * NS, VDD)
    with pytest.raises(MeasureError):
        flag_word(T, flags[:15], 1 * NS, VDD)


# search time

def _search_flags(last):
    flags = [np.zeros(len(T)) for _ in range(16)]
    flags[last] = pwl((0, 0), (1.3, 0), (1.35, 1.2), (1.8, 1.2), (1.85, 0))
    flags[7] = pwl((0, 0), (1.5, 0), (1.55, 1.2))
    flags[15 - last] = pwl((0, 0), (2.5, 0), (2.55, 1.2))
    return flags


@pytest.mark.parametrize("last", [0, 15])
def test_search_time(last):
    clk = pwl((0, 0), (1.0, 0), (1.05, 1.2), (2.0, 1.2), (2.05, 0))
    flags = _search_flags(last)
    assert search_time(T, clk, flags, 0.9 * NS, 2.2 * NS, VDD) == pytest.approx(0.8 * NS, abs=1e-3 * PS)
    with pytest.raises(MeasureError):
        search_time(T, clk, flags, 1.1 * NS, 2.2 * NS, VDD)
    with pytest.raises(MeasureError):
        search_time(T, clk, [np.zeros(len(T))] * 16, 0.9 * NS, 2.2 * NS, VDD)


def test_search_time_two_edges():
    clk = pwl((0, 0), (0.5, 0), (0.55, 1.2), (0.8, 1.2), (0.85, 0), (1.0, 0), (1.05, 1.2))
    with pytest.raises(MeasureError):
        search_time(T, clk, _search_flags(0), 0.4 * NS, 2.2 * NS, VDD)


# crossing times

CLK = pwl((0, 0), (1.0, 0), (1.05, 1.2), (2.0, 1.2), (2.05, 0))
# high from 0.2 to 0.3 ns, then from 1.1 to 1.7 ns
PULSE = pwl((0, 0), (0.2, 0), (0.25, 1.2), (0.3, 1.2), (0.35, 0), (1.1, 0), (1.3, 1.2), (1.6, 1.2), (1.8, 0))
ML = pwl((0, 1.2), (1.2, 1.2), (1.6, 0))


def test_crossing_times():
    signals = [("sl", PULSE, "rise"), ("ml", ML, "fall"), ("se", PULSE, "fall")]
    delays = crossing_times(T, CLK, signals, VDD, 0.5 * NS, 2.5 * NS)
    assert list(delays) == ["sl", "ml", "se"]
    # clk crosses 0.6 V at 1.025 ns
    assert delays["sl"] == pytest.approx(175 * PS, abs=0.01 * PS)
    assert delays["ml"] == pytest.approx(375 * PS, abs=0.01 * PS)
    assert delays["se"] == pytest.approx(675 * PS, abs=0.01 * PS)


def test_crossing_times_half_supply():
    delays = crossing_times(T, CLK * 0.9, [("ml", ML * 0.9, "fall")], 1.08, 0.5 * NS, 2.5 * NS)
    assert delays["ml"] == pytest.approx(375 * PS, abs=0.01 * PS)


def test_crossing_times_garbled():
    with pytest.raises(MeasureError):
        crossing_times(T, CLK, [("ml", ML, "rise")], VDD, 0.5 * NS, 2.5 * NS)
    with pytest.raises(MeasureError):
        crossing_times(T, CLK, [("ml", ML, "fall")], VDD, 1.1 * NS, 2.5 * NS)
    with pytest.raises(MeasureError):
        crossing_times(T, CLK, [("ml", ML, "fall")], VDD, 0.5 * NS, 1.3 * NS)
    with pytest.raises(MeasureError):
        crossing_times(T, CLK, [("ml", ML, "fall"), ("ml", PULSE, "rise")], VDD, 0.5 * NS, 2.5 * NS)
    with pytest.raises(MeasureError):
        crossing_times(T, CLK, [("ml", ML)], VDD, 0.5 * NS, 2.5 * NS)
    with pytest.raises(MeasureError):
        crossing_times(T, CLK, [], VDD, 0.5 * NS, 2.5 * NS)
    with pytest.raises(MeasureError):
        crossing_times(T, CLK, [("ml", ML[:-1], "fall")], VDD, 0.5 * NS, 2.5 * NS)


# trip point

def test_trip_point():
    trip, delay, edge = 0.55, 20 * PS, 5 * PS
    ml = pwl((0, 1.2), (1.0, 1.2), (1.4, 0), (2.0, 0), (2.4, 1.2))
    falls = 1.0 * NS + (1.2 - trip) / 3 * NS + delay
    rises = 2.0 * NS + trip / 3 * NS + delay
    sense = np.interp(T, [falls - edge, falls + edge, rises - edge, rises + edge], [0, 1.2, 1.2, 0])
    assert value_at(T, ml, falls) == pytest.approx(trip - 0.06)
    assert trip_point(T, ml, sense, VDD, (0.9 * NS, 1.6 * NS), (1.9 * NS, 2.6 * NS)) == pytest.approx(trip, abs=1e-6)
    with pytest.raises(MeasureError):
        trip_point(T, ml, sense, VDD, (1.9 * NS, 2.6 * NS), (0.9 * NS, 1.6 * NS))
    with pytest.raises(MeasureError):
        trip_point(T, ml, sense, VDD, (0.9 * NS, 1.6 * NS), (2.6 * NS, 1.9 * NS))


# sense margins

SE = pwl((0, 0), (0.05, 1.2), (0.1, 1.2), (0.15, 0), (0.9, 0), (0.95, 1.2))
T_SE = 0.925 * NS
TRIPS = [0.50 + 0.01 * word for word in range(16)]


def _sense_case(match_word, miss_word, slack_word, hit):
    mls = []
    for word in range(16):
        if hit[word]:
            level = 0.85 if word == match_word else 1.1
            mls.append(np.full(len(T), level))
            continue
        cross, slope = 0.7 * NS, 4 / NS
        if word == miss_word:
            cross, slope = T_SE - 150 * PS, 0.5 / NS
        elif word == slack_word:
            cross, slope = T_SE - 100 * PS, 1 / NS
        mls.append(np.clip(TRIPS[word] + slope * (cross - T), 0, 1.2))
    return mls


@pytest.mark.parametrize("match_word, miss_word, slack_word", [(0, 1, 3), (14, 15, 13)])
def test_sense_margins(match_word, miss_word, slack_word):
    hit = [word % 2 == 0 for word in range(16)]
    mls = _sense_case(match_word, miss_word, slack_word, hit)
    result = sense_margins(T, mls, TRIPS, SE, hit, 0.2 * NS, VDD)
    assert result["t_se"] == pytest.approx(T_SE)
    assert result["match_margin_mv"] == pytest.approx(1e3 * (0.85 - TRIPS[match_word]), abs=0.5)
    assert result["match_worst"] == match_word
    assert result["miss_margin_mv"] == pytest.approx(75, abs=0.5)
    assert result["miss_worst"] == miss_word
    assert result["se_slack_ps"] == pytest.approx(100, abs=0.5)
    assert result["slack_worst"] == slack_word


def test_sense_margins_one_kind():
    hit = [True] * 16
    result = sense_margins(T, _sense_case(5, None, None, hit), TRIPS, SE, hit, 0.2 * NS, VDD)
    assert result["match_margin_mv"] == pytest.approx(1e3 * (0.85 - TRIPS[5]), abs=0.5)
    assert result["miss_margin_mv"] is None and result["se_slack_ps"] is None

    hit = [False] * 16
    result = sense_margins(T, _sense_case(None, 9, 2, hit), TRIPS, SE, hit, 0.2 * NS, VDD)
    assert result["match_margin_mv"] is None
    assert (result["miss_worst"], result["slack_worst"]) == (9, 2)


def test_sense_margins_garbled():
    hit = [word % 2 == 0 for word in range(16)]
    mls = _sense_case(0, 1, 3, hit)
    with pytest.raises(MeasureError):
        sense_margins(T, mls[:15], TRIPS, SE, hit, 0.2 * NS, VDD)
    with pytest.raises(MeasureError):
        sense_margins(T, mls, TRIPS, SE, [int(value) for value in hit], 0.2 * NS, VDD)
    with pytest.raises(MeasureError):
        sense_margins(T, mls, TRIPS, SE, hit, 1.0 * NS, VDD)
    mls[5] = np.full(len(T), 1.2)
    with pytest.raises(MeasureError):
        sense_margins(T, mls, TRIPS, SE, hit, 0.2 * NS, VDD)


# trim and function

@pytest.mark.parametrize("reverse", [False, True])
def test_trim_steps(reverse):
    steps = [6] + [10] * 13 + [16]
    if reverse:
        steps = steps[::-1]
    delays = np.concatenate([[100], 100 + np.cumsum(steps)])
    assert trim_steps(delays) == {"span": 152, "step_min": 6, "step_max": 16}
    assert trim_steps(delays[::-1])["span"] == -152


@pytest.mark.parametrize("delays", [list(range(15)), list(range(17)), [0] * 15 + [float("nan")],
                                    ["1"] * 16, [None] * 16])
def test_trim_steps_garbled(delays):
    with pytest.raises(MeasureError):
        trim_steps(delays)


def test_count_correct():
    assert count_correct([0xFFFF, 0x0000, 0xA5C3], [0xFFFF, 0x0001, 0x5AC3]) == 39
    assert count_correct([0x8000], [0x0000]) == 15
    for observed, expected in (([1, 2], [1]), ([], []), ([0x10000], [0]), ([-1], [0]), ([True], [1]),
                               (["1"], [1])):
        with pytest.raises(MeasureError):
            count_correct(observed, expected)


# mean_over

def test_mean_over_ramp_and_constant():
    t = np.linspace(0.0, 10e-9, 101)
    ramp = t / 10e-9  # 0 to 1 V
    assert mean_over(t, ramp, (0.0, 10e-9)) == pytest.approx(0.5, rel=1e-9)
    assert mean_over(t, ramp, (2.5e-9, 7.5e-9)) == pytest.approx(0.5, rel=1e-9)
    assert mean_over(t, ramp, (0.0, 5e-9)) == pytest.approx(0.25, rel=1e-9)
    assert mean_over(t, np.full_like(t, -2e-6), (1e-9, 9e-9)) == pytest.approx(-2e-6, rel=1e-9)


def test_mean_over_pulse_train_duty():
    # 1 mA for 2 ns of every 10 ns: 0.2 mA on average, not 0.1 or 0.4
    t = np.linspace(0.0, 40e-9, 4001)
    current = np.where((t % 10e-9) < 2e-9, 1e-3, 0.0)
    assert mean_over(t, current, (0.0, 40e-9)) == pytest.approx(0.2e-3, rel=0.01)


@pytest.mark.parametrize("window", [(5e-9, 2e-9), (-1e-9, 5e-9), (0.0, 11e-9), (1e-9, 1.05e-9), "x"])
def test_mean_over_bad_window_raises(window):
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasureError):
        mean_over(t, t, window)


def test_mean_over_garbled_wave_raises():
    t = np.linspace(0.0, 10e-9, 101)
    v = t.copy()
    v[50] = np.nan
    with pytest.raises(MeasureError):
        mean_over(t, v, (0.0, 10e-9))


# wake outputs

def test_wake_outputs_lowest_word_and_multi():
    assert measure.wake_outputs(0) == (0, 0, 0)
    assert measure.wake_outputs(1 << 9) == (1, 9, 0)
    assert measure.wake_outputs((1 << 12) | (1 << 3)) == (1, 3, 1)
    assert measure.wake_outputs((1 << 3) | (1 << 12)) == (1, 3, 1)
    assert measure.wake_outputs(0x8000) == (1, 15, 0)


def test_wake_outputs_rejects_a_garbled_word():
    for bad in (-1, 1 << 16, 2.0, "5", True):
        with pytest.raises(measure.MeasureError):
            measure.wake_outputs(bad)


def test_wake_word_packs_hit_address_and_multi():
    assert measure.wake_word(1, 0, 0) == 0b000001
    assert measure.wake_word(1, 9, 1) == 0b110011
    assert measure.wake_word(0, 15, 0) == 0b011110
    for bad in ((2, 0, 0), (1, 16, 0), (1, 0, -1), (1, 2.0, 0)):
        with pytest.raises(measure.MeasureError):
            measure.wake_word(*bad)


def test_output_errors_counts_flags_and_wake_bits():
    hit9 = measure.wake_word(1, 9, 0)
    assert measure.output_errors((1 << 9, hit9), (1 << 9, hit9)) == 0
    # a missing flag, hit low and hit_addr 0: one flag, hit, and hit_addr bits 0 and 3
    assert measure.output_errors((0, 0), (1 << 9, hit9)) == 4
    assert measure.output_errors((1 << 9, hit9), (0, 0)) == 4
    with pytest.raises(measure.MeasureError):
        measure.output_errors((0, 64), (0, 0))
    with pytest.raises(measure.MeasureError):
        measure.output_errors((0,), (0, 0))


def test_settle_time_takes_the_last_wave_to_move():
    t = np.linspace(0, 10e-9, 10001)
    clk = np.where(t > 1e-9, 1.2, 0.0)
    early = np.where(t > 2e-9, 1.2, 0.0)
    late = np.where(t > 3.5e-9, 0.0, 1.2)
    assert measure.settle_time(t, clk, [early, late], 0.5e-9, 8e-9, 1.2) == pytest.approx(2.5e-9, abs=2e-12)
    assert measure.settle_time(t, clk, [late, early], 0.5e-9, 8e-9, 1.2) == pytest.approx(2.5e-9, abs=2e-12)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, clk, [np.zeros_like(t)], 0.5e-9, 8e-9, 1.2)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, clk, [], 0.5e-9, 8e-9, 1.2)


# wake peak

# sleep rises at 0.2 ns and falls at 0.5 ns, after a start-up blip; se rises at 2.05 ns, and a second
# se pulse at 2.5 ns comes after the window
WAKE_SLEEP = pwl((0, 0.8), (0.02, 0), (0.15, 0), (0.25, 1.2), (0.45, 1.2), (0.55, 0))
WAKE_SE = pwl((0, 0), (2.0, 0), (2.1, 1.2), (2.3, 1.2), (2.4, 0), (2.5, 0), (2.6, 1.2))


def _wake_outputs(first, second):
    """Two outputs with glitches of 0.3 V and 0.2 V peaking at 1.0 and 1.5 ns, a high level before sleep
    falls and a flag rising after se."""
    glitch = pwl((0, 1.2), (0.4, 1.2), (0.5, 0), (0.9, 0), (1.0, 0.3), (1.1, 0))
    smaller = pwl((0, 0), (1.4, 0), (1.5, 0.2), (1.6, 0))
    after_se = pwl((0, 0), (2.2, 0), (2.3, 1.2))
    waves = {first: glitch, second: smaller, "match[3]": after_se}
    return dict(sorted(waves.items()))


@pytest.mark.parametrize("first, second", [("multi", "hit"), ("hit", "multi")])
def test_wake_peak_takes_the_highest_output_inside_the_window(first, second):
    fraction, name, when = measure.wake_peak(T, WAKE_SLEEP, WAKE_SE, _wake_outputs(first, second), VDD, 0.1 * NS)
    assert fraction == pytest.approx(0.25, abs=1e-6)
    assert name == first
    assert when == pytest.approx(1.0 * NS, abs=0.5 * PS)
    reordered = dict(reversed(list(_wake_outputs(first, second).items())))
    fraction, name, _ = measure.wake_peak(T, WAKE_SLEEP, WAKE_SE, reordered, VDD, 0.1 * NS)
    assert (fraction, name) == (pytest.approx(0.25, abs=1e-6), first)


def test_wake_peak_window_is_sleep_falling_to_the_first_se():
    start, end = measure.wake_window(T, WAKE_SLEEP, WAKE_SE, VDD, 0.1 * NS)
    assert start == pytest.approx(0.5 * NS, abs=0.01 * PS)
    assert end == pytest.approx(2.05 * NS, abs=0.01 * PS)
    # a level already up when the window opens counts
    level, name, when = measure.peak_over(T, {"hit": RAMP_DOWN}, (0.5 * NS, 2.0 * NS))
    assert (level, name, when) == (pytest.approx(0.6), "hit", pytest.approx(0.5 * NS))


def test_wake_peak_refuses_missing_or_garbled_inputs():
    outputs = _wake_outputs("multi", "hit")
    after = 0.1 * NS
    with pytest.raises(MeasureError):
        measure.wake_peak(T, np.zeros(len(T)), WAKE_SE, outputs, VDD, after)
    # the start-up blip is a fall too, so it must be left out
    with pytest.raises(MeasureError):
        measure.wake_peak(T, WAKE_SLEEP, WAKE_SE, outputs, VDD, 0.0)
    two_sleeps = pwl((0, 0), (0.3, 0), (0.4, 1.2), (0.5, 0), (1.0, 0), (1.1, 1.2), (1.5, 1.2), (1.6, 0))
    with pytest.raises(MeasureError):
        measure.wake_peak(T, two_sleeps, WAKE_SE, outputs, VDD, after)
    with pytest.raises(MeasureError):
        measure.wake_peak(T, WAKE_SLEEP, np.zeros(len(T)), outputs, VDD, after)
    with pytest.raises(MeasureError):
        measure.wake_peak(T, WAKE_SLEEP, WAKE_SE, {}, VDD, after)
    with pytest.raises(MeasureError):
        measure.wake_peak(T, WAKE_SLEEP, WAKE_SE, list(outputs.values()), VDD, after)
    garbled = dict(outputs)
    garbled["hit"] = garbled["hit"].copy()
    garbled["hit"][1200] = np.nan
    with pytest.raises(MeasureError):
        measure.wake_peak(T, WAKE_SLEEP, WAKE_SE, garbled, VDD, after)
    with pytest.raises(MeasureError):
        measure.wake_peak(T, WAKE_SLEEP, WAKE_SE, {"hit": outputs["hit"][:-1]}, VDD, after)
    with pytest.raises(MeasureError):
        measure.wake_peak(T, WAKE_SLEEP, WAKE_SE, outputs, 0.0, after)
    with pytest.raises(MeasureError):
        measure.wake_peak(T, WAKE_SLEEP, WAKE_SE, outputs, VDD, "x")


@pytest.mark.parametrize("window", [(2.0 * NS, 1.0 * NS), (1.0 * NS, 1.0 * NS), (-1 * NS, 1 * NS), (1 * NS, 4 * NS)])
def test_peak_over_refuses_a_bad_window(window):
    with pytest.raises(MeasureError):
        measure.peak_over(T, {"hit": TRIANGLE}, window)
