# Verification cost

## Where the CPU goes

Every macro run costs about the same per nanosecond of circuit time: some 5,000 PSP devices are
evaluated at every Newton iteration, and the model evaluation is about 85 % of a transient's time
("Transient load time" against "Transient analysis time" in ngspice's rusage). Parsing and expanding
the macro costs another 14 to 20 s per ngspice process, most of it in the kit's MOS wrapper, which
includes its parameter file inside every instance. So a run gets cheaper only with fewer time points,
fewer iterations per point, or fewer processes.

The levers below were measured one at a time with `signoff sim` on the same netlist (the macro with
the wire loads on rml and the flags and the clamps held by frst, extracted core). CPU is ngspice's own
time as the bench prints it. The machine was shared with other runs, so CPU times carry 10 to 30 % of
noise between runs made at different times; each A/B pair was run side by side.

## Step limit and charge floor of the long runs

The function, modes, search and window benches held the step to 0.05 ns after 'timestep too small'
stops. The stop is not the clock buffer's (timestep-too-small.md), and it reappears at every looser
setting that was tried on the function bench, so the limit stays where nothing else held:

| function bench at tt | first run | CPU | correct_flags |
|---|---|---|---|
| reltol 1e-3, chgtol 1e-13, 0.5 ns | stopped at 0.377 ns after 60 s, run again at 0.05 ns with the default floor (the settings before) | 2097 s in all | 512 |
| reltol 1e-3, chgtol 1e-13, 0.1 ns | stopped at 222.7 ns after 629 s, run again as above | 2540 s in all | 512 |
| reltol 1e-3, chgtol 1e-13, 0.05 ns | ran through | 1685 s | 512 |

The first 14 cycles of the same sequence, run by hand at tt, gave the split behind this: 3898 time
points and 13,033 iterations at 0.05 ns, 3104 and 10,455 with chgtol 1e-13 (1 rejected point against
331), and 1119 and 7296 with chgtol 1e-13 and no step limit. The charge floor is what the truncation
error test allows on each charge (reltol times chgtol when the charge is smaller than chgtol), and
1e-14 rejects steps on nodes that move by microvolts. It also moves timing: sense enable in the same
14 cycles came 27 ps later with chgtol 1e-13, about 2 %. So it is kept only where the figures are
counts: the function bench, and the modes bench at tt (at ss it also reports the wake peak, a level,
and keeps the default).

The search and window benches had their step limit taken off. At tt the search bench gave
search_time_ns 1.4097 against 1.4096 and wake_time_ns 1.8442 against 1.8434 (0.04 %), the model
figures within 0.01 %, and its macro transient took 290 s against 367 s. A run that stops is run once
more at 0.05 ns by the harness.

## Tolerance of the sense transient

The sense transient ran at the header's reltol 1e-4. Five samples at tt and at ss, each pair run side by
side:

| corner, setting | match_margin_mv | miss_margin_mv | se_slack_ps | CPU a sample |
|---|---|---|---|---|
| tt, reltol 1e-4 (before) | 508.3 | 544.8 | 334.4 | 294 to 309 s |
| tt, reltol 2e-4 | 509.6 | 544.5 | 333.1 | 223 to 231 s |
| tt, chgtol 3e-14 | 505.9 | 542.9 | 330.7 | 212 to 217 s |
| tt, chgtol 1e-13 | stopped in sample 2 | | | 155 to 160 s |
| tt, reltol 1e-3 | stopped in sample 1 | | | |
| ss, reltol 1e-4 (before) | 449.0 | 559.0 | 682.3 | 334 to 339 s |
| ss, reltol 2e-4 | 450.5 | 557.4 | 678.8 | 282 to 291 s |

The figures are the rows' worst over the five samples. At tt the reltol 2e-4 and chgtol 3e-14 runs applied
the tolerance to the trim sweep as well; the ss run applied it to the sense transient alone, which is
what the bench now does. reltol 2e-4 moved every row's figure by at most 0.5 % (the most any one sample
moved was 1.1 %, se slack of sample 4 at tt, not the worst sample), and chgtol 3e-14 moved se slack by
1.1 %, so only reltol 2e-4 is kept. Every sample passed at code 0 in every run. The trim sweep keeps
1e-4, because its code-0 decision sits within numerical tolerance of the capture boundary at some
corners (code0-after-extraction.md).

