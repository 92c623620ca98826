"""Tests of the trim bench's post script on printed logs with known answers."""
import importlib.util
from pathlib import Path

import pytest

from centam.measure import MeasureError

_spec = importlib.util.spec_from_file_location("trim_post", Path(__file__).resolve().parents[1] / "benches/trim_post.py")
trim_post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim_post)


def _log(settled, first, hits):
    lines = ["Circuit: CENTAM trim bench", "some ngspice chatter = here"]
    for code in range(16):
        lines.append(f"delay_first_c{code}_ps = {first[code]}")
        lines.append(f"delay_settled_c{code}_ps = {settled[code]}")
        lines.append(f"hit_settled_c{code} = {hits[code]}")
    return "\n".join(lines) + "\n"


# steps alternate 50 and 60 ps, starting with 60: span 7 x 50 + 8 x 60 = 830 ps
SETTLED = [300.0]
for _code in range(1, 16):
    SETTLED.append(SETTLED[-1] + (60.0 if _code % 2 else 50.0))
FIRST = [value + (3.0 if code == 7 else 1.0) for code, value in enumerate(SETTLED)]
HITS = [1, 1, 0] + [0] * 13


def test_known_span_steps_and_passing_code():
    figures = trim_post.replica_figures(_log(SETTLED, FIRST, HITS))
    assert figures["span_ps"] == pytest.approx(830.0)
    assert figures["step_min_ps"] == pytest.approx(50.0)
    assert figures["step_max_ps"] == pytest.approx(60.0)
    # code 7's first search is 2 ps slower than the others': its step in grows by 2, the next shrinks by 2
    assert figures["step_min_first_ps"] == pytest.approx(48.0)
    assert figures["step_max_first_ps"] == pytest.approx(62.0)
    assert figures["first_settled_diff_max_ps"] == pytest.approx(3.0)
    assert figures["passing_code"] == 2
    assert figures["code0_fails"] == 1


def test_code_0_passing_is_reported():
    figures = trim_post.replica_figures(_log(SETTLED, FIRST, [0] * 16))
    assert figures["passing_code"] == 0
    assert figures["code0_fails"] == 0


def test_no_passing_code_gives_16():
    assert trim_post.replica_figures(_log(SETTLED, FIRST, [1] * 16))["passing_code"] == 16


def test_later_flags_do_not_move_the_pass():
    hits = [1, 1, 1, 1, 0, 1, 0] + [0] * 9
    assert trim_post.replica_figures(_log(SETTLED, FIRST, hits))["passing_code"] == 4


def test_falling_delays_give_a_negative_step():
    figures = trim_post.replica_figures(_log(SETTLED[::-1], FIRST[::-1], HITS))
    assert figures["span_ps"] == pytest.approx(-830.0)
    assert figures["step_max_ps"] < 0


def test_missing_line_fails():
    text = _log(SETTLED, FIRST, HITS).replace("delay_settled_c9_ps", "delay_settled_c9_xx")
    with pytest.raises(MeasureError):
        trim_post.replica_figures(text)


def test_garbled_number_fails():
    text = _log(SETTLED, FIRST, HITS).replace("delay_first_c3_ps = 471.0", "delay_first_c3_ps = 4e71.0x")
    with pytest.raises(MeasureError):
        trim_post.replica_figures(text)


def test_line_printed_twice_fails():
    text = _log(SETTLED, FIRST, HITS) + "hit_settled_c5 = 0\n"
    with pytest.raises(MeasureError):
        trim_post.replica_figures(text)


def test_flag_that_is_a_voltage_fails():
    hits = list(HITS)
    hits[1] = 1.2
    with pytest.raises(MeasureError):
        trim_post.replica_figures(_log(SETTLED, FIRST, hits))


def test_flag_that_is_a_voltage_after_the_pass_fails():
    hits = list(HITS)
    hits[9] = 1e-7
    with pytest.raises(MeasureError):
        trim_post.replica_figures(_log(SETTLED, FIRST, hits))


def test_empty_log_fails():
    with pytest.raises(MeasureError):
        trim_post.replica_figures("")


def test_transient_cpu_is_read_once():
    assert trim_post.transient_cpu("x\nTransient analysis time = 163.736\nTransient timepoints = 9374\n") == 163.736
    with pytest.raises(MeasureError):
        trim_post.transient_cpu("Transient timepoints = 9374\n")
    with pytest.raises(MeasureError):
        trim_post.transient_cpu("Transient analysis time = 1\nTransient analysis time = 2\n")
