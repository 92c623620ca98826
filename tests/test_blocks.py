import numpy as np
import pytest

from centam import blocks, measure
from centam.harness import KEY, RunError

MACRO = """* top
.subckt centam clk din[0] vdd vss
xctl clk ck vdd vss control
xdec a wl[1] wl[0]
+ vdd vss wl_decoder
xsl[0] din[0] ck sen q[0] sl[0] slb[0] vdd vss sl_driver
""" + "".join(f"xbl[{i}] q[{i}] wen bl[{i}] blb[{i}] vdd vss bl_driver\n" for i in range(16)) + """xcore ml[0] rml sl[0] slb[0] bl[1] bl[0]
+ blb[0] wl[10] wl[0] vdd vss cam_core
xse rml pre_b se_en se vdd vss se_gen
.ends
"""


# search path netlist

def test_search_path_drops_write_path_and_ties_core():
    text = blocks.search_path_text(MACRO)
    assert text.startswith(".subckt centam_search_path clk din[0] vdd vss\n")
    assert "xdec" not in text and "xbl[" not in text
    core = next(line for line in text.splitlines() if line.startswith("xcore"))
    assert core == "xcore ml[0] rml sl[0] slb[0] vdd vdd vdd vss vss vdd vss cam_core"
    assert "xsl[0] din[0] ck sen q[0] sl[0] slb[0] vdd vss sl_driver" in text
    assert text.rstrip().endswith(".ends")


def test_search_path_refuses_a_macro_without_its_write_path():
    with pytest.raises(RunError):
        blocks.search_path_text(MACRO.replace("xdec", "xother"))
    with pytest.raises(RunError):
        blocks.search_path_text("* no subcircuit\n")


def test_path_words_hold_one_full_match():
    words = blocks.path_words()
    assert words[0] == KEY
    assert [bin(word ^ KEY).count("1") for word in words[1:]] == [1] * 15


# dc readers

def test_trip_level_of_an_inverter_curve():
    ml = np.linspace(0, 1.2, 601)
    sense = 1.2 / (1 + np.exp((ml - 0.65) / 0.02))
    assert blocks.trip_level(ml, sense, 1.2) == pytest.approx(0.65, abs=1e-3)
    # sweep order does not matter
    assert blocks.trip_level(ml[::-1], sense[::-1], 1.2) == pytest.approx(0.65, abs=1e-3)


def test_trip_level_needs_one_crossing():
    ml = np.linspace(0, 1.2, 101)
    with pytest.raises(measure.MeasureError):
        blocks.trip_level(ml, np.full_like(ml, 1.2), 1.2)


def test_stack_current_is_the_harmonic_mean_over_the_swing():
    ml = np.linspace(0, 1.2, 1201)
    assert blocks.stack_current(ml, -np.full_like(ml, 80e-6), 1.2, 0.6) == pytest.approx(80e-6)
    # current proportional to v: the time is C ln(vdd / v_trip) / k
    current = 100e-6 * ml
    expected = (1.2 - 0.6) / (np.log(2) / 100e-6)
    assert blocks.stack_current(ml, current, 1.2, 0.6) == pytest.approx(expected, rel=1e-3)


def test_stack_current_refuses_no_current():
    ml = np.linspace(0, 1.2, 101)
    with pytest.raises(measure.MeasureError):
        blocks.stack_current(ml, np.zeros_like(ml), 1.2, 0.6)


# capture grid

def _capture_wave(vdd, se_time, crossings, reads_miss, fall_delay=150e-12, rise_delay=200e-12):
    """se rising at se_time, grid matchlines crossing 0.6 V at their times, flags as given."""
    time = np.linspace(0, 20e-9, 20001)
    wave = {"time": time, "v(se)": vdd * (time > se_time)}
    second = 10e-9
    for word in range(16):
        if word <= blocks.CLEAR_MISS:
            cross = crossings[word] if word < blocks.GRID else se_time - 1e-9
            ml = np.clip(0.6 - (time - cross) * 1e9, 0, vdd)
            ml[time < second] = vdd
            high = word < blocks.GRID and not reads_miss[word]
            flag = np.where(time < se_time + fall_delay, vdd, vdd if high else 0.0)
        else:
            ml = np.full_like(time, vdd)
            flag = np.where(time < se_time + rise_delay, 0.0, vdd)
        wave[f"v(ml{word})"] = ml
        wave[f"v(match{word})"] = flag
    return wave