## Encoder block run

The model's T_ENCODE block run stepped 35 flag words at a 5 ns period, with every matchline that missed
ramping down and precharging again in each step, and held its step to 50 ps. It took 225 s at tt and
458 s at ss, more than the rest of the block runs. It now steps each flag alone in turn (20 words, so
every flag still rises and falls once and every address bit moves both ways), keeps a matchline low
across consecutive misses, so that only the latches whose flag changes switch, and lets the error
control choose the step. With the held matchlines and a 3 ns period, T_ENCODE at tt went from 0.4412
to 0.4408 ns (0.09 %) and the run took 178 s; at ss the 3 ns period alone gave 0.7137 against 0.7142 ns.
In the clean-clone run K the 3 ns period broke the planted flag_driver_length fault: its slowed
flags had not settled by the event's read point, so the block run failed instead of the fault's row,
and the fault was reported as not caught. The period is now sized from the capture run's flag delays
(se, the slower flag edge and 1.5 ns for the encoder and the read, in whole half nanoseconds, at least
3 ns), which keeps 3 ns for the circuit as drawn and gives the slowed flags room.

## Not changed

The trim sweeps (every macro bench runs one per corner or sample) keep reltol 1e-4 for the reason above.
A sweep and the run after it cannot share one ngspice process, because their cells start from different
words and ngspice takes initial conditions only at a fresh expansion; `alterparam` with `reset`
expands the netlist again: on the macro a reset and a 0.2 ns transient took 15.8 s, where a whole new
process with the same transient took 14.9 s. The pins bench at reltol 2e-4 (in its own
deck, against the header's 1e-4) stopped at ss with a captured output at 0.735 V, neither low nor high,
where the run at 1e-4 gave hold_ps -259.0 in 740.6 s, so it keeps the header's tolerance. The cosimulation keeps its 0.1 ns step
limit and the default charge floor: at ss it gave fuse code 3 in 1049.5 s of transient CPU, 979.2 s with
no step limit (7 % less, not worth a run that has no rerun), and with chgtol 1e-13 it stopped with
'timestep too small'. The power, standby and write benches are as they were.

## Third attempt: what is left to cut

The two earlier attempts are the levers above (commit e01c46b, 7 % less bench CPU in run N than in run M
on one machine) and the search for what starts 'timestep too small' (timestep-too-small.md). This one
took the macro runs apart with ngspice's `rusage all`, by hand on decks that `signoff sim` wrote at tt,
on the 8-core machine of runs M and N with up to eight runs at once.

A trim sweep at tt (one code, 6.8 ns) took 96 s: 20.2 s of subcircuit and parameter expansion, 10.3 s of
parsing and 75 s of transient, 1248 Newton iterations at 51 ms each on 20,342 equations, 85 % of it in
the devices' load. The power-up from the initial conditions to the first edge (2 ns) took 675 of the
1248 iterations at the header's reltol 1e-4 and 268 at 1e-3. A run cannot take its power-up at a looser
tolerance than the rest: ngspice's `option` command between `stop` and `resume` leaves the running
transient's reltol as it was (checked on an RC deck: the option listing still gives the old value, and
the iterations per nanosecond did not change).

The function bench's transient at tt, whole and side by side (the trim sweep, 93.6 s, not counted):

| setting | CPU | Newton iterations | accepted points | flags |
|---|---|---|---|---|
| reltol 1e-3, chgtol 1e-13, 0.05 ns limit (the bench) | 2636 s | not printed | 11,950 | 512 correct, no hold error |
| reltol 2e-3 | 2685 s | 37,274 | 11,950 | every flag word the same |
| reltol 3e-3 | 2558 s | 36,936 | 11,949 | every flag word the same |
| method trap, reltol 1e-3 | 2851 s | 39,476 | 11,951 | |

With the step held to 0.05 ns the limit sets the number of points, and Newton takes about 3.1
iterations a point whatever the tolerance, so a looser tolerance buys nothing here; the first 30 ns
without the limit took as many iterations as with it (timestep-too-small.md). The whole bench at tt,
ss and ff took 2729.9, 2903.8 and 2653.1 s, as in run N.

The model's block runs, which the search bench runs at each of its five corners and the cosim bench at
two, took 582 s of the search bench's 1206 s at tt: the search path 241.6 s, the encoder 297.8 s, the
capture and dc runs the rest. The encoder run was the one deck without KLU and ran at the header's
reltol 1e-4, with 1945 of its 6755 time points rejected:

