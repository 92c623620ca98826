import pytest

from centam.harness import Cycle, RunError
from centam.modes import expected_flags

WORDS = [0x1000 + row for row in range(16)]


def test_clear_write_and_search():
    cycles = [Cycle("search", WORDS[3]), Cycle("clear"), Cycle("search", WORDS[3]), Cycle("write", 0xBEEF, 3),
              Cycle("idle"), Cycle("search", 0xBEEF)]
    assert expected_flags(cycles, WORDS, 0xFFFF) == [1 << 3, 0, 0, 0, 0, 1 << 3]


def test_flags_hold_through_a_write_after_a_clear():
    cycles = [Cycle("search", WORDS[5]), Cycle("clear"), Cycle("write", WORDS[5], 5), Cycle("idle")]
    assert expected_flags(cycles, WORDS, 0xFFFF) == [1 << 5, 0, 0, 0]


def test_mask_leaves_columns_out_but_never_column_15():
    cycles = [Cycle("search", WORDS[2] ^ 1 << 4, mask=1 << 4), Cycle("search", WORDS[2] ^ 1 << 15, mask=0x7FFF)]
    # every word shares bit 15 = 0 with WORDS[2], so all sixteen match with fifteen columns masked
    assert expected_flags(cycles, WORDS, 0xFFFF) == [1 << 2, 0]
    assert expected_flags([Cycle("search", WORDS[2], mask=0x7FFF)], WORDS, 0x0005) == [0x0005]


def test_invalid_words_read_as_misses_and_duplicates_both_match():
    words = list(WORDS)
    words[9] = words[4]
    assert expected_flags([Cycle("search", words[4])], words, 0xFFFF) == [(1 << 4) | (1 << 9)]
    assert expected_flags([Cycle("search", words[4])], words, 1 << 9) == [1 << 9]


def test_sleep_drops_flags_until_the_next_search():
    cycles = [Cycle("search", WORDS[1]), Cycle("idle", clock=False, sleep=True), Cycle("idle", clock=False),
              Cycle("search", WORDS[1])]
    assert expected_flags(cycles, WORDS, 0xFFFF) == [1 << 1, 0, 0, 1 << 1]


def test_garbled_inputs_fail():
    with pytest.raises(RunError):
        expected_flags([Cycle("search", 1)], WORDS[:15], 0xFFFF)
    with pytest.raises(RunError):
        expected_flags([Cycle("search", 1, mask=1 << 15)], WORDS, 0xFFFF)
    with pytest.raises(RunError):
        expected_flags([Cycle("write", 1, 16)], WORDS, 0xFFFF)
    with pytest.raises(RunError):
        expected_flags([Cycle("erase")], WORDS, 0xFFFF)
    with pytest.raises(RunError):
        expected_flags([Cycle("search", 1, sleep=True)], WORDS, 0xFFFF)
    with pytest.raises(RunError):
        expected_flags([Cycle("search", 1 << 16)], WORDS, 0xFFFF)
