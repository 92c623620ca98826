# Trim steps after the detector change

## What failed

With the detector made a copy of the sense latch's input inverter (P 1.2 um over N 0.3 um), the trim
bench at tt (`signoff sim signoff/centam.toml trim --corner tt`, schematic) gave a span of 892.7 ps
and steps of 56.8 to 63.3 ps, so trim_step_max (at most 60 ps) failed.

## Cause

The old detector, with two stacked NMOS, tripped near 0.71 V. The copied inverter trips lower, near
the latch's 0.65 V, so rml swings further before se fires and each unit adds about 9 % more delay.

## Fix

The unit cap_cmim went from 2.46 um to 2.36 um square, about 8 % less capacitance with its perimeter.
The same bench then gave a span of 826.1 ps and steps of 52.2 to 58.4 ps.

## Second resize

The lighter enable NAND behind the detector (N 0.8 um instead of 2 um) and the faster se fall came
after that run. The clean-clone CI run that followed gave steps of 48.9 to 55.5 ps and a span of
797.4 ps at tt, so trim_step_min failed, and with it the planted trim fault could catch nothing.
The detector now swings less of its load, so each unit adds less delay. The unit went to 2.42 um
square, and `signoff sim signoff/centam.toml trim --corner tt` gave a span of 837.7 ps and steps of
53.2 to 58.0 ps.