| encoder block run at tt | CPU | T_ENCODE |
|---|---|---|
| Sparse solver, reltol 1e-4 (before) | 261 s | 323.65 ps |
| KLU, reltol 1e-4 | 225 s | 323.65 ps |
| KLU, reltol 2e-4 | 169 s | 323.86 ps (+0.07 %) |
| KLU, reltol 1e-3 | 114 s | 327.53 ps (+1.2 %) |

KLU at reltol 2e-4 went into b8a6471 and ran at every corner of the search bench and in run O, but in
the cosim bench at ff (the ff process at the trim conditions, 1.2 V and 27 C) ngspice stopped the
encoder run with 'singular matrix', naming the noise node NOI of a PSP instance in the encoder
(timestep-too-small.md), and run O's cosim run at ff shows the same warning. The same deck on the
Sparse solver ran through (177 s). So the encoder run is back on the Sparse solver at the header's
tolerance, as before; the gain is given up. The capture runs take KLU, which ran at all seven block
run conditions tried (the search bench's five corners, the cosim bench's two). The search path run (two codes, 180 s) was tried at reltol 2e-4 (136 s)
and 1e-3 (90 s), but its parameters moved by up to 1.7 % (the miss slope) and 5.1 %, so it keeps the
header's tolerance. The pins bench's own deck is the other one without KLU. With KLU its operating
point failed at ss ('Transient op failed, timestep too small', node xb_clk.net1 named) and ngspice
reported a singular matrix at ff, both in the first of its ten trials, so it keeps the Sparse solver.

The planted fault flag_driver_length reran the whole search bench at ss (1364 s in run N, the longest
of the faults, which signoff runs after every spec bench). It is aimed at the window bench's row
window_top instead, the same searches at one fixed code with no sweep and no block runs: with the
patch applied to a copy, the window bench at ss gave 4.5668 ns against 2.85 ns in 626.2 s.

What is left: every macro bench costs its simulated nanoseconds times about 3 to 9 Newton iterations a
point, each a load of some 5,000 PSP instances on one thread. Of the tolerances and step settings tried
in the three attempts, those that keep the figures within 1 % take at most about 30 % off any one
bench, and the simulated nanoseconds are the rows, corners, samples and timed searches, which stay. So
half of run M's CPU is out of reach with what was tried, and ci:cpu_sum, ci:wall_time and
ci:function_cpu stay in signoff/pending with their best figures. What could still move it is outside
the benches' settings: a cheaper evaluation of the kit's MOS model, or fewer devices in the macro.

## Fourth attempt: the cosimulation's step control and the order of the runs

The third attempt left the clean-clone run at 118.4 minutes on the 8-core machine (run O), within
two minutes of the 120-minute cut-off, so a CI machine a little slower than this one stops it. The
timeline of run O shows where the wall time went: the cosimulation runs start at 65 minutes, after
the sense samples that the specification's rows ask for first, and take 40 minutes each, so for the
last ten minutes of the spec check six of the eight cores stood idle; then the planted faults ran for
12.3 minutes, the longest of them the modes bench at tt. This attempt went after those two, and
measured each change side by side on decks that run O wrote (the same macro netlist), with `rusage all`.

Each cosimulation log starts with "Reducing trtol to 1 for xspice 'A' devices": ngspice sets the
truncation error factor of the whole circuit from 7 to 1 once it holds an XSPICE device, and here
those are only the bridges and the controller's d_cosim, which are event-driven. `set xtrtol=7` in
the deck's control section keeps the default:

| cosimulation, trim conditions | trtol | fuse code | latch errors | edges checked | transient CPU |
|---|---|---|---|---|---|
| ss process | 1 (before) | 3 | 0 | 20 | 1688.8 s |
| ss process | 7 | 3 | 0 | 20 | 977.6 s (15,776 iterations, 3954 points) |
| ff process | 1 (before) | 3 | 0 | 20 | 1702.4 s |
| ff process | 7 | 3 | 0 | 20 | 965.5 s (14,453 iterations, 4020 points) |

The run stops on the controller's finished at 214.18 ns (ss) and 214.15 ns (ff) either way. The
figures are codes and counts, and the 0.1 ns step limit stays.

