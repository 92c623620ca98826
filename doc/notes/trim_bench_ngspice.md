# Trim bench pitfalls in ngspice

## What failed

The first trim bench stopped before the transient with "repeat start time value 2e-09 for pwl voltage source does not match any time point". Later, every flag printed by the bench read as the raw matchline flag voltage (1.2 or 1e-7), not as 0 or 1, and a file named `half` appeared in the run folder.

## Cause

A PWL repeat time `r=` must match one of the listed time points exactly, and 2n did not match after numparam had rewritten the list. In a .control block, `let hit = v_flag > half` is parsed as `let hit = v_flag` with its output redirected to a file named `half`.

## Fix

Each periodic phase (pre_b, se_en, sl[15]) is now one 10 ns period that starts at 0 and repeats with `r=0`. The code bits are written out in full. The comparison uses `gt` (`let hit = v_flag gt half`). The post script also rejects any flag that is not exactly 0 or 1, which is how this failure was caught.
