# Modes run stopped at its first clear

## What failed

The first run of the modes bench at tt (`signoff sim signoff/centam.toml modes --corner tt`) stopped
1.4 ns after the first clk edge, in the clear cycle, with "Timestep too small ... trouble with node
xbclk.net1" (the bench's clock buffer). The run used reltol 1e-3 and a 0.1 ns step limit, the
settings that the function and search benches use.

## Cause

Nothing in the circuit was out of range at the failing point. The node voltages written 10 ps before
it were all between -0.2 V and 1.41 V, the supply current was 176 uA, and the nodes that moved were the
input delay chains taking the next cycle's inputs. Like the function bench's abort at ss
(function-ss-timestep.md), it is a Newton failure after a long step that no shorter step recovered. The
same deck ran through with reltol 1e-4 (113 s of CPU for the first 15 ns) and with reltol 1e-3 and a
0.05 ns step limit (66 s for the same 15 ns).

## Fix

The modes bench runs at reltol 1e-3 with a 0.05 ns step limit. Its whole run at tt then took 554 s of
CPU with the trim sweep and gave 0 wrong outputs of 330.

## The same stop in the search and function benches

The clean-clone run of .ci/run on 2026-12-23 (commit c48726e) hit the same stop three more times, each
with "trouble with node xbclk.net1" shortly after a clk edge: the search bench at fs (32.65 ns, 0.65 ns
after an edge) and the function bench at ss (463.6 ns) and ff (333.3 ns), all at reltol 1e-3 with a
0.1 ns step limit. The function bench had run through at tt, sf and fs, and the search bench at the
other four corners, with the same settings. The search, window and function benches now use the
0.05 ns limit as well. The cosimulation keeps 0.1 ns; it ran through at ss and ff in the same run.