The encoder block run goes to reltol 2e-4 and stays on the Sparse solver, which ran through at the ff
process's trim conditions where KLU had found a singular matrix. T_ENCODE moved from 323.65 to
323.86 ps at tt and from 263.95 to 264.44 ps (0.19 %) at the ff process at 1.2 V and 27 C, with
20,028 and 20,203 Newton iterations against 25,358 and 25,021 (about a fifth less).

The sense transient goes from reltol 2e-4 to 3e-4. On eight of run O's samples (the worst of each row
among them, and one of every corner) every flag stayed right and the figures moved as follows:

| sample | match_margin_mv | miss_margin_mv | se_slack_ps |
|---|---|---|---|
| ff 3 | 578.2 to 578.5 | 543.6 to 542.9 | 235.8 to 235.0 |
| ff 2 | 576.2 to 574.9 | 553.2 to 552.5 | 242.1 to 241.4 |
| ff 5 | 560.5 to 562.2 | 583.8 to 584.2 | 262.2 to 262.3 |
| sf 5 | 407.0 to 405.6 | 567.5 to 568.5 | 577.7 to 575.8 |
| sf 3 | 415.8 to 416.7 | 537.2 to 535.5 | 532.7 to 531.8 |
| tt 3 | 526.9 to 525.9 | 560.8 to 561.4 | 369.7 to 368.6 |
| ss 5 | 445.1 to 447.1 | 574.9 to 573.9 | 796.4 to 796.8 |
| fs 3 | 631.2 to 636.1 | 572.5 to 568.8 | 262.9 to 260.4 |

The rows' worst figures (match at sf 5, miss at sf 3, slack at ff 3) moved by 0.34 % at most, and the
largest move of any sample was 0.95 % (se slack of fs 3). Four of the samples run side by side at both settings
took 3071 against 3430 Newton iterations (ff 3), 3349 against 3757 (fs 3), 3492 against 4032 (ss 5) and
3146 against 3593 (tt 3), and 10 to 16 % less transient CPU (249.3 against 278.5 s at ff 3).

The planted fault flag_reset_on_wake (a clear that leaves the flags standing) was caught only by the
modes bench, the one bench with a clear, which at tt took 724 s in run O's fault stage. The standby
bench at ff now ends on a clear after the wake's search and checks that the flags and wake outputs
fall; the fault is aimed at its row sleep_wake_outputs. With the patch applied to a copy the standby
bench at ff gave 4 wrong outputs (flags 0008 and hit, hit_addr and multi still up after the clear) in
408.9 s; without it 0 wrong outputs in 424 s, leakage 0.8542 uA and wake peak 6.71 % as before.

signoff starts the runs in the order of the rows, the specification's first, so the project's own rows
now ask for the longest runs first (modes at ss, pins at ss and ff, modes at tt, window) and the five
short write samples last. Replayed on run O's timeline with the cosimulation at 0.55 of its time, the
spec check ends at about 88 minutes with this order and at 92 with the old one.

Run P, a clean-clone run at 23f23ac with the changes above, was stopped after 64 minutes because the
function bench at ff and ss had run into its 60-minute time-out (function-timeout-under-load.md). A
split of its sequence into two runs side by side did not help under CI's load (run Q, stopped after
20 minutes), so the bench keeps one run and its time-out is 90 minutes.

Tried and not kept:

- Tolerances on the function bench (its first 60 ns at tt, eight runs side by side): vntol 1e-4 took
  4112 Newton iterations against 4204, vntol 1e-5 4157, abstol 1e-10 4182, reltol 1e-2 4016, reltol
  1e-2 with vntol 1e-4 and abstol 1e-9 3915, reltol 5e-3 4086, itl4 = 4 4204, all with 1322 to 1326
  points. At a 0.05 ns step Newton needs about three iterations a point whatever the tolerance.
- The power-up from the initial conditions (2 ns, 605 iterations in a trim sweep at reltol 1e-4): with
  every node of the circuit given its value at 2 ns as an initial condition it still took 279, and with
  only the supplies, matchlines, search, bit and word lines and the control nets 808. A bench cannot
  know every node's rest value before its own power-up, so this stays.
- The pins bench: one trial of its deck alone took 111.7 s, 6150 iterations for 1188 accepted and 451
  rejected points on about 1500 devices (14 ms an iteration). Its ten trials are a bisection, each on
  the last, and were left as they are.
