# Trim units at a 3.9 um pitch

## What failed

The first layout placed the 17 units (15 and a dummy at each end) at a 3.9 um pitch within the core's width, with both plates of each dummy on rml. On the extracted block, `signoff sim signoff/replica_timing.toml trim_step --corner tt` gave a step from code 7 to code 8 of 60.9 ps, above the 60 ps limit.

## Cause

The bottom plates stood 0.28 um apart and coupled 0.7 fF to each neighbour. The two end units, both in group 3, also coupled 1.1 fF to rml through the dummies' plates, against 0.46 fF for the others. Group 3 therefore weighed about 1.3 fF more than eight units, and code 8 gained that over code 7. With the dummies changed to units whose switches are held off, the same pitch still gave 59.1 ps.

## Fix

Each dummy is now a unit with its switch gate on vddp, so its plate floats like that of a released unit and the end units see the same kind of neighbour as the others. The pitch went to 4.2 um, and the block reaches 3.1 um left over the sense column, clear of the ports on that column's top edge. Neighbouring plates now couple 0.35 to 0.38 fF, and the same command now gives 56.3 ps.
