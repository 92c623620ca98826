"""Tests of the cell-state reading and flip timing on known waveforms."""
import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from centam.harness import state_node
from centam.measure import MeasureError, cell_bit, cell_states, flip_time, read_wrdata, wrong_cells

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "tests" / "cases" / "write_cells.dat"
VDD = 1.2
NS = 1e-9

# the words held at 2 and 3 ns in write_cells.dat; at 0 ns every cell holds the complement, at 1 ns
# both nodes of every cell sit at half supply
HELD = [0x0000, 0xFFFF, 0x3C5A, 0xC3A5, 0x0001, 0x8000, 0x1234, 0xFEDC,
        0x5555, 0xAAAA, 0x0F0F, 0xF0F0, 0x7FFE, 0x8001, 0x00FF, 0xFF00]
COMPLEMENT = [word ^ 0xFFFF for word in HELD]


def _load(path=CELLS):
    wave = read_wrdata(path)
    return wave["time"], cell_states(wave, state_node)


def _bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# one cell

@pytest.mark.parametrize("q, qb, bit", [(1.2, 0.0, 1), (0.0, 1.2, 0), (0.9, 0.3, 1), (0.3, 0.9, 0),
                                        (1.2, 1.2, None), (0.0, 0.0, None), (0.6, 0.6, None),
                                        (1.2, 0.5, None), (0.5, 1.2, None)])
def test_cell_bit_needs_opposite_levels(q, qb, bit):
    assert cell_bit(q, qb, VDD) == bit


def test_cell_bit_at_twice_the_supply_is_undecided():
    assert cell_bit(1.2, 0.0, 2 * VDD) is None
    assert cell_bit(0.0, 1.2, 2 * VDD) is None


@pytest.mark.parametrize("q, qb, vdd", [("1.2", 0.0, VDD), (np.nan, 0.0, VDD), (1.2, None, VDD), (1.2, 0.0, 0)])
def test_cell_bit_garbled_fails(q, qb, vdd):
    with pytest.raises(MeasureError):
        cell_bit(q, qb, vdd)


# the whole array from a wrdata file

def test_held_words_read_back():
    t, states = _load()
    assert wrong_cells(t, states, HELD, 2.5 * NS, VDD) == []
    assert wrong_cells(t, states, COMPLEMENT, 0.0, VDD) == []


def test_every_cell_wrong_against_the_complement():
    t, states = _load()
    assert len(wrong_cells(t, states, COMPLEMENT, 2.5 * NS, VDD)) == 256
    assert len(wrong_cells(t, states, HELD, 0.0, VDD)) == 256


def test_cells_at_half_supply_are_wrong_either_way():
    t, states = _load()
    assert len(wrong_cells(t, states, HELD, 1 * NS, VDD)) == 256
    assert len(wrong_cells(t, states, COMPLEMENT, 1 * NS, VDD)) == 256


def test_one_wrong_bit_is_found_where_it_is():
    t, states = _load()
    expected = list(HELD)
    expected[7] ^= 1 << 12
    expected[0] ^= 1
    assert wrong_cells(t, states, expected, 2.5 * NS, VDD) == [(0, 0), (7, 12)]


def test_swapped_q_and_qb_reads_every_cell_wrong():
    wave = read_wrdata(CELLS)
    swapped = cell_states(wave, lambda row, col, name: state_node(row, col, {"q": "qb", "qb": "q"}[name]))
    assert len(wrong_cells(wave["time"], swapped, HELD, 2.5 * NS, VDD)) == 256


def test_rows_and_columns_are_not_transposed():
    t, states = _load()
    transposed = [sum(((HELD[row] >> col) & 1) << row for row in range(16)) for col in range(16)]
    assert len(wrong_cells(t, states, transposed, 2.5 * NS, VDD)) > 0


def test_missing_column_fails(tmp_path):
    lines = CELLS.read_text().splitlines()
    rows = [line.split() for line in lines]
    path = tmp_path / "cells.dat"
    path.write_text("\n".join(" ".join(fields[:-1]) for fields in rows) + "\n")
    wave = read_wrdata(path)
    with pytest.raises(MeasureError, match="xcell\\[255\\]_qb"):
        cell_states(wave, state_node)


