# Miss flags rising on the extracted sense column

## What failed

The sense_flags bench (benches/sense_column_flags.sp) raises se 0.5 ns after sl, when every missing word's matchline is well below the latch trip. On the first routed column, `signoff sim signoff/sense_column.toml sense_flags --corner tt` gave 142.0 ps from se to the last hit flag, against 111.7 ps on the schematic (`--schematic`), and the flags of the missing words rose to 1238 mV after se. On the schematic they stay below 5 mV.

## Cause

The first routing gave every gate and every drain its own pin and its own Metal2 stub to a Metal3 track, and chose tracks for short stubs only. The long stubs at a 0.42 um pitch and long tracks put 4 to 5 fF of wiring on a, ab and ax and 11 fF on ad, where the schematic has none. The chain from sense to ad (the transmission gate, then 0.15 to 0.3 um inverters) took about twice the schematic's time, so ad still said hit when se rose and the slave, which follows ad while se is high, drove the flag up first. On edited copies of the deck, removing the latch's internal wiring capacitors made the miss flags correct again, and removing ml's wiring alone did not.

## Fix

The routing in layout/sense_column.tcl was redone with the devices unchanged:

- Gates of one net in a run of fingers share a poly bar, an NMOS and a PMOS gate on the same slot share their poly, and an NMOS and a PMOS drain on the same slot share a Metal1 strap.
- Each such group has one pin, and a gate may be contacted in the gap between the NMOS and the PMOS, next to the middle tracks.
- Tracks and pins were chosen for the shortest stubs plus track length, with a penalty on the two tracks next to the supply tracks.

The internal nets now carry 1.8 to 2.9 fF each (a 2.9 fF, ab 2.1 fF, ax 1.8 fF, ad 2.7 fF), and ml 5.0 fF. On the extracted column, `signoff sim signoff/sense_column.toml sense_flags --corner tt` gives 115.8 ps from se to the last hit flag, and the missing words' flags peak at 295 mV.

At ss the bench's fixed timing leaves the missing matchlines at 270 mV when se rises. There the schematic's flags also rise before they settle (398 ps after se) and the layout's settle 475 ps after se. The macro times se from the replica, so this is a property of the bench timing at ss rather than of the layout.
