"""Tests of the hit path bench's post script on synthetic se, flags and wake outputs."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from centam.measure import MeasureError

_spec = importlib.util.spec_from_file_location("hit_path_post", Path(__file__).resolve().parents[1] / "benches/hit_path_post.py")
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

VDD = 1.2
SE_AT = 1.0e-9
RAMP = 20e-12
WORDS = [0x0000, 0x0001, 0x8000, 0x0003, 0xFFFF, 0x0000]


def _ramps(t, changes, start):
    v = np.full_like(t, float(start))
    level = start
    for when, new in changes:
        if new != level:
            v = v + (new - level) * np.clip((t - (when - RAMP / 2)) / RAMP, 0.0, 1.0)
            level = new
    return v * VDD


def _waves(delays, wrong=None):
    t = np.arange(0, post.FIRST + len(WORDS) * post.PERIOD, 1e-12)
    starts = [post.FIRST + index * post.PERIOD for index in range(len(WORDS))]
    se = np.zeros_like(t)
    for start in starts:
        se += _ramps(t, [(start + SE_AT, 1), (start + 3e-9, 0)], 0)
    waves = []
    for number, name in enumerate(post.NAMES):
        changes = []
        for index, (start, word) in enumerate(zip(starts, WORDS)):
            level = post.expected(word)[number]
            if wrong == (index, name):
                level = 1 - level
            changes.append((start + SE_AT + delays.get(name, 300e-12), level))
        waves.append(_ramps(t, changes, 0))
    return t, se, waves


def test_delays_from_se():
    t, se, waves = _waves({"hit": 500e-12, "multi": 700e-12})
    events = post.path_events(t, se, waves, VDD)
    worst, _ = post.worst_delays(events)
    assert worst["hit"] == pytest.approx(500e-12, abs=3e-12)
    assert worst["multi"] == pytest.approx(700e-12, abs=3e-12)
    assert worst["match0"] == pytest.approx(300e-12, abs=3e-12)
    assert sum(len(event["wrong"]) for event in events) == 0


def test_wrong_level_is_counted():
    t, se, waves = _waves({}, wrong=(3, "hit_addr1"))
    events = post.path_events(t, se, waves, VDD)
    assert "hit_addr1" in events[3]["wrong"]


def test_missing_se_edge_fails():
    t, se, waves = _waves({})
    with pytest.raises(MeasureError):
        post.path_events(t, np.zeros_like(se), waves, VDD)
