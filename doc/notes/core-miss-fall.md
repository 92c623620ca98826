# One-bit miss on the drawn core

## What failed

The core's own row, miss_fall in signoff/core.toml, times a one-bit miss from sl at half supply to ml at 0.625 vdd (0.75 V at 1.2 V). Word 15 misses the key in column 15, and every other word matches. The budget allows 150 ps at typical. The first drawn core gave 184.6 ps at tt, 307.0 ps at ss and 136.9 ps at ff in `signoff run signoff/core.toml` on the extracted layout. The same bench on the schematic (`signoff sim signoff/core.toml core_miss --corner tt --schematic`), which has no wiring, gives 98.1 ps.

## Cause

Each matchline was a 0.21 um Metal3 rail across 16 cells, 0.375 um from the row's vss rail and 0.495 um from the vdd rail of the row below. Extraction put 19.8 fF of wiring on ml[15] and 15.1 fF on ml[0], which has no row below it, where the budget assumed about 21 fF for the whole matchline with its devices. Most of it was sidewall coupling to the two Metal3 supply rails. The search lines also carry more than the budget (about 35 fF against 20 fF), mostly sidewall coupling on Metal2 to bl and to the next column's slb at 0.21 and 0.23 um.

The matchline matters far more than the search line on this step. With the netlist of the Metal5 layout below, removing every wiring capacitor of ml[15] took miss_fall at tt from 143.8 ps to 84.2 ps, while removing the couplings of sl[15] to bl[15] and slb[14] (27.8 fF) only took it to 137.6 ps. Both runs were ngspice on edited copies of the deck that `signoff sim` wrote, and were used only to rank the two.

## Fix

The wiring of layout/cam_core.tcl was changed, and the devices, the cell pitch (4.2 x 3.6 um) and the schematic were kept:

- ml and rml run on Metal5, where no other wire of the array runs. The compare drain reaches the rail through a via stack with a 0.5 x 0.29 um pad on each of Metal2, Metal3 and Metal4.
- The Metal3 vdd rail sits at 2.50 to 2.80 um instead of 2.82 to 3.12 um, 0.215 um above wl, so it is 0.8 um from the next row's ml instead of 0.5 um.
- The replica row is built in the same way. The rail over columns 0 to 7 is tied to vdd by a Metal5 strap at x = 0.45 to 0.75 um with a via stack down to the Metal3 vdd rail.
- Ports, the q and qb labels and the replica arrangement are unchanged, except that ml[15:0] and rml are now labelled on Metal5.

In `signoff sim signoff/core.toml core_miss --corner tt`, moving ml to Metal4 alone gave 148.0 ps, Metal5 gave 143.8 ps, and lowering the vdd rail as well gave the final 141.5 ps. The rest of the matchline wiring is fringe from the rail and the via pads to the substrate and the N-well, which Magic charges by length and barely depends on the metal.

A wider cell was also tried. At a 4.6 um pitch, with sl and slb moved 0.35 um from every other column, the interior sl fell from 34.9 fF to 24.5 fF, but the longer matchline gained wiring, and miss_fall at tt only moved from 141.5 to 140.9 ps (`signoff sim signoff/core.toml core_miss --corner tt`). That costs about 9 % more area, so it was not kept. It remains the way to meet the 20 fF search-line budget if the macro's Q-to-sl step needs it.

## Results

From `signoff run signoff/core.toml` on the extracted layout (DRC clean, LVS matched, the core_drain_open fault caught by LVS):

| figure | tt | ss | ff |
|---|---|---|---|
| miss_fall (ps) | 141.5 | 236.7 | 103.5 |
| rml_fall (ps) | 85.6 | 145.5 | 59.6 |
| hit droop on ml[14] (mV) | 33.7 | 28.5 | 38.8 |

Wiring capacitance from `signoff extract signoff/core.toml cam_core` (build/extracted/cam_core.spice), before and after:

| net | first cut (fF) | now (fF) |
|---|---|---|
| ml[0] | 15.1 | 10.7 |
| ml[15] | 19.8 | 11.8 |
| rml | 9.8 | 6.0 |
| sl[7] (interior) | 34.9 | 34.9 |

The core area is unchanged at 4213.6 um2.
