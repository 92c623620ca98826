# The drawn parts in the macro: a first trial

## What failed

On a copy of the tree at 8a94d52, the macro was changed to instantiate the three drawn parts
(sense_column, replica_timing and driver_row in place of the separate latches, valid bits, se_gen,
trim bank and drivers), their layout keys were added to signoff/centam.toml, and the probes of the
sense bench and the modes harness were pointed at the labelled nets (xdut.xcol.xsa[i]_sense,
xdut.xcol.xva[i]_v). wire_loads was left as it is, so the se, pre_b, sen, clr, frst, rml and flag
estimates were counted on top of the drawn wiring inside the parts. Side by side with the same
benches on 8a94d52 as committed (the parts' schematics):

| run | committed tree | trial with the drawn parts |
|---|---|---|
| `signoff sim signoff/centam.toml window --corner ss` | window_top 2.5657 ns (flags 2.091 ns), code 5, 453.2 s of CPU | window_top 3.1746 ns (flags 2.700 ns), code 5, 622.5 s of CPU |
| `signoff sim signoff/centam.toml sense --corner tt --samples 2` | match margin 525.0 mV, miss margin 572.7 mV, se slack 378.3 ps, code 3, 339.9 and 344.4 s of CPU | match margin 550.6 mV, miss margin 613.1 mV, se slack 553.8 ps, code 3, 382.3 and 385.9 s of CPU |

window_top then misses its 2.85 ns by 325 ps at ss, and the search time at ss (1.851 ns in run R)
would lose about as much.

A second trial cut wire_loads to the wires between the parts, estimated from the placed array: se 5 fF
(the strap from the replica block to the sense column), rml 1 fF (the strap over the replica row),
pre_b, sen, clr and frst 10 fF each and wen 5 fF (the runs from the control and the sleep switch to the
parts), the flags' 10 fF to the encoder unchanged. The same window command then gave window_top
3.0462 ns (flags 2.5695 ns) at code 5, with 445.2 s of CPU. That is still 196 ps over 2.85 ns, and the
flags come 479 ps later than on the committed tree.

## Cause

Not yet taken apart. The parts' own rows point at the se wire (90 fF drawn over the sense column,
against the 26 fF that wire_loads estimated for it, on top of which the trial still added those 26 fF),
at sln in the driver row (about 7 ps per fF), and at the flag path of the drawn latch (148.8 ps at tt
against 130.6 ps on the schematic). At ss each of these grows, and se comes later at the same code,
which is what the larger se slack at tt also shows. In the first trial the benches cost 12 % (sense)
to 37 % (window) more CPU; the second trial's window run cost about the same as the committed tree's,
so the CPU figures of these single runs are within the run-to-run spread and settle nothing yet.

## Fix

None yet: the macro keeps the parts' schematics until wire_loads is cut to the wires between parts
and the flag-to-pin path at ss is brought back under 2.85 ns (signoff/pending, periphery-in-macro).
