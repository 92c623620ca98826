# Function bench stopped by its time-out under CI's load

## What failed

Run P, a clean-clone run of .ci/run at 23f23ac on the 8-core machine of runs M to O, was stopped by
hand after 64 minutes, because signoff had already ended the function bench at ff and at ss with its
60-minute time-out: ngspice had reached 547.1 ns (ff) and 485.1 ns (ss) of the 552 ns run. The same
decks had finished in run O in 52.8 minutes (ff) and 58.0 minutes (ss) of wall time, and the bench at tt
finished in run P with 2924.7 s of CPU.

## Cause

The function bench was one ngspice run of about 3000 s of CPU, which starts with the first eight runs
of the spec check. For the first 20 minutes it shares the machine with the five search benches, each of
which runs its model block runs beside its own transient, so 13 ngspice processes run on 8 cores and
the function runs get about 0.6 of a core. At ss that left the bench two minutes inside its time-out
in run O, and any slower start runs into it: run P's search benches took 1226 to 1459 s of CPU against
1107 to 1213 s in run O, because the encoder block run is back on the Sparse solver.

## Fix

The bench's time-out is 90 minutes. ss would have finished at about 68 minutes in run P (485 of 552 ns
at 60 minutes), and a slower machine needs the rest. The time-out only guards against a hung run; the
figure stays a count of 512 flags.

A split of the sequence into two transients side by side was tried first (commit 59f8c8e): the 16
writes and 16 searches in one, and from the written words the last search again, the idle cycle, the
rewrite, the 16 one-bit misses and the 50 ns hold in the other, 322 and 242 ns. Under CI's load it
did not help. Run Q at 59f8c8e had 15 ngspice processes on the 8 cores for its first 15 minutes (the
five search benches with their block runs, and two halves for each of three function corners), so
each half got about half a core and had simulated only 62 to 74 ns after 15 minutes. The halves
would not have finished much sooner than the single run, and the two extra parses and power-ups cost
CPU. Run Q was stopped there and the split taken back. The bench's CPU a corner stays open in
signoff/pending (ci:function_cpu).

## The pins bench at ss

Run S, a clean-clone run of .ci/run at 6882994 on the same machine, ended in SIGNOFF FAIL on one item
alone: signoff stopped the pins bench at ss with its 25-minute time-out after the eighth trial of its
bisection, at 1281.9 s of CPU. The same bench finished in run R with 1371.2 s of CPU inside the same
time-out. Every other row was met and all four faults were caught. Run S's benches took 5 to 10 %
more CPU than run R's on the same decks (function 16,825 s against 15,681 s, sense 10,490 s against
9670 s), and the four configurations of the drawn parts ran beside the macro's first runs for about
four minutes; how much each of the two added to the pins bench's wall time was not measured. Its time-out is now 40 minutes, on the same reasoning as the function bench's: it only guards
against a hung run, and the figure stays the hold time found by the bisection. No clean-clone run of
.ci/run was made after this change.
