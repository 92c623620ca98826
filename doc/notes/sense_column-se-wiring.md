# se to flag on the extracted sense column with buffered controls

## What failed

Once benches/sense_column_flags.sp fed se, pre_b, sen and frst through kit buffers (se through an sg13g2_buf_8), the se_to_flag row missed on the extracted column. `signoff sim signoff/sense_column.toml sense_flags --corner tt` gave 162.9 ps against the limit of 150 ps, and 130.6 ps with `--schematic`. At ss the stretch row also missed, at 284.7 ps against 264 ps.

## Cause

A hit flag rises when bb falls through XMNLC and XMNLD as se rises, so the edge rate of se and the load on bb set the delay. On copies of the extracted tt deck with wiring capacitors removed one group at a time, we found:

| Capacitors removed | se_to_flag at tt (ps) |
|---|---|
| none | 162.9 |
| all on se | 122.5 |
| all on bb | 131.9 |
| se to bb only | 150.2 |
| se to the supplies only | 154.7 |
| bb to the supplies only | 154.1 |
| all on seb | 167.2 |

The largest single item was the coupling between se and bb, because se's first Metal3 segment ran on the track beside bb's and the two nets move in opposite directions. Each fF per row on bb or se costs the flag about 5 ps, and b (the slave keeper's inverter output) and ls2 cost about 1.5 ps and 1 ps per fF per row. Removing seb's wiring makes the flag slower, because a slow seb keeps the keeper's pull-down XMNLF2 on while b rises and so helps bb fall. For this reason the seb inverter stays where it was, at the master end of the row, rather than next to XMPLC.

## Fix

Only the drawing in layout/sense_column.tcl changed. The devices, the ports and the row positions are as before.

- se's first segment moved from the track beside bb's, and b, ls2, clr and frst were moved to tracks so that nothing that switches with se runs beside bb.
- An NMOS poly bar is no longer drawn where the fingers are already joined through shared poly and the PMOS bar. Gates stop at their 0.18 um end cap, and bars are 0.13 um wide.
- a's two NMOS drains around the empty slot 59 are joined on Metal1, so a's track ends at slot 58 and runs beside less of se's second segment.

Per latch, bb now carries 4.2 fF of wiring (was 5.7 fF) and se 90 fF in all (was 104 fF). In the extracted run of `signoff run signoff/sense_column.toml`, se_to_flag is 148.8 ps at tt, 259.3 ps at ss and 102.3 ps at ff.

At ss the missing words' flags still rise after se (to 1018 mV, back below half supply 328 ps after se) before they settle, as they did before the change (863 mV, 322 ps). The bench's fixed timing leaves the missing matchlines at 110 mV when se rises on the extracted column, against 55 mV on the schematic, whose flags stay below 30 mV. The macro times se from the replica rather than at a fixed time, so we take this as a property of the bench timing at ss rather than of the layout.
