# PWL sources repeating in the hit encoder bench

## What failed

The first run of benches/hit_encoder.sp read a worst delay of 1650 ps at tt, set in the last events, where flags were seen to rise with no edge in their schedule.

## Cause

The flag sources were written with `r=0`, as in benches/trim.sp. In ngspice this repeats the whole PWL from time 0 after its last point, so every source that ended before the stop time started its schedule again.

## Fix

The hit encoder's sources have no `r=` and hold their last value. The post script also checks the settled level of every output against the flags, so a source that runs off its schedule is reported as wrong outputs rather than as a long delay.
