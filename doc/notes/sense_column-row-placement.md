# First builds of the sense column

## What failed

The first layout/sense_column.tcl built without errors, but `signoff extract signoff/sense_column.toml` reported every wl[i] open between its labels at the two edges of the column. The next build failed KLayout's DRC in `signoff run signoff/sense_column.toml --only drc`, first on pSD.k (54 places) and then, after a change of tracks, on M3.b at the left edge (16 places).

## Cause

Magic's `getcell` puts the lower-left corner of a cell's bounding box at the box, not the cell's origin. The core's cells start at (0, 0), so cam_core.tcl never meets this, but a sense column row spans x = -45.28 to 0 um. The rows landed 44.5 um to the right of the ports, word-line pieces and labels drawn in the top cell.

The substrate ties were 0.30 x 0.42 um of p+ diffusion, and their pSD came to less than the 0.25 um2 of pSD.k. The M3.b failure came from a search for tracks that put match on the track at y = 2.515 um, which runs out to the left edge 0.13 um above the Metal3 piece of wl at 1.985 to 2.285 um.

## Fix

The rows are placed with `getcell sense_column_row child 0 0`, so that the row's origin goes to (0, 3.6 i). Each substrate tie is now 0.30 x 0.80 um with two contacts. match may only use a track at least 0.21 um from wl's Metal3 at the edge, and is on the track at y = 1.255 um.
