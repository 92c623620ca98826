"""What the macro's pins must show after each cycle of a run that uses valid bits, clear, mask and sleep."""

from centam.harness import BITS, WORDS, RunError

COMPARED_ALWAYS = 1 << (BITS - 1)    # column 15 carries the replica's always-miss bit, so it is never masked


def _check_word(value, what, top=(1 << BITS) - 1):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
        raise RunError(f"{what} is not a word from 0 to {top:#x}: {value!r}")
    return value


def expected_flags(cycles, words, valid):
    """Flag word after each cycle, from the stored words and valid bits that the run starts with.

    A write stores its word and sets its valid bit, a clear empties every valid bit and drops every flag, a
    search raises the flags of valid words equal to the key outside the masked columns, and sleep drops every
    flag until the next search. Idle cycles hold the flags.
    """
    if len(words) != WORDS:
        raise RunError(f"{len(words)} stored words, expected {WORDS}")
    words = [_check_word(word, f"word {row}") for row, word in enumerate(words)]
    valid = _check_word(valid, "valid bits")
    flags, result = 0, []
    for k, cycle in enumerate(cycles):
        if cycle.sleep and cycle.op != "idle":
            raise RunError(f"cycle {k}: an operation while asleep")
        if cycle.op == "clear":
            valid, flags = 0, 0
        elif cycle.op == "write":
            row = cycle.addr
            if not 0 <= row < WORDS:
                raise RunError(f"cycle {k}: address {row}")
            words[row] = _check_word(cycle.din, f"cycle {k} data")
            valid |= 1 << row
        elif cycle.op == "search":
            mask = _check_word(cycle.mask, f"cycle {k} mask", COMPARED_ALWAYS - 1)
            key = _check_word(cycle.din, f"cycle {k} key")
            flags = sum(1 << row for row in range(WORDS)
                        if (valid >> row) & 1 and (words[row] ^ key) & ~mask & ((1 << BITS) - 1) == 0)
        elif cycle.op != "idle":
            raise RunError(f"cycle {k}: unknown operation {cycle.op!r}")
        if cycle.sleep:
            flags = 0
        result.append(flags)
    return result
