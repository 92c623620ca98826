# First builds of the driver row

## What failed

The first layout/driver_row.tcl built without errors, but `signoff extract signoff/driver_row.toml` matched no port: din[15] and every other port lacked all its devices, and the layout had 711 nets against 565 in the schematic. The next build matched, and `signoff run signoff/driver_row.toml --only drc` then failed on M1.d (768 places), V1.c and V1.c1 (Metal1 around Via1). After the sl and slb drivers were set side by side, it failed on pSD.a (32 places, two a column).

## Cause

The column cell lies below its origin, from y = -127 um up to 0. Magic's `getcell` puts the lower-left corner of the bounding box at the box, so every column landed 127 um above the ports and rails drawn in the top cell (the sense column met the same thing).

The source and drain contacts sit in Metal1 columns that were drawn from the first contact up. On a narrow device the column was 0.22 x 0.33 um, under the 0.09 um2 of M1.d, and on a wide one the source lane's via stood below the first contact, so the column's end held only 0.005 um of Metal1 under it.

The right-hand device of a pair had its active area 0.06 um above the top of the left-hand one's. Magic's pSD over the two then left a 0.30 um neck between them.

## Fix

Cells are placed with `getcell CELL child 0 0 parent X Y`, by their origin. Each Metal1 column now reaches 0.145 um past its lane's via both ways and is at least 0.42 um long. Both devices of a pair now share the same active rows, and the right-hand gate reaches its contact above them on a longer poly stub.
