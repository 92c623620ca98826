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
