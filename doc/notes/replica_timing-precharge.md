# Trim step bench with a short precharge

## What failed

The first trim_step bench ran three searches in cycles of 3 ns, with 1 ns of precharge, and changed the code 200 ps into the precharge. `signoff sim signoff/replica_timing.toml trim_step --corner tt` gave a step from code 7 to code 8 of -40.3 ps on the extracted block and 13.5 ps on the schematic.

## Cause

rml had not recovered when the code changed. A plate released at that moment floated while rml rose by another 0.3 V or more, so it went to about 1.55 V, above vddp, and carried that charge into the next search. With only 1 ns of precharge, rml also started each search some 15 to 20 mV below the supply, since the 0.8 um precharge switch charges rml and the selected units with a time constant near 0.5 ns.

## Fix

Each cycle now lasts 8 ns with 5 ns of precharge, and the code changes 2 ns into the precharge, once rml is back at the supply. The same command now gives 56.1 ps on the schematic and 56.3 ps on the extracted block. The macro changes the code in restore too, so its trim search should likewise leave rml time to settle before the plates are released.