def test_capture_time_is_the_least_delay_that_reads_a_miss():
    se_time = 12e-9
    delays = [float(d) for d in np.linspace(-60e-12, 330e-12, blocks.GRID)]
    crossings = [se_time - d for d in delays]
    misses = [d >= 120e-12 for d in delays]
    result = blocks.capture_result(_capture_wave(1.2, se_time, crossings, misses), 10e-9, 1.2, 0.6)
    first = min(d for d in delays if d >= 120e-12)
    assert result.t_capture == pytest.approx(first, abs=2e-12)
    assert result.t_flag_fall == pytest.approx(150e-12, abs=3e-12)
    assert result.t_flag_rise == pytest.approx(200e-12, abs=3e-12)


def test_capture_grid_in_any_order():
    se_time = 12e-9
    delays = [float(d) for d in np.linspace(-60e-12, 330e-12, blocks.GRID)][::-1]
    crossings = [se_time - d for d in delays]
    misses = [d >= 120e-12 for d in delays]
    result = blocks.capture_result(_capture_wave(1.2, se_time, crossings, misses), 10e-9, 1.2, 0.6)
    assert result.t_capture == pytest.approx(min(d for d in delays if d >= 120e-12), abs=2e-12)


def test_capture_grid_out_of_order_or_without_a_hit_fails():
    se_time = 12e-9
    delays = [float(d) for d in np.linspace(-60e-12, 330e-12, blocks.GRID)]
    crossings = [se_time - d for d in delays]
    jumbled = [d >= 120e-12 for d in delays]
    jumbled[-2] = False
    with pytest.raises(measure.MeasureError):
        blocks.capture_result(_capture_wave(1.2, se_time, crossings, jumbled), 10e-9, 1.2, 0.6)
    with pytest.raises(measure.MeasureError):
        blocks.capture_result(_capture_wave(1.2, se_time, crossings, [True] * blocks.GRID), 10e-9, 1.2, 0.6)


# parameters

def test_model_parameters_give_the_search_path_sum():
    parameters = blocks.ModelParameters(VDD=1.2, T_CQ=0.3, T_SL=0.1, T_REP0=0.2, T_STEP=0.05, T_SE=0.25,
                                        T_CAPTURE=0.1, T_FLAG_FALL=0.2, T_FLAG_RISE=0.24, T_ENCODE=0.45,
                                        I_MISS=90, C_ML=40, V_TRIP=0.65, V_DROOP=0.03)
    assert parameters.t_se(0) == pytest.approx(0.85)
    assert parameters.t_se(4) == pytest.approx(1.05)
    assert ".T_STEP(0.05)" in parameters.overrides()
    assert ".T_ENCODE(0.45)" in parameters.overrides()
    assert parameters.overrides().startswith(".VDD(1.2), .T_CQ(0.3)")


# encoder run

ENCODER = """* cells
.subckt hit_encoder match[1] match[0] hit
+ hit_addr[0] multi vdd vss
.ends
"""


def test_instance_takes_ports_by_name():
    nets = {"match[1]": "m1", "match[0]": "m0", "hit": "h", "hit_addr[0]": "a0", "multi": "mu", "vdd": "vdd",
            "vss": "0", "unused": "x"}
    assert blocks.instance(ENCODER, "hit_encoder", "xenc", nets) == "xenc m1 m0 h a0 mu vdd 0 hit_encoder"


def test_instance_refuses_an_undriven_port_or_a_missing_cell():
    with pytest.raises(RunError):
        blocks.instance(ENCODER, "hit_encoder", "xenc", {"match[1]": "m1"})
    with pytest.raises(RunError):
        blocks.instance(ENCODER, "sense_latch", "xlatch", {})
    with pytest.raises(RunError):
        blocks.instance(ENCODER + ENCODER, "hit_encoder", "xenc", {})


def test_encode_events_raise_each_flag_alone_and_the_pair():
    events = blocks.encode_events()
    assert events[0] == 0 and events[-1] == 0
    assert events[1:17] == [1 << word for word in range(16)]
    assert events[17:] == [0, 0x8001, 0]
    assert all(a != b for a, b in zip(events, events[1:]))


PERIOD = blocks.ENCODE_PERIOD_NS * 1e-9
SE_AFTER = 1.0e-9


