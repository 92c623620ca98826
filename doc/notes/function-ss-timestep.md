# Function bench aborted at ss

## What failed

In the whole sign-off run of 2026-12-22 the function bench at ss (1.08 V, -40 C) printed no figure.
ngspice stopped its transient at 398.5 ns, about 1.5 ns after a clk falling edge, with "Timestep too
small ... trouble with node clk" and "tran simulation(s) aborted", and still exited 0. The harness
did not see the abort: it looked for "timestep too small" in lower case only. The bench failed later
and for the wrong reason, when a flag sample fell past the end of the record.

## Cause

The function and power benches loosened reltol from the header's 1e-4 to 1e-3 to save CPU. With gear
integration at the slow, cold corner that was too loose for the step control during a restore
phase. The other four corners and the power bench at tt ran through at 1e-3.

## Fix

The function bench now runs at the header's reltol of 1e-4, like the trim sweeps and the search and
sense benches, which have never aborted at any corner here. The harness now matches ngspice's
failure messages in any case, including "simulation(s) aborted", and a test feeds it the log line
above. The power bench, which runs at tt alone, keeps 1e-3.

The tighter tolerance costs CPU: the function bench at ss took 2763 s on one core at 1e-4
(`signoff sim signoff/centam.toml function --corner ss`, 512 of 512 flags, no hold error), where
the other corners had taken 1100 to 1240 s at 1e-3. Its time-out in signoff/centam.toml went from
60 to 90 minutes to keep room on a slower machine.

## Back to reltol 1e-3

The abort is reproducible. With the circuit as it is now, `signoff sim signoff/centam.toml function --corner ss`
at reltol 1e-3 with the Sparse solver stopped at exactly the same time point (398.527 ns, timestep 6.25e-22,
node clk). The saved waveforms show what the macro was doing. The clk pin had been within
0.5 mV of 0 V for 1.3 ns, so clk is simply the node with the tightest convergence test (vntol at 0 V),
not the node that moves. The macro was in restore, with se falling slowly from 0.66 V to 0.34 V, and the
last two accepted steps were 0.14 ns and 0.25 ns long, the second half the 0.5 ns step limit of the tran line.
The clk source and its kit buffer look normal. The falling clk edge overshoots to 1.19 V through the
buffer and settles within 0.2 ns, and the PWL corners lie 1.5 ns back, so no breakpoint falls near the
failing point. We read it as a Newton failure after a long step in restore, which no smaller step
recovered.

With KLU, which the macro decks now use, the same deck at 1e-3 ran through at ss with or without a
tighter step limit. We did not run Sparse with the tighter limit, so the abort cannot be pinned on the
step length alone. It depends on rounding in the linear solver as much as on the step. The bench now
runs at reltol 1e-3 with KLU and limits the step to 0.1 ns. The limit costs about 3 % of CPU at ss.

| corner | reltol, solver, step limit | correct_flags | hold_errors | trim code | CPU on one core |
|---|---|---|---|---|---|
| ss | 1e-3, Sparse, 0.5 ns | aborted at 398.5 ns | | 5 | not recorded |
| ss | 1e-3, KLU, 0.5 ns | 512 | 0 | 5 | 1292 s |
| ss | 1e-3, KLU, 0.1 ns | 512 | 0 | 5 | 1327 s |
| tt | 1e-3, KLU, 0.1 ns | 512 | 0 | 5 | 1252 s |
| ff | 1e-3, KLU, 0.1 ns | 512 | 0 | 5 | 1163 s |
| sf | 1e-3, KLU, 0.1 ns | 512 | 0 | 4 | 1160 s |
| fs | 1e-3, KLU, 0.1 ns | 512 | 0 | 5 | 1244 s |

All runs are on the schematic and include the trim sweep. The runs at 1e-3 give every flag of every
search as expected and no hold error, which is also what the ss run at 1e-4 above gave. The other corners
were not rerun at 1e-4 for this comparison. The machine was shared with other simulations during these
runs, so the CPU figures carry some noise.
