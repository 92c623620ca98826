# Trim bank switches loaded rml

## What failed

The first trim bank switched each unit with a transmission gate (NMOS 0.5 um, PMOS 1 um) between rml and a grounded unit. In the trim bench at tt, se at code 0 came 474 ps after sl[15], while the one-bit-miss matchline had already switched its latch's input inverter 285 ps after sl[15]. Code 0 passed by a wide margin, so the trim could never act.

## Cause

Every off switch keeps its rml-side drain and overlap on rml. An AC measurement at 1.0 V gave 18.7 fF on rml for the bank at code 0, about 1.25 fF per switch. With the 8 replica cells (7.0 fF), the 6 fF wire and se_gen, rml carried 33 fF of fixed load, more than a real matchline (about 30 fF).

## Fix

We moved the switch to the bottom plate. The unit's top plate sits on rml and a PMOS (0.5 um, two fingers so that the plate gets the shared inner drain) holds the bottom plate at vdd while the unit is selected. A deselected plate floats at vdd and follows rml, so rml sees only the plate's junction in series with the unit. The plate always stays between the rails, so no switch conducts backwards and the unit carries no charge from the previous code. The bank now adds 4.8 fF to rml at code 0, and the first-search delays match the settled ones within 1.8 ps at tt.