def _encode_wave(events, flag_delay, wake_delays, vdd=1.2, wrong=None):
    """se 1 ns after each edge, changed flags at se + flag_delay, the wake outputs wake_delays[k] after that."""
    from centam.harness import WAKE_OUTPUTS
    edges = [2e-9 + k * PERIOD for k in range(len(events))]
    time = np.linspace(0, edges[-1] + PERIOD, 40001)
    se = np.zeros_like(time)
    for edge in edges:
        se[(time > edge + SE_AFTER) & (time < edge + PERIOD / 2)] = vdd
    wave = {"time": time, "v(se)": se}

    def steps(value_of, delay_of):
        level = np.full_like(time, vdd * value_of(0))
        for k in range(1, len(events)):
            level[time > edges[k] + SE_AFTER + delay_of(k)] = vdd * value_of(k)
        return level

    for word in range(16):
        wave[f"v(match{word})"] = steps(lambda k: (events[k] >> word) & 1, lambda k: flag_delay)
    for index, name in enumerate(WAKE_OUTPUTS):
        def value_of(k, index=index):
            hit, address, multi = measure.wake_outputs(events[k])
            bits = [hit] + [(address >> bit) & 1 for bit in range(4)] + [multi]
            if wrong is not None and k == wrong[0] and index == wrong[1]:
                return 1 - bits[index]
            return bits[index]
        wave[f"v({blocks._node(name)})"] = steps(value_of, lambda k: flag_delay + wake_delays[k])
    return wave, edges


@pytest.mark.parametrize("slow", [3, 18])
def test_encode_delay_is_the_slowest_event(slow):
    events = blocks.encode_events()
    delays = [400e-12] * len(events)
    delays[slow] = 700e-12
    wave, edges = _encode_wave(events, 250e-12, delays)
    result = blocks.encode_result(wave, edges, events, 1.2)
    assert result.t_encode == pytest.approx(700e-12, abs=2e-12)
    assert result.worst == slow
    assert len(result.delays) == len(events) - 1
    assert result.delays[0] == pytest.approx(400e-12, abs=2e-12)


def test_encode_delay_refuses_a_wrong_output_or_a_still_event():
    events = blocks.encode_events()
    wave, edges = _encode_wave(events, 250e-12, [400e-12] * len(events), wrong=(5, 3))
    with pytest.raises(measure.MeasureError):
        blocks.encode_result(wave, edges, events, 1.2)
    still = [0, 1, 1, 0]
    wave, edges = _encode_wave(still, 250e-12, [400e-12] * 4)
    with pytest.raises(measure.MeasureError):
        blocks.encode_result(wave, edges, still, 1.2)
    wave, edges = _encode_wave(events, 250e-12, [400e-12] * len(events))
    with pytest.raises(measure.MeasureError):
        blocks.encode_result(wave, edges[:-1], events, 1.2)
    wave["v(hit)"] = wave["v(hit)"][:-1]
    with pytest.raises(measure.MeasureError):
        blocks.encode_result(wave, edges, events, 1.2)


def test_encode_period_grows_with_slow_flags_in_half_nanoseconds():
    assert blocks.encode_period(0.92e-9, 0.45e-9) == pytest.approx(3.0e-9)
    assert blocks.encode_period(0.92e-9, 1.2e-9) == pytest.approx(4.0e-9)
    assert blocks.encode_period(0.92e-9, 2.1e-9) == pytest.approx(5.0e-9)
    assert blocks.encode_period(0.5e-9, 1.0e-9) == pytest.approx(3.0e-9)
    with pytest.raises(RunError):
        blocks.encode_period(0.9e-9, 0.0)
    with pytest.raises(RunError):
        blocks.encode_period(float("nan"), 0.4e-9)


def test_encode_deck_runs_on_the_sparse_solver_at_its_own_tolerance(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sense_latch ml pre_b se clr frst match vdd vss\n.ends\n"
                       ".subckt hit_encoder " + " ".join(f"match[{i}]" for i in range(15, -1, -1))
                       + " hit hit_addr[3] hit_addr[2] hit_addr[1] hit_addr[0] multi vdd vss\n.ends\n")
    deck, edges = blocks.encode_deck_text("header.spice", netlist, 1.2, None, 1.2, 0.6, blocks.encode_events(),
                                          0.9e-9, -1e9, -1e9)
    lines = deck.splitlines()
    assert not any(line.lower().startswith(".option klu") for line in lines)
    options = [k for k, line in enumerate(lines) if line.startswith(".option reltol")]
    assert [lines[k] for k in options] == [".option reltol=2e-4"]
    # after the header, whose reltol it replaces
    assert options[0] > lines.index(".include header.spice")
    assert len(edges) == len(blocks.encode_events())
