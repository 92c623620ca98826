# Placing the parts with the core

## What failed

The first placed array (layout/cam_array.tcl, with every part at the core's origin) failed the kit's
DRC in `signoff run signoff/cam_array.toml --only drc,lvs` with two M3.b errors, at (-3.31, -2.345)
and (-0.38, -1.465) um. Its LVS also failed, first on ports with no label in the top cell (din,
mask, pre_b), since each part labels its ports in its own cell only.

## Cause

The driver row's left dummy column spans x = -4.2 to 0 um and reaches the row's top edge at y = 0,
while the sense column's bottom dummy row spans y = -3.6 to 0 um and reaches x = 0. The two dummies
overlapped by 4.2 x 3.6 um, and their Metal3 tracks and rails crossed there.

## Fix

The driver row's left dummy (driver_row_dummy_left) is drawn like the other dummy and then cleared
from 0.85 um below the sense column's bottom edge upward, the same clearance that the driver row
keeps under the core. Beside the top 4.45 um of column 0, where its output stages sit, the
dummy's wells and tracks are gone and the sense column's dummy row stands instead, so column 0's
outputs see other neighbours than column 1's there; how much that moves sl[0] was not measured. The placement
script labels every port of the array on the parts' own port shapes, joins pre_b, se and sen between
the parts with straps, and leaves the supplies in labelled pieces for the macro's grid. The same
command then gave DRC clean and LVS matched, 5064 devices.

## The array's bench

The first deck of benches/cam_array_search.sp computed an operating point with every cell, valid
bit and matchline held by initial condition, and was stopped after more than 4 minutes in that
operating point alone. It now starts from the initial conditions (uic), as the macro's benches do,
and settles for 0.5 ns before ck. Its next sampling time, 1.4 ns after sen, came while the hit
flags were still rising (0.26 V), so it counted 2 of 16; the flags are now sampled 2.0 ns after
sen, and all 16 were right in `signoff sim signoff/cam_array.toml cam_array_search --corner tt`.
