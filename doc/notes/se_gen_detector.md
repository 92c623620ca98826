# Replica detector and se chain

## What failed

The first se_gen used a plain skewed inverter (PMOS 0.6 um, NMOS 0.15 um) as the rml detector, followed by a NAND2 and an se driver of 0.6 um and 2 um gates. Its DC trip was 0.62 V, not 0.75 V, and the chain took 290 ps from rml crossing 0.75 V to se at code 0. The replica delay steps came out near 100 ps with a 14 fF unit.

## Cause

At 1.2 V the PMOS is barely on at 0.75 V, so widening it lifts the trip slowly. DC sweeps of single inverters gave 0.62 V at a ratio of 4 and only 0.68 V at 2 um over 0.15 um, and a longer NMOS did not help. Near its trip the detector also sources only a few microamperes, so with a real rml slope the chain fires only once rml is near 0.6 V. The swing that sets the step is therefore about 0.6 V, not the 0.45 V that a 0.75 V detector implies. The gate and driver were also undersized for the se load, which is 2.1 fF per sense latch, or about 45 fF with the wire.

## Fix

The detector now has two stacked 0.15 um NMOS under a 2 um PMOS, which gives a DC trip of 0.71 V for 3.3 fF on rml. The NAND2 is skewed for its falling edge (NMOS 2 um, PMOS 0.3 um) and the driver for its rising edge (PMOS 6 um, NMOS 0.3 um). We sized the unit from the measured step rather than from the 0.75 V swing. A 2.46 um square cap_cmim (about 9.5 fF) gives steps of 51.1 to 58.1 ps at tt. The chain still takes about 160 ps from rml at 0.75 V to se at code 0. Resizing the three stages moved se by less than 10 ps, so this delay is close to the floor for a static detector.
