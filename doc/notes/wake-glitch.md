# Outputs rising at the wake from sleep

## What failed

At the wake the flags, hit, hit_addr and multi rose although no search had come. In the standby bench
at ff (1.32 V, 85 C) multi reached 764 mV 0.70 ns after sleep fell, hit 547 mV and hit_addr[0] 429 mV,
and every flag 100 to 121 mV. A bench reads a low below 0.3 vdd (396 mV at ff), so multi read as
neither level for a moment, but no bench sampled there: the standby bench reads its outputs 1.0 ns
after sleep falls and the modes bench 7.0 ns after each edge. The figure is now printed by both
benches as wake_peak_pct, the highest level of any flag, hit, hit_addr or multi from sleep falling to
the first se after it, in percent of vdd. The rows wake_peak_fast (standby bench at ff) and
wake_peak_slow (modes bench at ss) hold it to 10 %.

## Cause

In sleep the header cuts vddp, and the whole periphery, the hit encoder and the sense latches' output
stages included, is discharged to ground. At the wake vddp comes back through the 400u header in
about 0.9 ns at ff and 1.4 ns at ss (to 90 % of vdd). Every node of the encoder starts from ground,
so a gate whose inputs should be high sees them low for a while and pulls its output up. The inner
nodes were not traced, but by the encoder's netlist, with every flag low, hit goes through none2h (low
instead of high), any4h (high instead of low), none8h (low instead of high) and then the pin gate,
whose 2 x 2.4u of PMOS drive hit towards vddp until none8h has come up. multi (2 x 5u of PMOS on its
pin) and hit_addr[0] behave the same way. The flags rise less, through the flag buffer (P 2u) while
bb follows vddp up.

The clamps that should hold the outputs low took slp, the buffered sleep pin. They let go when sleep
fell, which is exactly when vddp starts to come back, so nothing held the pins during the ramp. frst
was already high through all of it, because the wake latch sits on vdd and only the first search's
sen clears it, but frst resets the latches' slave node and not the pins.

## Fix

The flag and wake output clamps now take frst instead of slp, so they hold from sleep entry until the
first search after the wake. The word line, search line, clr and sen clamps stay on slp, because the
first operation after the wake needs them free and sen must be able to clear the wake latch.

A clamp that is merely held does not win against the encoder's pin gates, so it was widened. At
0.3u the held clamps still left multi at 220 mV (hand run below). The flag clamps are 1u and the
clamps on hit, hit_addr and multi are 3u. frst now drives 34u of clamp gate besides the 16 reset
gates and its wire, so its buffer went from buf_2 to buf_4, to keep frst falling well before the
first search's se.

Every case of entering and leaving sleep keeps its behaviour:

| case | what happens |
|---|---|
| sleep right after a search or a write | slp sets the wake latch and frst rises about three gate delays later; the latches reset and the clamps pull the pins low while vddp is still up, as the slp clamps did |
| wake, then a write or a clear | neither raises sen, so frst stays high, the flags stay reset and the pins clamped; the clear still drops the valid bits |
| wake, then a search | sen clears the wake latch, frst falls, the clamps and the latch resets let go, and se captures the flags after that |
| flags after the first search | captured at se as in any search, with no clamp on |

At the first search after the wake frst fell 252 ps before se at ff (standby bench) and 1.06 ns
before it at ss (modes bench), each counted from the clk edge. The clamps add a 3u drain to each wake
output and a 1u drain to each flag; their effect on the search bench is given below.

## Runs

All runs are on the extracted core with the other blocks as schematics, at ff for the standby bench
and at ss and tt for the modes bench, on 2026-12-24. "Hand" runs are the bench command run by hand
with the netlist of commit c23a1be, or the scratch sequence of the macro named in the row through the
harness; the others are `signoff sim signoff/centam.toml BENCH --corner X`. The scratch runs kept
frst on its buf_2 and changed only the clamps. CPU is ngspice's own, for the whole bench where a bench
was run. The modes bench at tt was not run on the old netlist, and neither bench was run at sf or fs.

| run | clamps | wake_peak_pct | highest output | leakage asleep | wrong outputs | CPU |
|---|---|---|---|---|---|---|
| standby ff, hand, before | 0.3u on slp, frst from buf_2 | 57.90 % | multi 764.3 mV at 0.70 ns | 0.8185 uA | 0 | 211.5 s |
| search, 3 cycles asleep, wake 12.5 ns before the edge, ff, hand | 0.3u on slp | 34.83 % | multi 459.8 mV | | 0 | 232.4 s |
| same | 0.3u on frst | 16.70 % | multi 220.4 mV | | 0 | 239.5 s |
| same | 1u flags, 2u wake outputs, on frst | 4.12 % | multi 54.4 mV | | 0 | 237.1 s |
| standby sequence, ff, hand | 1u flags, 2u wake outputs, on frst | 7.41 % | multi 97.8 mV | | 0 | 201.1 s |
| same | 1.5u flags, 3u wake outputs, on frst | 4.99 % | multi 65.9 mV | | 0 | 196.0 s |
| standby ff, after | 1u flags, 3u wake outputs on frst, frst from buf_4 | 5.07 % | multi 66.9 mV at 0.64 ns | 0.8347 uA | 0 | 204.0 s |
| modes ss, hand, before | 0.3u on slp | 20.79 % | hit_addr[0] 224.5 mV at 1.19 ns | | 0 of 396 | 727.8 s |
| modes ss, after | 1u and 3u on frst | 1.14 % | match[13] 12.3 mV at 1.01 ns | | 0 of 396 | 686.4 s |
| modes tt, after (no sleep at tt) | 1u and 3u on frst | | | | 0 of 308 | 597.1 s |

The awake leakage with the clock stopped went from 3.860 to 3.891 uA at ff, from the wider clamps'
off current while the outputs are high.

The clamps' drains slow the pins a little. The search bench at ss (`signoff sim`, trim code 3) gave
search_time 2.3971 ns and wake_time 3.0881 ns with the new clamps. The same searches on the netlist
of c23a1be, run by hand with the bench command, gave 2.396 ns and 3.079 ns, so each search's wake
outputs came 5 to 11 ps later and its flags about 1 ps later. wake_time was already above its
3.0 ns at ss before the change and stays listed in signoff/pending.
