Design review
=============

The plan was reviewed before any design work by reading it against the specification and working
concrete cases through it. Each finding below held for the plan. The table gives the failing case,
its severity, the fix that went into the plan, and the test or run that covers it. The last column
says what has been run for it so far; a figure names its run and comes from the schematic with
estimated wire loads unless it says otherwise. Run A is the whole sign-off, `signoff run
signoff/centam.toml`, on 2026-12-22; run B is `signoff sim signoff/centam.toml function --corner ss`
on the same day, after the function bench's tolerance fix.

.. list-table::
   :header-rows: 1
   :widths: 18 26 6 22 14 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Run so far
   * - Replica row built from storing cells
     - Row 16 has no word line and powers up random. A stored always-miss bit misses for one
       polarity of din[15] only, so se never fires for the other; a load bit that stores data
       misses for half the keys and fires se early.
     - high
     - replica_cell has the compare data gates tied (vdd in the always-miss cell, vss
       elsewhere) and the word line tied low. It is never set by initial condition.
     - function bench at every corner: keys of both polarities in bit 15 and one-bit misses in
       every column
     - function bench, run A: 512 of 512 flags at tt, ff, fs and sf; at ss in run B: 512 of
       512
   * - Code 0 already passes
     - With a full matchline's load on rml, se arrives after the slowest miss at code 0, the
       controller fuses 3 on every die and the trim never acts.
     - high
     - rml carries 8 replica cells, the detector trips near 0.75 V and the bank's switches sit
       off rml's fixed load. Code 0 must fail at typical, and the pass lands at 1 to 4.
     - trim bench prints the passing code and whether code 0 fails; every macro bench and every
       sense sample prints its passing code
     - run A: trim bench at tt, codes 0 and 1 read word 0's miss as a hit, code 2 passes;
       search and function benches at tt, passing code 2 and fused code 5; passing codes 1 to 3
       over all corners and sense samples
   * - Trim unit sized for a mid-rail swing
     - rml swings only from vdd to the skewed detector trip, so a unit sized for 0.6 V gives
       37 to 40 ps steps and a span under 750 ps.
     - high
     - unit = 55 ps x I_stack / (vdd - V_detector), switch at least 0.5 um wide
     - trim bench at tt: span and both step rows
     - trim bench at tt, run A: span 817.9 ps, steps 51.1 to 58.1 ps
   * - NMOS trim switch charges short or remembers the code
     - A series NMOS charges its unit to vdd - Vtn only, and an off NMOS on the bottom plate
       conducts backwards, so a freshly switched unit adds a different delay from a settled one.
     - high
     - the unit's top plate sits on rml and a PMOS holds its bottom plate at vdd while selected;
       a deselected plate follows rml between the rails, so no switch conducts backwards
       (doc/notes/trim_bank_switch_load.md)
     - trim bench measures each step settled and on the first search after a code change
     - trim bench at tt, run A: first-search span 816.2 ps, steps 50.6 to 57.7 ps, at most
       1.8 ps from the settled delay of the same code
   * - se reset only after precharge
     - Without a clock gate se falls only when rml recovers, after a missed ml has passed trip,
       so a level-sensitive latch turns misses into hits. With clk stopped high a matched ml
       leaks to trip.
     - high
     - se gated by se_en and forced low at the clk falling edge before precharge; the latch
       captures on se rising and is opaque otherwise
     - function bench checks flags after every restore, across idle and write cycles, and
       through 50 ns of clk held high after a search
     - function bench, run A: hold_errors 0 at tt, ff, fs and sf; at ss in run B: 0
   * - Benches trimmed with a copy of the rule
     - A pipelining slip in the controller fuses the pass plus 4 or plus 2 while every row is
       signed off at a code the part never gets.
     - medium
     - every macro bench sweeps codes on the transistors and replays the flag words to the
       controller RTL in Icarus through a stub with the macro's register and trim-latch timing
     - Icarus test on synthetic flag tables with pipeline-slip cases; the replay in every
       macro bench
     - make controller, tests/test_replay.py
   * - Model row had no bench
     - The locked figure named a bench that printed another name.
     - high
     - the search bench prints search.model_error_pct from the model and the transistors of
       the same run
     - search bench
     - not built: the model is listed in signoff/pending
   * - CI budget did not close
     - Two cycles per trim code and a separate model bench put CI past its limit.
     - high
     - one short search per code, the model inside the search bench, faults on short rows
     - CPU time of one macro cycle and of every bench, wall time of CI
     - one search cycle from initial conditions, 6.8 ns simulated: 51.6 s CPU at tt, 53.3 s at
       ss; every bench prints cpu_s
   * - Sense bench could not trim each sample in budget
     - 25 sample runs with a slow sweep each cost over 300 CPU minutes.
     - high
     - one short search per code up to the first pass; the sweep and the margin run of a
       sample share its seed, so both see the same die
     - sense bench CPU time per run
     - sense bench at tt
   * - Standby leakage over budget in the compare stacks
     - With clk stopped low one stack per cell holds its search device off at full drain
       voltage, 2.7 to 3.8 uA against the 2 uA stretch row.
     - low
     - budget corrected; a longer or narrower search device or a standby mode later
     - standby bench at ff, 85 C
     - standby bench at ff, run A: 2.612 uA against 2 uA (stretch row, missed; listed in
       signoff/pending)
   * - Slow-corner search time optimistic
     - At ss, 1.08 V and -40 C the inverters switch near crossover and the skewed detector
       loses its skew.
     - medium
     - budget corrected to about 2.2 ns; the 3.0 ns row holds
     - search bench at ss
     - search bench at ss, run A: 2.825 ns against 3.0 ns
   * - One-bit miss right after a hit is slower (second review, case 1)
     - With the search device on the matchline side, a hit charges every stack midpoint and the
       next one-bit miss no longer shares charge with them, so it crosses trip later than any
       miss that trim or a sense run from initial conditions sees.
     - high
     - the data device sits next to the matchline in cam_cell, so a midpoint is either tied to
       ml (data on) or cut off from it (data off) whatever the last search was
     - sense bench runs its one-bit-miss searches straight after an all-match search
     - sense bench, run A, 5 samples at each corner: worst se_slack 179.4 ps (ff), worst miss
       margin 351.0 mV (ff); at tt 325.2 ps and 426.0 mV
