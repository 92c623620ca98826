# One-bit miss on the drawn core

## What failed

The core's own row, miss_fall in signoff/core.toml, times a one-bit miss from sl at half supply to ml at 0.625 vdd (0.75 V at 1.2 V). Word 15 misses the key in column 15, and every other word matches. The budget allows 150 ps at typical. `signoff run signoff/core.toml` on the extracted layout gives 184.6 ps at tt, 307.0 ps at ss and 136.9 ps at ff. The same bench on the schematic (`signoff sim signoff/core.toml core_miss --corner tt --schematic`), which has no wiring, gives 98.1 ps.

## Cause

The drawn wiring loads both ends of the path. Each matchline is a 0.21 um Metal3 rail across 16 cells, 0.375 um from the row's vss rail and 0.495 um from the vdd rail of the row below. Extraction puts 19.8 fF of wiring on ml[15] and 15.1 fF on ml[0], which has no row below it. The budget assumed about 21 fF for the whole matchline, devices included. The search lines are Metal2 columns at 0.21 to 0.23 um from bl and from the next column's slb, and they carry 34.9 fF of wiring inside the array against about 20 fF in the budget. The slower sl edge turns on the search device late, and the larger ml takes longer to reach the trip level.

## Fix

None yet. The ways open are wider spacing between the Metal3 rails (a taller cell), spreading the four Metal2 columns, and a stronger compare stack in the schematic. Each costs area or search-line load, so the choice belongs with the next pass over the cell and the budget.
