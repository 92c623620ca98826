# Cosim runs lost the controller image in a path with capitals

## What failed

The clean-clone run O of .ci/run (commit b8a6471), made in a clone at a path with a capital letter,
ended SIGNOFF FAIL on centam: both cosim runs (ss and ff) stopped with "the cosimulation did not stop
on finished". Their ngspice logs begin with "/tmp/ci-o/.../controller.vvp: Unable to open input file"
and "mismatched XSPICE/co-simulator input counts: 19/0": ngspice had no controller, so the transient
ran to its stop time without the controller's finished.

## Cause

The deck named the Icarus image by its absolute path in the d_cosim model's sim_args, and ngspice
lowercases the deck's text, quoted strings included. Every earlier clean-clone run was made under a
path in lower case, so none showed it.

## Fix

The deck names the image by file name alone; ngspice runs in the image's own folder (commit d9969a5).
tests/test_cosim.py checks that a folder with capitals does not reach sim_args, and fails on the old
line.
