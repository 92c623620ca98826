# sen to sl delay of the driver row

## What failed

The first matched layout gave 188 ps from sen to sl in column 15 in `signoff sim signoff/driver_row.toml driver_row_sl --corner tt`, against the 150 ps of the budget. The schematic gave 128 ps in the same deck. That deck then loaded each line with its wiring capacitance alone, with the output stages 25 um below the core and the NAND outputs on Metal3 tracks.

## Cause

Runs of the extracted row with the capacitors of one net removed at a time showed that sln carried most of the difference. Its 8 fF of wiring cost about 50 ps, because the NAND's two 0.8 um NMOS in series drive it, so that each fF costs about 7 ps. sln ran 13 um on a Metal3 track between slbn and vss, 0.215 um from each. The sen wiring (70 fF over the row) cost about 10 ps and the sl track about 5 ps.

## Fix

The sl and slb NANDs and output stages now stand side by side in pairs at the top of each column. sln and slbn run on Metal5 over tracks 2 and 7, with Metal3 and Metal4 only where they land, and sln fell to 4.7 fF. The same command now gives 146 ps.

The deck now loads each rising line with the charge that it drew in a run of the extracted core alone, so the 17 compare gates are included. With the key 0xAAAA of the core's own bench, sl15 sees 34.7 fF, because slb14 rises beside it. With the key 0xFFFF the slb lines hold still and sl15 sees 48.1 fF. The row then gives 165 ps, and the schematic 143 ps. That case is the stretch row sl_rise_worst, and it stays over the budget, which assumed about 20 fF a line.
