# Crossings

Each block's shortest bench was run once at the crossings that the specification's ranges allow,
with the extracted core in the macro. The trim code is found at 1.2 V and 27 C on each corner's
process, as in sign-off, and the benches then run at the crossing's own supply and temperature.
These runs are outside CI. They were made on 2026-12-23 by `make crossings` (crossings/core.toml and
crossings/macro.toml) at commit 6653105, with the sense rows at ss_high_cold, ss_fast_passives and
ff_slow_passives run afterwards by
`signoff sim crossings/macro.toml sense --corner CORNER --samples 2` at commit 2f60eb4, which only
added those corners to the sense rows. Every figure below comes from those runs. After them the
trim unit grew from 2.36 um to 2.42 um square (doc/notes/trim-step-after-detector.md), so the trim
steps and span below belong to the smaller unit; the crossings have not been run again since.

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ff_low_hot | ff | 1.08 V | 85 C | fast (bcs) |
| ss_high_cold | ss | 1.32 V | -40 C | slow (wcs) |
| ss_fast_passives | ss | 1.08 V | -40 C | fast (bcs) |
| ff_slow_passives | ff | 1.32 V | 85 C | slow (wcs) |

## Core alone

crossings/core.toml passed DRC, LVS and extraction and its one row: the one-bit miss from sl at half
supply to ml at 0.625 vdd, held to 264 ps (the slow-corner bound of the core's own stretch row).

| crossing | miss_fall |
|---|---|
| ff_low_hot | 148.3 ps |
| ss_high_cold | 134.6 ps |
| ss_fast_passives | 236.7 ps |
| ff_slow_passives | 103.5 ps |
| tt (reference) | 141.5 ps |

The core holds no resistor or capacitor of the kit, so the passives corners leave it as at the plain
process corner.

## Macro

| crossing | trim span | trim steps | passing code (fused) | write | search time | match margin | miss margin | se slack | wrong flags |
|---|---|---|---|---|---|---|---|---|---|
| ff_low_hot | 744.7 ps | 48.2 to 51.5 ps | 1 (4) | 0 wrong | 1.297 ns | 466.7 mV | 447.5 mV | 316.0 ps | 0 |
| ss_high_cold | 855.8 ps | 54.7 to 59.9 ps | 1 (4) | 0 wrong | 1.253 ns | 607.7 mV | 648.1 mV | 340.8 ps | 0 |
| ss_fast_passives | 1380.8 ps | 84.5 to 98.4 ps | 1 (4) | 0 wrong | 2.156 ns | 487.7 mV | 540.0 mV | 583.0 ps | 0 |
| ff_slow_passives | 618.7 ps | 39.1 to 42.5 ps | 1 (4) | 0 wrong | 0.930 ns | 584.2 mV | 561.8 mV | 239.2 ps | 0 |

The sense figures are the worse of two mismatch samples. The write column comes from an earlier
write bench, which wrote two words whose every bit flipped and then searched the new and the old
words. The bench now writes four words over their complements and reads every cell's q and qb at
the end (write.wrong_bits), and the crossings have not been run with it yet.

Every block worked at every crossing. The search time, both margins, se slack and the wrong-flag
count meet the specification's limits there, and the trim passed at code 1 and fused code 4 in every
run.

## Missed

The trim span missed the 750 ps that crossings/macro.toml asks at every crossing: 744.7 ps at
ff_low_hot and 618.7 ps at ff_slow_passives. The specification sets the span and steps at typical,
where the trim bench gives 826.1 ps (doc/notes/trim-step-after-detector.md). At a crossing the bench
measures the replica at the crossing's own supply and temperature, not at the trim conditions, and a
step scales with the unit's capacitance over the compare stack's current, so it shrinks on the fast
process at 85 C, and more at 1.32 V. The code is never searched there. The trim still steps monotonically (at least 39.1 ps),
and code 0 failed at every crossing. The row stays in crossings/macro.toml and the case is listed in
signoff/pending as crossings-trim-span.