def test_garbled_or_missing_file_fails(tmp_path):
    lines = CELLS.read_text().splitlines()
    lines[2] = lines[2].replace("e-01", "x-01", 1)
    assert "x-01" in lines[2]
    path = tmp_path / "cells.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_wrdata(path)
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.dat")


def test_partial_states_or_short_expected_fail():
    t, states = _load()
    partial = dict(states)
    del partial[(3, 4)]
    with pytest.raises(MeasureError):
        wrong_cells(t, partial, HELD, 2.5 * NS, VDD)
    with pytest.raises(MeasureError):
        wrong_cells(t, states, HELD[:15], 2.5 * NS, VDD)
    with pytest.raises(MeasureError):
        wrong_cells(t, states, HELD[:15] + [0x10000], 2.5 * NS, VDD)
    with pytest.raises(MeasureError):
        wrong_cells(t, states, HELD, 4 * NS, VDD)


# flip timing

T = np.linspace(0, 4 * NS, 4001)


def ramp(start, end, rising):
    """Half supply is crossed halfway between start and end (in ns)."""
    up = np.clip((T - start * NS) / ((end - start) * NS), 0, 1) * VDD
    return up if rising else VDD - up


def test_flip_to_one_is_the_later_crossing_in_either_order():
    q, qb = ramp(1.0, 1.6, True), ramp(0.8, 1.2, False)      # q at 1.3 ns, qb at 1.0 ns
    assert flip_time(T, q, qb, 1, VDD, after=0.5 * NS) == pytest.approx(1.3 * NS, abs=2e-12)
    q, qb = ramp(0.8, 1.2, True), ramp(1.0, 1.6, False)
    assert flip_time(T, q, qb, 1, VDD, after=0.5 * NS) == pytest.approx(1.3 * NS, abs=2e-12)


def test_flip_to_zero_uses_the_opposite_edges():
    q, qb = ramp(2.0, 2.4, False), ramp(2.5, 2.9, True)     # q at 2.2 ns, qb at 2.7 ns
    assert flip_time(T, q, qb, 0, VDD, after=1 * NS) == pytest.approx(2.7 * NS, abs=2e-12)
    with pytest.raises(MeasureError):
        flip_time(T, q, qb, 1, VDD, after=1 * NS)


def test_flip_before_the_window_or_not_at_all_fails():
    q, qb = ramp(1.0, 1.6, True), ramp(0.8, 1.2, False)
    with pytest.raises(MeasureError):
        flip_time(T, q, qb, 1, VDD, after=1.5 * NS)
    with pytest.raises(MeasureError):
        flip_time(T, np.full_like(T, VDD), np.zeros_like(T), 1, VDD, after=0.0)
    with pytest.raises(MeasureError):
        flip_time(T, q, qb, True, VDD, after=0.0)
    with pytest.raises(MeasureError):
        flip_time(T, q, qb, 2, VDD, after=0.0)


# the benches' own data

def test_write_bench_flips_every_bit_of_its_words():
    write = _bench("write")
    before, after, cycles = write.plan()
    rows = [row for row, _ in write.WRITES]
    assert len(set(rows)) == len(rows) >= 4
    for row in range(16):
        assert before[row] ^ after[row] == (0xFFFF if row in rows else 0)
    for col in range(16):
        written = {(word >> col) & 1 for _, word in write.WRITES}
        assert written == {0, 1}
    assert [(cycle.op, cycle.addr, cycle.din) for cycle in cycles[:len(rows)]] == \
        [("write", row, word) for row, word in write.WRITES]
    assert all(cycle.op != "write" for cycle in cycles[len(rows):])


def test_function_bench_starts_at_the_complement():
    function = _bench("function")
    for held, word in zip(function.held(), function.PATTERN, strict=True):
        assert held ^ word == 0xFFFF
