# Code 0 passing once the core was extracted

## What failed

With the extracted core in the macro and its matchlines moved to Metal5, the trim sweeps of
`signoff sim signoff/centam.toml sense --corner ff` read every flag low at code 0 in all five
samples. At tt this would fuse code 3 on every die, and the trim would not act.

## Cause

The move to Metal5 took about 8 fF of wiring off each matchline but only about 4 fF off rml, and the
estimated wire loads still put 7 fF on rml for a tap from column 8, past the eight pad cells, to
se_gen and the trim bank beside the latches. So the replica slowed against the array by more than
one step.

## Fix

se_gen and the trim bank now sit at the far end of the replica row, next to the always-miss cell,
so rml needs no tap. se and pre_b run back across the row instead, and their estimated loads grew
from 12 and 13 fF to 26 fF each, which moves se by a few picoseconds. The search bench at tt on the
extracted core then read flags 099e at code 0 and passed at code 1
(`signoff sim signoff/centam.toml search --corner tt`, search time 1.279 ns at code 4).
