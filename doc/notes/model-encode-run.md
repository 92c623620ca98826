# The model's encoder delay from a block run

The real-number model moves hit, hit_addr and multi T_ENCODE after the flags. T_ENCODE was a typed
default of 0.3 ns, and no row judged the model's wake outputs. It now comes from a fourth block run in
centam/blocks.py for every bench that makes the model's parameters (search, cosim and records), and
the search bench compares the model's wake time with the transistors'. The default stays for the
controller's own testbench, where only the flags matter.

## Block run

The encoder run holds se_gen, 16 sense latches and the hit encoder, with every flag loaded like a
macro bench's pin (a buf_2 input, 20 fF and its wire_loads estimate) and every wake output likewise
(a buf_2 input and 20 fF). The latches and the encoder are instantiated by port name from the
.subckt lines of the netlist that the run is given, so the run follows a redrawn encoder or latch
without any size or delay written into it. rml falls at the slope that the search path run measured,
as in the capture run.

Each evaluate is one event, 3 ns apart or longer when the capture run's flags are slow (centam/blocks.py, encode_period): all flags low, then every word's flag alone in turn from word 0
to word 15 (so each flag rises once and falls once and every address bit moves both ways), all low, the
pair of words 0 and 15 (which raises multi) and all low again. A word that misses has its matchline
cross the trip point 1 ns before the expected se, and a word that misses in the next event too keeps
its matchline low through restore, so only the latches whose flag changes switch. In each event the
run checks all 16 flags and hit, hit_addr and multi before the next edge, and times the event from the
last half-supply crossing of the flags that change to the last half-supply crossing of any wake output.
T_ENCODE is the longest of the 19 delays. The runs in the table below used the first form of the run
(every flag alone and back to all low, 35 events 5 ns apart, matchlines precharged in every restore,
a 50 ps step limit), which cost 225 s at tt and 458 s at ss; doc/notes/verification-cost.md gives the
shorter run's figures.

## Model wake time

The model now keeps wake_ns for every search: from the clk edge to the last change of hit, hit_addr or
multi that the search caused, or 0 when none reaches the pins. A flag that changes without moving
any of them (a third hit above the lowest, for example) does not count. The search bench prints
model_wake_time_ns and model_wake_error_pct, the largest difference of the model's and the
transistors' wake times in percent of the transistors' over the bench's eight timed searches, and
model_encode_ns. The row model_wake_time holds the error to 15 % at every corner.

## Runs

`signoff sim signoff/centam.toml search --corner X` on 2026-12-24, extracted core in the macro,
model parameters from the block runs at the same corner. The encoder run alone took the CPU given
in its column; the bench's CPU includes the trim sweep, the macro run and all four block runs.

| corner | T_ENCODE | encoder delays | longest event | wake_time (transistors) | model wake time | model_wake_error_pct | encoder run CPU | bench CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 0.4412 ns | 321.3 to 441.2 ps | flag 5 falling | 1.8434 ns | 1.7972 ns | 4.45 % | 204.6 s | 823.6 s |
| ss | 0.7142 ns | 528.3 to 714.2 ps | flag 6 falling | 3.0881 ns | 3.0312 ns | 4.47 % | 458.8 s | 1058.5 s |

The other figures of the same runs were search_time 1.4096 ns at tt and 2.3971 ns at ss,
model_error_pct 3.81 % and 3.36 %, and trim code 3 at both. In the macro the time from the last flag
to the last wake output over the eight searches ran from 0.33 to 0.46 ns at tt and from 0.54 to
0.73 ns at ss. The model, which takes the longest delay of the block run, reads between
2.8 % early and 4.5 % late at tt and between 2.2 % early and 4.5 % late at ss.

The encoder run is the longest of the four block runs at ss, so the block runs now take longer than
the trim sweep and the macro run beside them (624 s against 434 s of CPU at ss).

Note that the capture run, which gives T_FLAG_RISE and T_FLAG_FALL, still has no encoder on its
flags, while in the macro each flag also drives about 7u of encoder gate. The model's search time
stayed within 3.9 % of the transistors' at tt and ss without it.
