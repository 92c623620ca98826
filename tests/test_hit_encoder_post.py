"""Tests of the hit encoder bench's post script on synthetic flags and outputs with known delays."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from centam.measure import MeasureError, read_wrdata

_spec = importlib.util.spec_from_file_location("hit_encoder_post", Path(__file__).resolve().parents[1] / "benches/hit_encoder_post.py")
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

VDD = 1.2
FIRST = 1e-9
PERIOD = 2e-9
FLAG_AT = 100e-12
RAMP = 20e-12


def _step(t, times_and_levels, start_level):
    """A wave that ramps linearly to each new level, the ramp centred on its time."""
    v = np.full_like(t, float(start_level))
    level = start_level
    for when, new in times_and_levels:
        if new == level:
            continue
        ramp = np.clip((t - (when - RAMP / 2)) / RAMP, 0.0, 1.0)
        v = v + (new - level) * ramp
        level = new
    return v * VDD


def _waves(words, delays, wrong=None, glitch=None):
    """Flags stepping through words, one event per word, and ideal outputs delayed by delays[name]
    (or delays[name][event]). wrong = (event, output) ends that output at the other level."""
    t = np.arange(0, FIRST + len(words) * PERIOD + 1e-15, 1e-12)
    edges = [FIRST + index * PERIOD + FLAG_AT for index in range(len(words))]
    flags = []
    for bit in range(16):
        flags.append(_step(t, [(when, word >> bit & 1) for when, word in zip(edges, words)], 0))
    outputs = []
    for number, name in enumerate(post.NAMES):
        changes = []
        for index, (when, word) in enumerate(zip(edges, words)):
            delay = delays[name][index] if isinstance(delays[name], list) else delays[name]
            level = post.expected(word)[number]
            if wrong == (index, name):
                level = 1 - level
            changes.append((when + delay, level))
        wave = _step(t, changes, 0)
        if glitch and glitch[1] == name:
            index, _, at = glitch
            dip = np.abs(t - (edges[index] + at)) < 30e-12
            wave = np.where(dip, VDD - wave, wave)
        outputs.append(wave)
    return t, flags, outputs


DELAYS = {"hit": 100e-12, "hit_addr0": 150e-12, "hit_addr1": 160e-12, "hit_addr2": 170e-12,
          "hit_addr3": 180e-12, "multi": 250e-12}
WORDS = [0x0001, 0x0000, 0x8000, 0x8001, 0x8000, 0x0020, 0x0400, 0xFFFF, 0x0000]


def test_expected_outputs():
    assert post.expected(0x0000) == [0, 0, 0, 0, 0, 0]
    assert post.expected(0x0001) == [1, 0, 0, 0, 0, 0]
    assert post.expected(0x8000) == [1, 1, 1, 1, 1, 0]
    assert post.expected(0x0420) == [1, 1, 0, 1, 0, 1]
    assert post.expected(0x4000) == [1, 0, 1, 1, 1, 0]


def test_known_delays():
    t, flags, outputs = _waves(WORDS, DELAYS)
    events = post.encoder_events(t, flags, outputs, VDD)
    assert len(events) == len(WORDS)
    assert all(not event["wrong"] for event in events)
    worst, overall, where = post.worst_delays(events)
    for name, delay in DELAYS.items():
        assert worst[name] == pytest.approx(delay, abs=1e-12)
    assert overall == pytest.approx(250e-12, abs=1e-12)
    assert where[1] == "multi"
    # event 2 (0 to 8000) moves hit and every address bit, not multi
    assert set(events[2]["delays"]) == {"hit", "hit_addr0", "hit_addr1", "hit_addr2", "hit_addr3"}


@pytest.mark.parametrize("order", [(100e-12, 300e-12), (300e-12, 100e-12)])
def test_worst_of_unequal_events_in_either_order(order):
    delays = dict(DELAYS)
    delays["hit"] = [order[0], order[1]] + [100e-12] * (len(WORDS) - 2)
    t, flags, outputs = _waves(WORDS, delays)
    worst, overall, where = post.worst_delays(post.encoder_events(t, flags, outputs, VDD))
    assert worst["hit"] == pytest.approx(300e-12, abs=1e-12)
    assert overall == pytest.approx(300e-12, abs=1e-12)
    assert where == (order.index(300e-12), "hit")


def test_wrong_level_is_counted():
    t, flags, outputs = _waves(WORDS, DELAYS, wrong=(3, "hit_addr2"))
    events = post.encoder_events(t, flags, outputs, VDD)
    assert events[3]["wrong"] == ["hit_addr2"]
    # the next event expects hit_addr2 to stay high from a low start, so it sees no edge there either
    assert events[4]["wrong"] == ["hit_addr2"]
    assert sum(len(event["wrong"]) for event in events) == 2


def test_glitch_on_a_steady_output_sets_its_delay():
    # 0x8000 to 0x8001 leaves hit high; a dip 400 ps after the flag is a hazard to be timed
    t, flags, outputs = _waves(WORDS, DELAYS, glitch=(3, "hit", 400e-12))
    events = post.encoder_events(t, flags, outputs, VDD)
    assert events[3]["delays"]["hit"] == pytest.approx(400e-12 + 30e-12, abs=2e-12)


def test_event_without_a_flag_change_fails():
    t, flags, outputs = _waves([0x0001, 0x0001], DELAYS)
    with pytest.raises(MeasureError, match="changes no flag"):
        post.encoder_events(t, flags, outputs, VDD)


def test_output_that_never_moves_fails():
    t, flags, outputs = _waves([0x0001, 0x0000], DELAYS)
    with pytest.raises(MeasureError, match="multi"):
        post.worst_delays(post.encoder_events(t, flags, outputs, VDD))


def test_short_record_fails():
    t, flags, outputs = _waves(WORDS, DELAYS)
    with pytest.raises(MeasureError, match="no whole event"):
        post.encoder_events(t[t < 0.9e-9], [f[t < 0.9e-9] for f in flags], [o[t < 0.9e-9] for o in outputs], VDD)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "hit_encoder.txt"
    path.write_text("time v(hit)\n0 0\n1e-9 nan-ish\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(hit)"])
    path.write_text("time v(hit)\n0 0\n1e-9 1.2\n")
    with pytest.raises(MeasureError, match="no column"):
        read_wrdata(path, post.FLAGS)
