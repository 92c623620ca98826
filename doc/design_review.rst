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

Review of the first cut
-----------------------

The first cut was reviewed from its netlists, a clean-clone run of the whole sign-off and a probe
of one search at tt and ss. The findings below were fixed in the order given, before and while the
core was drawn. Run C is the set of single-bench runs made during the rework
(`signoff sim signoff/centam.toml BENCH --corner X`, each named where it is used) and of
one-search probes of the macro at tt and ss; run D is the
clean-clone run of .ci/run after the rework, which runs `signoff run` on signoff/core.toml and
signoff/centam.toml. Figures come from the macro with the extracted core where they say
"extracted", and from the schematic otherwise.

.. list-table::
   :header-rows: 1
   :widths: 18 26 6 22 14 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Run so far
   * - A fixed delay sits in the search path
     - At ss, 1.10 ns of the 2.82 ns search passed before a search line moved: four buf_1 sized
       to outlast the operation registers' clock-to-Q, then two gates to pre_b and two more to
       sen. Only 6 % of margin was left before the layout added its wiring.
     - high
     - Inputs sit in latches that are open while clk is low. pre_b rises from an o21ai on the clk
       pin itself, and sen and se_en come from the same gate's output one stage behind pre_b.
       The delay chain now only delays the falling edge of pre_b and the reopening of the
       latches, so the search lines and se are low before precharge turns on and before a new
       key can reach the search lines.
     - search bench at every corner, with the path's crossing times in its log
     - run D (extracted core): 2.258 ns at ss, 1.303 ns at tt, 0.908 to 1.637 ns at the other
       corners; sen rises 547 ps after the clk pin at ss (1104 ps in the first cut) and 347 ps
       at tt (703 ps). The aim of 2.2 ns at ss was met on the schematic core (2.105 ns at code 4,
       a probe of one search in run C) and is missed by 58 ps on the extracted core
   * - The replica does not track the array over supply and temperature
     - se slack after trim ran from 179 ps at ff to 815 ps at ss. The stacked-NMOS detector was
       slow at 1.08 V and -40 C, and its rml-to-se step grew from 162 ps at tt to 399 ps at ss.
     - high
     - The detector is a copy of the sense latch's input inverter (P 1.2 um over N 0.3 um) and
       drives a lighter NAND2 (N 0.8 um), so both trip at the same fraction of the supply.
       The trim unit went from 2.46 um to 2.36 um square to keep the steps within 50 to 60 ps
       (doc/notes/trim-step-after-detector.md).
     - sense bench, 5 samples at every corner
     - run D (extracted core): se slack 308.5 to 383.1 ps at tt, 680.9 to 768.4 ps at ss, 193.2
       to 244.7 ps at ff. The spread over corners, 193 to 768 ps, is narrower than the first
       cut's 179 to 815 ps but misses the 250 ps aim. The rest scales with the stack current: the
       three guard steps and the latch's capture time are delays fixed at 1.2 V and 27 C, and
       they roughly double at 1.08 V and -40 C
   * - The sense bench sees two columns and only logs wrong flags
     - Every sample missed in columns 15 and 14, so 14 columns never met a miss, and a wrong
       flag went only to the log. A sample with 70 ps of slack meets se_slack and can still read
       a miss as a hit, because the latch needs time after the crossing to capture.
     - medium
     - Each sample takes its two miss columns from its seed, one where KEY has a 1 and one
       where it has a 0 (seeds 1 to 5 give columns 15/14, 13/12, 10/11, 8/9 and 7/5). The bench
       prints wrong_flags, and the row sense_wrong_flags of signoff/centam.toml holds it to zero.
     - sense bench, 5 samples at every corner
     - run D: 0 wrong flags in all 25 samples; the crossings runs (doc/crossings.md): 0 in all 8
   * - Hold at the pins exceeds a flip-flop's clock-to-Q
     - The din register in sl_driver closed on a buffered clock and two local inverters, so din
       had to be held 90.1 ps after the clk pin at tt, 145.9 ps at ss and 65.9 ps at ff (pins
       bench on the first cut, doc/notes/pins-hold.md). A controller with a short clock-to-Q
       would write every trim word one bit off.
     - high
     - Every latch closes on ck, which rises one OR2 and one buf_8 after the clk pin. Each input
       passes a delay before its latch (sg13g2_dlygate4sd3_1 in control, two 0.8 um inverters
       in sl_driver), so the hold is negative at every corner and the delay goes into setup.
       The pins bench prints the setup and hold of each input group, and the row pin_hold holds
       hold_ps at zero or less at ss and ff.
     - pins bench at ss and ff
     - run C (schematic): hold_ps -259.1 ps at ss and -227.7 ps at ff, worst setup 360.1 ps
       (ss) and 395.5 ps (ff), both on din; run D: -259.1 ps at ss and -227.7 ps at ff
   * - Generated netlists committed
     - build/netlist/cam_cell.spice and replica_cell.spice and their logs were tracked though
       build/ is ignored, and make rebuilt them only when a schematic was newer.
     - low
     - untracked; make builds every netlist from its schematic
     - clean-clone CI
     - run D builds them from the schematics
   * - Verification cost
     - The clean-clone CI took 63.5 minutes before extraction. The function bench, at 45 minutes
       a corner at reltol 1e-4, was the critical path, and a short sweep spent a third of its
       CPU parsing the netlist.
     - medium
     - The trim sweep runs every code in one ngspice process, changing the trim sources with
       alter (doc/notes/trim-sweep-one-process.md). The macro transients use KLU, which gave the
       same search and sense figures at tt. The function bench runs at reltol 1e-3 with a 0.1 ns
       step limit, which ran through at ss where 1e-3 had aborted, with 512 correct flags and
       no hold error at every corner (doc/notes/function-ss-timestep.md). The sense bench stops
       in the last search's high phase.
     - CPU time of every bench and the CI's wall time
     - run D: CI wall time 2549 s (42.5 minutes, against 63.5 before the core was drawn); CPU
       a run on one core: function 1217 to 1389 s, search 484 to 606 s, sense 174 to 265 s a
       sample, power 319 s, pins 305 to 395 s, trim 162 s, standby 63 s
   * - One-bit miss slow on the drawn core (found while drawing)
     - The first drawing put 15 to 20 fF of Metal3 wiring on each matchline, beside the row's
       supply rails, and the core's own row miss_fall read 184.6 ps at tt against 150 ps.
     - medium
     - matchlines and rml on Metal5, the vdd rail moved away from them
       (doc/notes/core-miss-fall.md)
     - signoff/core.toml, row miss_fall at tt
     - run D: 141.5 ps at tt, 236.7 ps at ss, 103.5 ps at ff; DRC clean, LVS matched
   * - Code 0 passes once the core is extracted (found on the way)
     - With the lighter drawn matchlines and an estimated 7 fF tap on rml, the sweeps at ff read
       every flag low at code 0 in all five samples, so the trim would not act.
     - high
     - se_gen and the trim bank sit at the far end of the replica row, so rml needs no tap
       (doc/notes/code0-after-extraction.md)
     - every macro bench logs its sweep; the trim bench prints the passing code
     - run D: code 0 failed and code 1 passed at tt, ss, ff and fs in the search and function
       benches; code 0 passed at sf and in 3 of the 25 sense samples (one each at tt, ff and sf),
       so the lead of se at code 0 over the slowest miss is less than one step at tt
   * - Crossings would have missed blocks
     - Running only the search bench and one sense sample at the crossings, on the schematic,
       leaves the trim bank, the write path and the extracted core unrun there.
     - medium
     - each block's shortest bench at each crossing, with the extracted core, by `make
       crossings` (crossings/macro.toml and crossings/core.toml)
     - doc/crossings.md
     - doc/crossings.md: every block worked at every crossing, and every specification limit
       held there; the trim span measured at the crossing's own supply and temperature missed
       750 ps at two fast crossings (listed in signoff/pending)

Review of the model and the logic
---------------------------------

The real-number model, the controller's benches, the cosimulation and the flow were reviewed as
they were built, by working the trim sequence and the model's equations through concrete cases at
tt, ss and ff. Run E is the set of single-bench runs made while building them (`signoff sim
signoff/centam.toml BENCH --corner X`, and probes named where they are used); run F is the first
clean-clone run of .ci/run with all of them (commit 92fc4de), and run G the clean-clone run after the
cost fixes below (commit d6fb219).

.. list-table::
   :header-rows: 1
   :widths: 18 26 6 22 14 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Run so far
   * - A model that reads any positive margin as a miss trims too early
     - In the trim bench at tt (run D) se came 134.6 ps after word 0's one-bit miss crossed its
       trip point at code 0 and the flag still read a hit. A model that takes a miss wherever
       t_se is past t_cross passes at code 0 and fuses a code below the transistors.
     - high
     - A miss reads as a miss only when se trails the trip crossing by the latch's capture time,
       which a sense latch block run measures at the same corner: 13 latches on one se_gen, each
       matchline crossing its trip point at its own time before se, first on a 35 ps grid and
       then on a grid of about 4 ps around the first miss.
     - tests/test_model.py (a positive margin inside the capture time reads a hit);
       tests/test_blocks.py (the capture grid); the cosim bench at ss and ff
     - run E: capture time 126.9 ps at tt and 238.2 ps at ss; cosim figures in the README
   * - The model's step and flag delay were taken where the circuit does not run
     - The first parameter set averaged the detector delay of codes 0 and 15 and took the
       falling flag's delay from the grid latch nearest the capture time, which resolves slowly.
       At ss the model read 2.310 ns against 2.258 ns, and a miss search 2.282 ns against
       2.150 ns (6.1 % error, run E).
     - medium
     - The step is taken from the search line to se at codes 0 and 15, so t_se is exact at both
       ends, and the flag delays come from a latch whose matchline crosses 1 ns before se.
     - search bench, model_error_pct at every corner
     - run E: 1.3 % at tt and 1.8 % at ss (block runs probed again against the same transistor
       searches); run F: 1.0 to 1.8 %; run G: 1.6 to 3.2 %, worst at sf, after the macro run
       moved to reltol 1e-3 while the block runs stay at 1e-4
   * - Controller outputs timed by the bridges
     - An XSPICE bridge has no clock-to-output delay of its own, so a controller driving the macro
       straight from d_cosim changes its outputs at the clk edge, inside the input latches' hold
       window, which no figure would show.
     - high
     - The controller's outputs carry the clock-to-Q of sg13g2_dfrbp_1 from the kit's Liberty at
       the corner (376/349 ps at ss, 173/163 ps at ff), reach the macro through sg13g2_buf_1,
       and every pin the macro latched is compared at every edge with what the pin held at the
       edge. The own row cosim_latch_errors holds that count to zero.
     - cosim bench at ss and ff; tests/test_cosim.py (a hold slip is counted)
     - run F: 0 latch errors in 20 edges at ss and at ff
   * - Two clock edges per edge through the input bridge
     - With adc_bridge thresholds at 0.3 and 0.7 vdd the clock passed through unknown, and
       Icarus saw two rising edges per clock edge: the controller wrote word 0 at address 1.
     - high
     - one threshold at half supply (doc/notes/cosim-bridge-threshold.md)
     - tests/test_cosim.py holds the deck to one threshold; the latch check of the cosim bench
     - run E: the controller wrote addresses 0 to 15 in order at ff
   * - A planted model fault that the trim absorbs
     - A weaker compare stack in the cell is trimmed away, and the se driver's PMOS drawn at its
       NMOS's width (1 um) adds only 147 ps to se at ss in a latch block run, against the 742 ps
       that search_time has in hand there.
     - medium
     - The circuit fault flag_driver_length draws the sense latch's flag PMOS with its width as
       its length (2 um long). It sits after se, and the model's flag delay comes from the latch
       block run, so the model moves with the transistors.
     - fault flag_driver_length, row search_time
     - run E (patched copy, search bench at ss): 3.515 ns on the transistors, 3.559 ns on the
       model, against 3.0 ns
   * - Cosimulation cost
     - 40 macro cycles at the slowest code cost about 30 minutes a corner, the longest transient
       in CI.
     - medium
     - The transient stops 1 ns after the controller raises done, so it runs the 16 writes and
       the searches up to the pass and two edges more; reltol 1e-3 with a 0.1 ns step limit, as
       in the function bench.
     - cpu_s of the cosim bench
     - run F: 893.6 s at ss and 830.2 s at ff for 21 edges
   * - CI wall time with the model, cosim and faults
     - Run F took 5192 s (86.5 minutes) against the 63.5 minutes allowed. signoff ran the cosim
       bench after the 25 sense samples, so it ended the main phase alone, and the flag-driver
       fault reran the search bench at all five corners, two at a time, for 2114 s.
     - high
     - The fault is aimed at the own row search_time_slow (the search_time limit at ss, where it
       fails), so it reruns one corner. The search bench's macro run moved to reltol 1e-3 with a
       0.1 ns step limit (ss moved from 2.258 to 2.279 ns in run E), its block runs and the cosim
       bench's run in a thread beside the macro runs, and make signoff runs the two configurations
       side by side.
     - CI wall time
     - run G, in the README
   * - The compare stack's current read at a metastable cell (found on the way)
     - The dc run of one cell left its storage at mid-rail with the word line low, and both
       stacks conducted half: 12.7 uA at tt against 96.9 uA.
     - medium
     - the word line is held high with bl low, so the cell stores 0 and the sl stack conducts
     - the stack current is printed by every block run
     - run E: 96.9 uA at tt, 53.3 uA at ss

Review of the signed-off macro
------------------------------

The signed-off macro was read from its netlists, a clean-clone run of the whole sign-off, searches at
ss with the code forced, a leakage breakdown by block and a standard-cell CAM of the same size through
the stock flow. Run H is the set of single-bench runs made while mending and extending it
(`signoff sim signoff/centam.toml BENCH --corner X`, with `--samples` where named) on 2026-12-23, on
the macro with its modes and the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 18 26 6 22 14 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Run so far
   * - The trim window accepted dies that miss 3.0 ns at ss
     - The controller failed a die only for a pass above 12, so it fused up to 15. A step is
       117 ps at ss against 56 ps at tt, and forced at ss word 0's flag fell 2.149 ns after clk
       at code 4, 2.945 ns at code 11 and 3.412 ns at code 15. No row ran a code above 4.
     - high
     - MAX_PASS is 2 (fused code at most 5), one value in the controller's package that the
       replay, the testbenches and the window bench read. It is set from the slow corner's step:
       the flags take 2.511 ns at code 5 at ss, and every code more adds about 117 ps.
     - window bench at ss at MAX_PASS + 3, timing the flags, hit, hit_addr and multi (row
       window_top); controller bench cases at MAX_PASS and MAX_PASS + 1
     - run H: flags 2.511 ns and wake outputs 3.183 ns at code 5 at ss, so the row is open for
       the wake outputs (signoff/pending); controller bench 0 failures
   * - No bench flipped held data
     - The function bench wrote into cells that had no initial state, so a cell whose access
       device loses to its pull-up against held data would still pass. The access device is
       0.3 um wide against a 0.15 um pull-up.
     - medium
     - The function bench starts the core at the complement of its words, and the write bench
       writes four words over their complements and reads every cell's q and qb at the end
       (row write_flips, at ss, where the flip is slowest).
     - write bench at ss with 5 mismatch samples; function bench at every corner
     - `signoff sim` on 2026-12-23: write_flips 0 wrong bits in all 5 samples at ss; function
       512 flags and no hold error at sf and ss
   * - Standby no better than a flip-flop CAM
     - 0.301 uA at tt and 2.870 uA at ff and 85 C with the clock stopped, about 1.2 uA of it in
       the kit cells of control and wl_decoder.
     - medium
     - retention sleep: a 400 um header (L 0.3 um) cuts the periphery's supply vddp, which a 1 um
       NMOS then empties; the words, valid bits and sleep logic stay on vdd
     - standby bench at ff in sleep (the stretch row), then a wake and a search
     - run H: 0.813 uA asleep, 3.705 uA awake with the clock stopped, 0 wrong outputs

Review of the modes plan
------------------------

Five cases were worked through the plan for the modes before they were drawn. Each is a step or a
row of a bench below.

.. list-table::
   :header-rows: 1
   :widths: 18 26 6 22 14 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Run so far
   * - Masking column 15 stops the replica
     - With mask bit 15 set, sl[15] and slb[15] stay low, rml never falls, se never fires and
       every flag keeps the previous search.
     - high
     - mask[14:0] only; column 15's driver has its mask tied low
     - modes bench: one masked column, a mask that turns a one-bit miss into a hit, all fifteen
       masked
     - run H: 0 wrong outputs at tt (330 checked) and at ss (440 checked)
   * - A flag gated after the latch moves without a search
     - Word 5 searched (hit), cleared and written again: a flag gated by valid after the latch
       falls at the clear and rises at the write, so hit wakes the baseband with no search.
     - high
     - valid acts at capture through a seventeenth compare stack on ml, and a clear resets the
       flags in the latch; planted fault flag_reset_on_wake
     - modes bench, every output after every cycle; standby bench, a clear after the wake's search;
       fault flag_reset_on_wake on row sleep_wake_outputs (on modes_typ before aad2f37)
     - run H: 0 wrong outputs at tt and ss; the write after the clear left every output low
   * - Sleep and power-up leave random flags
     - Latches on the switched supply wake at random, and with the valid bits kept hit is high
       before any packet. A clear driven from the switched domain reads 0 V in sleep.
     - high
     - a wake latch on vdd, set by sleep and cleared by the first search's sen, holds every flag
       reset; clr, sen, word and search lines and every output are clamped low in sleep
     - standby bench at ff and modes bench at ss: outputs low in sleep and until the first search
     - run H: 0 wrong outputs in both, with the first edge 2.5 ns after sleep falls
   * - The wake outputs miss 3.0 ns at the top of the window
     - The last flag moves 117 ps a code at ss, and an encoder after the flags adds 270 to
       450 ps by estimate.
     - medium
     - the window is set from the latest of the flags and the wake outputs; the encoder was
       redrawn three times (1029, 807 and 709 ps alone at ss) and its input path tried from the
       latch's own node (doc/notes/hit-encoder-delay.md)
     - search bench at every corner (row wake_time); window bench at ss (row window_top)
     - run H: wake outputs 1.887 ns at tt and 3.065 ns at ss at code 4, 3.183 ns at code 5;
       both rows stay open in signoff/pending
   * - The new runs push CI past 60 minutes
     - The write row, the modes bench at two corners and its fault, the sleep runs and 5 % more
       devices add 90 to 110 CPU minutes.
     - medium
     - the write row reads q and qb with no sweep; sleep runs inside the standby bench and the
       modes bench at ss; the modes fault reruns one corner; the window bench has no sweep
     - CPU table in the closing note; CI wall time in the README
     - run H: write 82 to 96 s a sample, modes 554 s at tt, window 300 s, standby 186 s

Review of the macro with its modes
----------------------------------

The macro with its four modes was reviewed against the cost of its verification, the wake path at
the top of the trim window and the wake from sleep, by reading the benches' CPU and the search path's
crossings at ss and by working each case through the schematics. Run K is a clean-clone run of
.ci/run during the work (its machine shared with other runs); run L is the clean-clone run of .ci/run
at e53c9ba with an empty HOME, run M the clean-clone run of the commit before this review
(26a295c) and run N that of 2b4096b, one after the other on a second machine whose cores are
about 1.7 times slower. Figures come from the macro with the extracted core and the other blocks as schematics with estimated wire loads, unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 18 26 6 22 14 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Run so far
   * - CI lands or not by the machine that runs it
     - A clean-clone run at 26a295c on a machine of half the core speed ended SIGNOFF FAIL after
       128 minutes: the function bench reached its own 60-minute time-out at every corner, and CI
       is cut off at 120 minutes.
     - high
     - every bench prints its CPU and .ci/run sums them with the five longest; the search and
       window benches without a step limit, with one rerun at 0.05 ns where ngspice stops with
       'timestep too small'; a charge floor of 1e-13 on the function bench and the modes bench at
       tt, whose figures are counts, and reltol 2e-4 on the sense transient, each moving every
       figure by less than 1 % (doc/notes/verification-cost.md); the encoder block run cut to 20
       flag events at a period sized from the capture. The function bench keeps its 0.05 ns step
       limit, because every looser setting tried stopped
     - the CPU sum and wall time that .ci/run prints; both sums side by side in runs M and N
     - runs M and N, one after the other on one machine: run M (26a295c) 44,013 s of bench CPU
       over the 52 runs that print it, the function bench at ss stopped by its 60-minute
       time-out, 2:00:31 of wall time, SIGNOFF FAIL; run N (2b4096b) 44,572 s over 59 runs, the
       function bench 2690 to 2881 s a corner, 109.4 min of wall time, SIGNOFF PASS. Not met: about
       7 % less CPU than run M, not half; the wake path's devices and wire loads took up the cuts.
       A third attempt (doc/notes/verification-cost.md) aimed the flag-driver fault at window_top
       (faults 1648 s against 2537 s), put the encoder block run on KLU at reltol 2e-4 and took it
       back (a singular matrix at ff in the cosim bench), and found
       no tolerance, step, solver or pacing setting of the function bench that saves CPU; run O
       (b8a6471, same machine) 40,433 s over 57 runs without its two cosim runs, which failed on a
       path with capitals (fixed in d9969a5), and 118.4 min of wall time, its function bench 5 to
       12 % dearer than in run N on the same decks. A fourth attempt kept the cosimulation at
       ngspice's default trtol (ngspice cuts it to 1 for XSPICE devices; 1690 to 977 s a run with
       the same codes), put the encoder block run at reltol 2e-4 and the sense transient at 3e-4
       (no row's figure moved by 0.4 %), aimed the flag-reset fault at the standby bench, ordered
       the project's own rows longest first, and raised the function bench's time-out to 90
       minutes after run P stopped it at ff and ss; run R (1ce8aa3) 45,597 s over 59 runs with
       the cosim runs, 105.4 min of wall time, SIGNOFF PASS. Out of reach with what was tried:
       ci:cpu_sum, ci:wall_time and ci:function_cpu stay in signoff/pending
   * - The wake outputs miss 3.0 ns at ss, and the window's top further
     - At ss the last wake output came 3.065 ns after clk at the fused code 4 and 3.183 ns at code
       5, the top of the window: six gate stages from clk to the search lines (800 ps at ss), a
       slave node charged through a 0.3 um gate, and four complex encoder gates.
     - high
     - sen from a drawn NAND2 and one wide inverter, so clk reaches a search line in four stages,
       with ck and pre_b two drawn stages each (doc/notes/search-path-stages.md); the sense latch's
       slave driven by a clocked inverter; a look-ahead encoder five simple gates deep, generated
       and checked on all 65536 flag words by xschem/hit_encoder.py (doc/notes/hit-encoder-delay.md)
     - search bench at every corner (row wake_time), window bench at ss at the top code (row
       window_top, at most 2.85 ns), sense bench with its samples, pins, trim; row model_wake_time
     - run L: wake_time 2.324 ns at ss at code 3 (tt 1.380, ff 0.975, sf 1.802, fs 1.081 ns);
       window_top 2.566 ns at code 5, flags 2.091 ns; search_time 1.851 ns at ss against 2.393 ns in
       run I (clean-clone CI at c48726e); model_wake_time at most 7.38 %; sense, pins and trim rows
       met
   * - The outputs glitch at the wake, unseen by any bench
     - At ff, 0.7 ns after sleep falls with clk low, multi reached 764 mV, hit 547 mV and
       hit_addr[0] 429 mV in the standby bench, because the clamps took slp and let go as vddp
       began to ramp; the benches read 1.0 ns and 7.0 ns after the edge.
     - high
     - the flag and wake-output clamps held by frst (1u on the flags, 3u on hit, hit_addr and multi),
       frst from a buf_4 (doc/notes/wake-glitch.md)
     - rows wake_peak_fast (standby bench at ff) and wake_peak_slow (modes bench at ss), the
       highest output from sleep falling to the first se, at most 10 % of vdd
     - run L: 6.71 % of vdd at ff and 3.97 % at ss, and no wrong output in the standby and modes
       benches
   * - The periphery's wires on the wake path are not estimated
     - rml's run through the trim units, their dummies and se_gen, and each flag's route from the
       sense column to the encoder, had no load; a trim unit of 8.8 fF costs 117 ps at ss, and
       window_top runs at a fixed code, so the trim cannot take such a load back.
     - medium
     - wire_loads puts 8 fF on rml and 10 fF on each flag, estimated from the floorplan's lengths;
       the hit path and encoder benches carry the same flag wire; window_top is held to 2.85 ns,
       which leaves 150 ps for the drawn periphery
     - every macro bench; row window_top
     - run L: every row met with the wires in place; window_top leaves 284 ps to its 2.85 ns
   * - The datasheet's generated tables are from run G
     - The tables and plots of doc/datasheet.md came from a run before the modes, so they gave no
       wake output and the old search time.
     - low
     - regenerated by doc/datasheet.py from run L's report
     - doc/datasheet.md names the run its tables come from
     - run L: the tables and plots regenerated, with the wake time at every corner in the search
       table
   * - Wells on different supplies meet at the seams
     - Every core cell draws its n-well on vdd from its left edge, and the replica row's reaches the
       core's top edge, while the sense latches, se_gen, the trim switches and the drivers have
       their PMOS on vddp. A vddp well drawn within 1.8 um of a vdd well joins the two supplies
       through the well, and the sleep header is then bypassed: sleep saves nothing and vddp
       never falls.
     - high
     - the valid bits (vdd) sit between the latches and the core, with the latches' wells 2.09 um
       from theirs; the replica block's well starts 3.0 um above the replica row; the driver row's
       top well stays 2.17 um below the core's first well; the driver row's left dummy column stops
       0.85 um below the sense column's bottom dummy row, which it overlapped in the first placement
     - DRC (NW.b1) and LVS of the placed array, signoff/cam_array.toml, where vdd and vddp must
       stay two nets
     - run T (README): the placed array DRC clean and LVS matched, 5064 devices, vdd and vddp two
       nets
   * - Planted faults on parts that are now drawn
     - flag_driver_length, trim_switch_off and flag_reset_on_wake patch the schematics of
       sense_latch and trim_bank. Once a part's layout key is in signoff/centam.toml the macro
       simulates its extraction, so such a patch would only fail LVS and no electrical row would
       see it.
     - medium
     - when a part's layout key goes into signoff/centam.toml, its fault patches its layout script
       instead (build with the layout step), aimed at the same row
     - the fault stage of signoff/centam.toml
     - not yet: the macro still simulates the parts' schematics, so the faults still patch them
       and are caught as in run R (signoff/pending, periphery-in-macro)
   * - Nets that benches set or read inside a drawn part
     - The sense bench reads each latch's sense node (xdut.xsa[i].sense) and the modes bench sets
       each valid bit's v and vb by initial condition. In a flat extraction these nodes get
       Magic's own names, and an initial condition on a missing node leaves the valid bits to
       power up at random.
     - medium
     - the parts label these nets in their top cells (xsa[i] sense, xva[i] v and vb, se_gen's
       fired and se_b, the units' plates, each driver column's q), so that the extracted netlists
       keep the schematic's names
     - the sense column's own bench and the placed array's bench set the valid bits by initial
       condition on the extracted layout
     - run T (README): 16 of 16 flags right in the placed array's bench, with every valid bit
       set that way on the extracted array
   * - The drawn periphery's wiring in the macro
     - With the parts' extractions in the macro, power at tt exceeds 0.6 mW and trim steps leave 50 to
       60 ps.
     - high
     - open
     - power and trim rows
     - none in CI (signoff/pending, periphery-in-macro)
