# CENTAM

CENTAM is a 16-word by 16-bit NOR content-addressable memory hard macro on IHP SG13G2 at 1.2 V. It
holds the address accept-list of a low-power radio's link layer: an incoming 16-bit tag is compared
with all sixteen stored words in one cycle, and each word raises its own match flag. Sensing is
self-timed by a replica matchline (rml), a row of the same cell that always misses by exactly one
bit. Because the replica tracks the array only to first order, its delay carries a 4-bit trim that a
SystemVerilog trim controller finds once per die and drives to fuse pins.

```
          din[15:0] mask[14:0] search write addr[3:0]      trim[3:0]
                      |        |     |      |               |
   clk ---+-----> input latches + control ---------+   trim latch (open while clk low)
          |         |           |           |       |       |
          |    sl_driver    bl_driver   wl_decoder  |       |
          |    sl/slb[15:0] bl/blb[15:0] wl[15:0]   |       |
          |         v           v           v       |       v
          |   +---------------------------------+   |  trim_bank (cap_cmim 1/2/4/8)
          |   | cam_core: 16 x 16 cam_cell      |   |       |
          |   |   + replica row (replica_cell)  |-- rml ----+--> se_gen ---------+
          |   +---------------------------------+     (gated by se_en)         | se
          |         | ml[15:0]    valid_bit[15:0] (set by wl, cleared by clr)  |
          +--> sense_latch: precharge, trip inverter, capture on se rising <---+
                    |              (flags reset by clr, and by frst after sleep)
               match[15:0] --> hit_encoder --> hit, hit_addr[3:0], multi

   sleep --> sleep_switch: vdd -> vddp header for the periphery, clamps, wake latch (frst)
```

Every input passes a short delay into a latch that is open while clk is low, so the operation, key,
address and code are settled when the clk rising edge closes the latches and starts evaluate. For a
search the control releases the matchline precharge from the clock through a drawn OAI21 and an
inverter, and raises the search-line enable sen through a drawn NAND of clk and the search operation
and one wide inverter, so clk reaches a search line in four gate stages (sen's two and the driver's
NAND and output inverter). No delay sized for the slowest corner sits in that path. Every word with a
mismatching bit discharges its matchline through that bit's compare stack, and rml discharges through its one
always-miss bit plus whatever trim capacitance the code switches in. se_gen fires se when rml has
fallen, and each sense latch captures its matchline against its own input inverter's threshold. At
the clk falling edge the search lines and se fall first, then, after a short restore delay, the
precharge turns on and the input latches open. Flags change only at se rising or at a clear, so they
hold through restore, writes, idle cycles and a stopped clock. The inputs set after one edge are used
in the evaluate that starts at the next, as with flip-flops.

Four modes serve the radio. Each word has a valid bit, set by its write and cleared for all sixteen by
a clear (search and write high together); an invalid word pulls its own matchline down through a
seventeenth compare stack, so it reads as a miss at capture and never makes a flag rise. The valid
bits power up unknown, so one clear must come first. The hit encoder turns the flags into hit, the
lowest matching address and multi. mask[14:0] keeps a column's search lines low, so the column is left
out of the search; column 15 is always compared, because the replica's always-miss bit hangs on its
search lines. In sleep (clk stopped low, sleep high) a header switch cuts the periphery's supply vddp
while the core, the valid bits and the sleep logic stay on vdd; word and search lines and every output
are clamped low, and a wake latch holds the flags low until the first search after wake.

The 16 x 16 array and the replica row (cam_core) are drawn in Magic by one script and simulated
from their capacitance-only extraction in every macro bench. The three repeated parts around it are
drawn too, each by its own script in the core's style, and placed with the core by abutment in
cam_array (layout/cam_array.tcl):

| part | contents | place | size |
|---|---|---|---|
| sense_column | 16 sense_latch and valid_bit pairs at the 3.6 um row pitch, a dummy row at each end, every latch in the same orientation | left of the core, ml and wl at its right edge, wl passed through to the decoder side | 45.3 x 64.8 um |
| replica_timing | se_gen and the 15 trim units (cap_cmim) at the 4.2 um column pitch with a dummy unit at each end, every unit on rml by the same TopMetal1 finger | above the core, rml down to the replica row over column 8 | 72.1 x 13.8 um |
| driver_row | 16 sl_driver and bl_driver columns at the 4.2 um column pitch under their core columns, a dummy column at each end | below the core, sl, slb, bl and blb into the core's bottom ports | 75.6 x 123.2 um |

The latches, se_gen, the trim switches and the drivers are on vddp and the core and valid bits on vdd,
so their n-wells keep the kit's 1.8 um spacing at every seam: the valid bits sit next to the core,
the replica block's well starts 3.0 um above the replica row and the driver row's 2.17 um below the
core's first well. The placed array is 116.7 x 198.2 um (23,129 um2) and holds 5064 devices. Each part and the
placed array have their own configuration with one row (below). The macro's benches still simulate
the parts' blocks from their schematics with estimated wire loads, and the control, the word-line
decoder, the hit encoder and the sleep switch are schematics only. With the drawn parts in the
macro, the supply power and the trim steps fail their limits (periphery-in-macro in signoff/pending).

![cam_array layout](doc/cam_array.png)

## Blocks

| block | file | contents |
|---|---|---|
| cam_cell | xschem/cam_cell.sch | 6T storage and two NOR compare stacks, data device next to ml |
| replica_cell | xschem/replica_cell.sch | cam_cell's devices with the compare data gates on one pin |
| cam_core | xschem/cam_core.sch, layout/cam_core.tcl | 16 x 16 cam_cell and the replica row (8 cells on rml), drawn at 4.2 x 3.6 um a cell with matchlines on Metal5 |
| sense_latch | xschem/sense_latch.sch | ml precharge, trip inverter, master latch, slave driven by a clocked inverter on se, flag resets (clr, frst), flag buffer |
| valid_bit | xschem/valid_bit.sch | the word's valid bit on vdd, set by wl and cleared by clr, and the invalid word's compare stack on ml |
| sleep_switch | xschem/sleep_switch.sch | periphery header (vdd to vddp), vddp discharge, clamps on word and search lines, clr and sen (from sleep) and on the flags and wake outputs (held by frst until the first search), wake latch |
| sl_driver | xschem/sl_driver.sch | input delays and latch bits for din and mask, sl = q and sen, slb = not q and sen, both low when masked |
| bl_driver | xschem/bl_driver.sch | write driver, bit lines held high outside a write |
| wl_decoder | xschem/wl_decoder.sch | 4-to-16 decoder from kit cells, gated by wen |
| trim_bank | xschem/trim_bank.sch | 15 unit cap_cmim on rml, groups of 1, 2, 4, 8, each with a PMOS that holds its bottom plate at vdd when selected |
| se_gen | xschem/se_gen.sch | rml precharge, detector copied from the sense latch's input inverter, se driver gated by se_en |
| control | xschem/control.sch | input delays and latches for the operation, address and trim; ck, pre_b and sen two drawn stages from clk; clear |
| hit_encoder | xschem/hit_encoder.sch, xschem/hit_encoder.py | hit, lowest matching address and multi from the sixteen flags, a look-ahead over pairs, fours and eights, four or five simple gates deep; generated by hit_encoder.py, which checks its transistors on all 65536 flag words |
| sense_column | xschem/sense_column.sch, layout/sense_column.tcl | 16 sense_latch on vddp and 16 valid_bit on vdd, one pair a row, and a dummy pair at each end |
| replica_timing | xschem/replica_timing.sch, layout/replica_timing.tcl | trim_bank and se_gen, and a dummy unit with its switch held off at each end of the units' row |
| driver_row | xschem/driver_row.sch, layout/driver_row.tcl | 16 sl_driver and bl_driver, one pair a column; the dummy columns hold wells and tracks only |
| cam_array | xschem/cam_array.sch, layout/cam_array.tcl | cam_core and the three parts placed by abutment, with straps for rml, se, pre_b and sen |
| wire_loads | xschem/wire_loads.sch | estimated wire capacitance outside the drawn core (se, pre_b, sen, wen, clr, frst, rml through the replica timing block, each flag's route to the encoder) |
| centam | xschem/centam.sch | the macro top, every block by repeated instances |
| trim_controller | rtl/trim_controller.sv | clears the valid bits, writes the trim pattern, steps the code, fuses pass + 3 |
| centam_model | rtl/centam_model.sv | real-number model of search timing and miss margin, with the macro's pins |

## Results

Run L is the clean-clone run of .ci/run at commit e53c9ba on 2026-12-24, with an empty HOME, which ran
`signoff run` on signoff/centam.toml and signoff/core.toml. Both gave SIGNOFF PASS: every one of the
macro's 30 rows and 4 planted faults, and the core's DRC, LVS, extraction and miss_fall rows. Every
macro bench simulates the extracted core (capacitance only) with the other blocks, the modes included,
as schematics and estimated wire loads outside the core, which signoff prints as "on the schematic".
The trim bench simulates its replica path from the schematic. Sense rows ran 5 mismatch samples at
each corner and the write row 5 at ss.

| row | bench | limit | worst figure | where | status |
|---|---|---|---|---|---|
| search_time | search | at most 3.0 ns | 1.851 ns (tt 1.069, ff 0.747, sf 1.408, fs 0.834) | ss | met |
| search_time_typ (stretch) | search | at most 2.0 ns | 1.069 ns | tt | met |
| function_typ, function | function | at least 512 flags | 512 at every corner, no hold error | all | met |
| match_margin | sense | at least 250 mV | 405.6 mV (407.0 mV at reltol 2e-4 in run O) | sf sample 5 | met |
| miss_margin | sense | at least 50 mV | 535.5 mV (537.2 mV in run O) | sf sample 3 | met |
| se_slack | sense | at least 60 ps | 235.0 ps (235.8 ps in run O) | ff sample 3 | met |
| sense_wrong_flags (own) | sense | 0 flags | 0 in every sample, each passing at code 0 | all | met |
| trim_span, steps | trim | at least 750 ps, 50 to 60 ps | 838.1 ps, 53.0 to 58.2 ps, on the replica path's schematics | tt | met on the schematics, steps fail with the drawn replica timing block in the macro (periphery-in-macro) |
| power | power | at most 0.6 mW | 0.494 mW, on the parts' schematics | tt | met on the schematics, fails with the drawn parts in the macro (periphery-in-macro) |
| standby_leakage (stretch) | standby | at most 2.0 uA | 0.854 uA in sleep (5.015 uA awake with clk stopped) | ff, 85 C | met |
| model_search_time | search | at most 15 % | 5.59 % (4.99 to 5.14 % elsewhere) | ff | met |
| model_wake_time (own) | search | at most 15 % | 7.38 % (4.56 to 7.20 % elsewhere); 7.41 % (4.58 to 7.26 %) in run O, with the encoder block run at reltol 2e-4 | fs | met |
| trim_code_agreement | cosim | at most 1 code | 0 (code 3 on the transistors and on the model at ss and ff) | ss, ff | met |
| cosim_latch_errors (own) | cosim | 0 bits | 0 | ss, ff | met |
| controller_bench, controller_reset, flow rows | controller, flow | 0 / 0 ns | setup slack 5.719 ns, hold slack 0.111 ns | | met |
| pin_hold (own) | pins | at most 0 ps | -216.4 ps (ss -242.5), mask included | ff | met |
| write_flips (own) | write | 0 bits | 0 in every sample | ss | met |
| modes_typ, modes_slow (own) | modes | 0 outputs | 0 (with sleep and wake at ss) | tt, ss | met |
| sleep_wake_outputs (own) | standby | 0 outputs | 0 | ff | met |
| wake_time (own) | search | at most 3.0 ns | 2.324 ns (tt 1.380, ff 0.975, sf 1.802, fs 1.081) | ss | met |
| window_top (own) | window | at most 2.85 ns | 2.566 ns at code 5 (flags 2.091 ns) | ss | met |
| wake_peak_fast, wake_peak_slow (own) | standby, modes | at most 10 % of vdd | 6.71 % at ff, 3.97 % at ss | ff, ss | met |
| core: miss_fall, DRC, LVS, extraction | signoff/core.toml | | miss_fall_corners (stretch) 236.7 ps at ss | | met |

All four planted faults were caught in run L: trim_switch_off (trim_step_min -0.3 ps), flag_driver_length
(search_time_slow 3.329 ns), controller_guard_two (controller_bench, 4 failures) and
flag_reset_on_wake (modes_typ, 12 wrong outputs); core_drain_open fails the core's LVS. Since b8a6471
flag_driver_length is aimed at window_top, which it failed with 4.567 ns (at most 2.85) in run O. Since
aad2f37 the standby bench ends on a clear after the wake's search, and flag_reset_on_wake is aimed at its
row sleep_wake_outputs; run R caught all four faults in 561 s.

The trimmed code is 3 at every corner and in every sense sample (first pass at code 0), which leaves
the highest passing code two below MAX_PASS. The macro's sweep at tt passes at code 0, where the trim
bench on the schematic replica path still fails code 0 (code0_fails = 1, se 150.7 ps after the
crossing), which is inside the capture boundary noted under Trim.

Supply power rose from 0.405 mW in run I (the clean-clone run of .ci/run at c48726e on 2026-12-23)
to 0.494 mW in run L, and awake leakage with the clock stopped from 3.861 to 5.015 uA at ff, over
the changes to the wake path since run I (the search-line enable, the sense latch's slave, the
encoder, the output clamps and the added wire loads). How much each of them adds was not measured. In
sleep the periphery is off, and the figure moved from 0.818 to 0.854 uA.

### Drawn parts

Run T is `signoff run` on signoff/sense_column.toml, replica_timing.toml, driver_row.toml and
cam_array.toml, side by side in a clean clone of 8a94d52 on 2026-12-25 with an empty HOME, on the
8-core machine of runs M to R. All four gave SIGNOFF PASS, with DRC clean and LVS matched. Each row
simulates the extracted part (capacitance only) in its own deck, with its inputs through kit buffers.

| configuration | row | limit | figure | status |
|---|---|---|---|---|
| sense_column | se_to_flag: se at half supply to the last hit flag into the pin loads, 8 words missing, tt | at most 150 ps | 148.8 ps (130.6 ps from the schematic in `signoff sim signoff/sense_column.toml sense_flags --corner tt --schematic`, the same deck) | met |
| sense_column | se_to_flag_corners (stretch) | at most 264 ps | 259.3 ps at ss, 102.3 ps at ff | met |
| replica_timing | trim_step: se's delay at code 8 less code 7, rml loaded as the core loads it, tt | 50 to 60 ps | 56.3 ps | met |
| driver_row | sl_rise: sen to sl at the far cell, key 0xAAAA, tt | at most 150 ps | 146.3 ps | met |
| driver_row | sl_rise_corners (stretch) | at most 264 ps | 234.9 ps at ss | met |
| driver_row | sl_rise_worst (stretch): key 0xFFFF, 48.1 fF on sl | at most 150 ps | 165.1 ps | missed, in signoff/pending |
| cam_array | array_flags: one search at code 7 through the placed array, words 15 and 7 missing in bit 15 and bit 0, tt | 16 flags | 16 (se 1124 ps after sen, last hit flag 178.8 ps after se) | met |

The extracted wiring is 838.6 fF in the sense column, 108.4 fF in the replica timing block, 3134 fF
in the driver row and 6084 fF in the placed array. The four configurations' benches took 262 s of
CPU in run T, 120 s of it the placed array's search.

### Verification cost

Every bench prints its own CPU (ngspice's, on one core, the trim sweeps and any rerun included), and
.ci/run prints the sum with the five longest runs. Two machines of 8 cores ran the clean-clone runs
below, and their cores differ in speed: the function bench of 26a295c's sequence at ff took 1921 s of
CPU in run J on the first and 3274.9 s in run M on the second, about 1.7 times as long.

- Run L, on the first machine: .ci/run at e53c9ba with an empty HOME; benches 26,261 s (437.7 min)
  of CPU over 59 runs, whole .ci/run 3829 s (63.8 min) of wall time, SIGNOFF PASS on both
  configurations.
- Run M, on the second machine: .ci/run at 26a295c, the commit before the verification-cost and
  wake-path changes, with an empty HOME; benches 44,013 s (733.5 min) of CPU over the 52 runs that
  print it. The function bench at ss reached its 60-minute time-out after 534.5 of its 552 ns and
  printed no CPU (about 3,400 s more), and at that commit the flow, controller and core_miss runs
  print none (252 s together in run N). /usr/bin/time gave 44,697 s of user time for the whole of
  .ci/run, too little to hold the stopped run's CPU beside the printed 44,013 s, and 2:00:31 of wall
  time; SIGNOFF FAIL on centam for that
  time-out alone (every other row and 4 of 4 faults passed), SIGNOFF PASS on core.
- Run N, on the second machine straight after run M: .ci/run at 2b4096b with an empty HOME; benches
  44,572 s (742.9 min) of CPU over 59 runs, 44,913 s of user time and 6562 s (109.4 min; 1:49:28 by
  /usr/bin/time) of wall time; SIGNOFF PASS on both configurations (centam 30 of 30 rows, 4 of 4
  faults), with every figure equal to run L's.
- Run O, on the second machine: .ci/run at b8a6471 (the encoder block run on KLU at reltol 2e-4, the
  flag-driver fault aimed at window_top) in a clone whose path has a capital letter, with an empty
  HOME; benches 40,433 s (673.9 min) of CPU over 57 runs, 46,167 s of user time and 7104 s (118.4
  min) of wall time; SIGNOFF FAIL on centam because both cosim runs failed: ngspice lowercases the
  deck and lost the controller image's path (fixed in d9969a5); every other row of 30 met, 4 of 4
  faults caught; SIGNOFF PASS on core.

- Run R, on the second machine: .ci/run at 1ce8aa3 (the cosimulation at ngspice's default trtol, the
  encoder block run at reltol 2e-4 on the Sparse solver, the sense transient at reltol 3e-4, the standby
  bench's clear and the flag-reset fault aimed at it, the project's own rows ordered longest first, and
  the function bench's time-out at 90 minutes) with an empty HOME; benches 45,597 s (760.0 min) of CPU
  over 59 runs, the two cosim runs included (3489 s against 4739 s in run N), 45,940 s of user time and
  6325 s (105.4 min; 1:45:31 by /usr/bin/time) of wall time; SIGNOFF PASS on both configurations
  (centam 30 of 30 rows, 4 of 4 faults). The function bench took 52 to 68 minutes of wall time a corner
  under the load of 13 runs on 8 cores in its first 20 minutes, which is why its time-out was raised
  (doc/notes/function-timeout-under-load.md). Runs P (23f23ac) and Q (59f8c8e) were stopped by hand:
  P when its function bench at ff and ss had run into the 60-minute time-out, Q when two halves of the
  function run side by side had gained nothing after 20 minutes.
- Run S, on the second machine: .ci/run at 6882994 (the drawn parts and their four configurations)
  with an empty HOME; benches 47,574 s (792.9 min) of CPU over 67 runs, 46,756 s of them the macro's,
  160.7 s the core's and 657 s the four new configurations' (with the pins bench at ss, which printed
  none, missing), 47,991 s of user time and 6862 s (114.4 min; 1:54:32) of wall time. SIGNOFF FAIL on
  centam for one item: the pins bench at ss ran into its 25-minute time-out at 1281.9 s of CPU, after
  finishing in 1371.2 s in run R; every other row was met and all four faults were caught. SIGNOFF
  PASS on core, sense_column, replica_timing, driver_row and cam_array. The pins bench's time-out is
  now 40 minutes (doc/notes/function-timeout-under-load.md); no clean-clone run was made after that.

| bench | runs | run L (first machine) | each run | run M (second machine) | each run | run N (second machine) | each run | run O (second machine) | each run | run R (second machine) | each run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| function | 5 | 8534 s | 1641 to 1798 s | 12,908 s in 4 runs | 3083 to 3416 s; ss stopped at 60 min | 13,873 s | 2690 to 2881 s | 14,981 s | 2812 to 3097 s | 15,681 s | 3017 to 3278 s |
| sense | 25 | 5774 s | 213 to 267 s | 13,339 s | 362 to 678 s | 10,221 s | 306 to 482 s | 10,082 s | 346 to 448 s | 9670 s | 351 to 443 s |
| search | 5 | 3264 s | 596 to 754 s | 4917 s | 887 to 1099 s | 5108 s | 958 to 1104 s | 5836 s | 1107 to 1213 s | 6515 s | 1192 to 1415 s |
| cosim | 2 | 2710 s | 1321 (ss), 1390 s (ff) | 3918 s | 2007 (ss), 1911 s (ff) | 4739 s | 2426 (ss), 2313 s (ff) | failed, no CPU printed | | 3489 s | 1657 (ff), 1832 s (ss) |
| pins | 2 | 1325 s | 597 (ff), 727 s (ss) | 2100 s | 909 (ff), 1191 s (ss) | 2292 s | 1044 (ff), 1248 s (ss) | 2145 s | 983 (ff), 1162 s (ss) | 2533 s | 1162 (ff), 1371 s (ss) |
| modes | 2 | 1184 s | 490 (tt), 694 s (ss) | 2013 s | 867 (tt), 1146 s (ss) | 2109 s | 875 (tt), 1234 s (ss) | 1939 s | 821 (tt), 1117 s (ss) | 2335 s | 981 (tt), 1353 s (ss) |
| write | 5 | 717 s | 112 to 255 s | 922 s | 175 to 199 s | 1255 s | 200 to 436 s | 1288 s | 204 to 445 s | 1258 s | 184 to 416 s |
| power | 1 | 419 s | | 615 s | | 734 s | | 780 s | | 775 s | |
| window | 1 | 322 s | | 581 s | | 555 s | | 572 s | | 668 s | |
| trim | 1 | 260 s | | 375 s | | 504 s | | 491 s | | 546 s | |
| standby | 1 | 217 s | | 352 s | | 396 s | | 395 s | | 514 s, with the clear | |
| flow | 1 | 72 s | | not printed | | 142 s | | 151 s | | 145 s | |
| controller | 1 | 0.1 s | | not printed | | 0.2 s | | 0.2 s | | 0.2 s | |
| core_miss (signoff/core.toml) | 3 | 74 s | 24 to 26 s | not printed | | 110 s | 34 to 40 s | 125 s | 38 to 45 s | 152 s | 50 to 51 s |
| planted faults | 4 | 1389 s | search ss 770 s, modes tt 430 s, trim 190 s | 1975 s | search ss 876 s, modes tt 853 s, trim 245 s | 2537 s | search ss 1364 s, modes tt 753 s, trim 420 s | 1648 s | window ss 531 s, modes tt 724 s, trim 393 s | 1318 s | window ss 547 s, standby ff 392 s, trim 379 s |

On the second machine run N's benches took 44,572 s against run M's 44,013 s printed and about
47,700 s with the stopped run and the unprinted ones counted: about 7 % less, not half. The function
bench now finishes at every corner (2881 s at ss, inside its 60-minute time-out, where run M's
stopped), and the sense benches fell by a quarter; the wake path's added devices and wire loads took
up the rest in search, cosim, write and the faults. The wall time, 109.4 minutes, is not within 60
minutes. Run O's function bench, whose decks had not changed, took 5 to 12 % more CPU a corner than in
run N, which is of the order of what its changes saved (the faults 1648 s against 2537 s, the search
bench's block runs about 100 s a corner, since taken back), and its wall time was 118.4 minutes. A third attempt found
nothing else that keeps every figure within 1 % (doc/notes/verification-cost.md), so the CPU sum, the
wall time and the function bench's CPU stay open in signoff/pending with these figures.

Run R's 45,597 s hold the two cosim runs, which run O did not print; without them the sum is 42,108 s
against run O's 40,433 s, and the function, search, pins, modes and window benches each took 5 to 20 %
more CPU than in run O, so the cuts of the fourth attempt (the cosimulation 1250 s less than in run N,
the sense samples 4 % less than in run O, the faults 330 s less) are within the run-to-run spread of
this machine. The
wall time came down from 118.4 to 105.4 minutes, mainly because the cosimulation runs, which start
after the sense samples, no longer end the spec check alone, and the faults' stage took 9.4 minutes
against 12.3 (doc/notes/verification-cost.md).

## Using it

The project needs the `signoff` command, which judges every figure against the locked limits in
signoff/centam.limits.toml. Its last line is the verdict, and only a last line of SIGNOFF PASS is
signed off. It also needs ngspice 45 with its d_cosim library for Icarus, xschem, Magic, KLayout,
Netgen, Icarus Verilog, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts in FLOW_HOME
(/opt/orfs/flow by default) and the IHP SG13G2 PDK under PDK_ROOT.

From a fresh clone:

| command | what it does |
|---|---|
| `make demo` | a clear, four writes and six searches (two of them masked) at typical on the macro with its extracted core, printing every flag, hit, hit_addr and multi against the expected ones after every cycle (demo/demo.toml; about 4.5 minutes on one core) |
| `bash .ci/run` | installs what it uses, netlists every block, draws the core and the parts, runs the Icarus and Python tests, and runs `signoff run` whole on every configuration in signoff/ |
| `make controller` | the trim controller's Icarus test on synthetic flag tables (the sign-off's controller bench runs it on the model) |
| `make netlist` | xschem netlists of every block into build/netlist |
| `make layout` | draws the core, the three periphery parts and the placed array with Magic into build/layout (.mag and .gds) |
| `make core-pictures` | renders doc/cam_array.png, doc/cam_core.png, doc/cam_cell.png and one picture of each part from the placed array's GDS |
| `make crossings` | each block's shortest bench at the crossings of supply, temperature and passives (crossings/), outside CI; results in doc/crossings.md |
| `make records` | the real-number model over supply and temperature at every process corner (records/model.toml), outside CI; results in doc/model-records.md |
| `make flow` | the stock OpenROAD flow on the trim controller, in build/flow |
| `make datasheet RUN="..."` | rewrites the generated tables of doc/datasheet.md and the plots in doc/plots/ from build/signoff/centam (needs matplotlib, which .ci/run does not install) |

scipy is installed with the other Python packages, although the measurements use only numpy so far.
The datasheet holds the pins, the timing at the pins and the tester's trim procedure.

## Trim

The controller first clears the valid bits in one cycle with search and write both high, because
they power up unknown. It then writes word i = KEY xor (1 << i) for i = 0 to 15 (KEY = 0xA5C3), so
every word misses KEY by one bit in a different column, and searches KEY once a cycle while stepping
the code up from 0. The macro's mask pins are tied low while it runs. The first code whose sixteen
flags are all low passes, and the controller drives fuse_code = pass + 3 and done, or fail when no
code passes or the pass is above MAX_PASS. MAX_PASS is 2, so the fused code is at most 5. It is set
from the slow corner, where a step is about 117 ps: at code 5 the last flag came 2.091 ns after clk at
ss and the last of hit, hit_addr and multi 2.566 ns after it (window bench in run L, extracted core).
The row window_top holds that figure to 2.85 ns, so that 150 ps of the 3.0 ns search time are left
for the periphery's drawn wiring. At about 117 ps a step, one or two more codes would still fit
under 2.85 ns, but the window stays at MAX_PASS 2 until the drawn periphery's wiring is known. MAX_PASS is
kept once, in the package trim_limits at the top of rtl/trim_controller.sv, and the testbenches, the
replay (centam/replay.py) and the tests all read it from there. Every macro
bench finds its code the same way: it runs one short search of KEY per code on the transistors, from
code 0 to the first pass, at 1.2 V and 27 C on the corner's process, and replays the flag words to
the controller RTL in Icarus through a stub with the macro's input-latch and trim-latch timing. The code
that the controller fuses is the one the bench then uses at the corner's own supply and temperature.

A code passes when the flags read the miss, not when se merely follows the miss's crossing of the
latch's trip point: the latch still needs time to capture. In the trim bench at tt (run L) se came
150.7 ps after word 0's one-bit miss crossed its trip point at code 0 and the flag still read a hit,
and code 1 was the first to read the miss. The se_slack row counts from the
crossing, as the specification defines it, so its figure includes this capture time.

## Model

rtl/centam_model.sv is a real-number SystemVerilog model with the macro's pins and input-latch timing.
A search at code c takes

    t_sl = T_CQ + T_SL
    t_se = t_sl + T_REP0 + c * T_STEP + T_SE
    t_search = t_se + T_FLAG_RISE (a flag that rises) or + T_FLAG_FALL (a flag that falls)

from the clk pin. A word with n mismatching bits discharges its matchline as
v_ml(t) = vdd - n I_MISS (t - t_sl) / C_ML and crosses the latch trip point V_TRIP at t_cross. It
reads as a miss only when se trails that crossing by the latch's capture time T_CAPTURE; a full
match sits V_DROOP below vdd. The miss margin is V_TRIP - v_ml(t_se). Only unmasked columns count
towards n (column 15 is always compared), and a word whose valid bit is clear reads as a miss.

The model keeps the macro's modes as follows.

| mode | what the model does |
|---|---|
| valid and clear | a write sets the word's valid bit. A clear (search and write both high at the edge) clears every valid bit and drops every flag at the edge plus T_CQ, and keeps the words. Valid bits start unknown, and a search that meets an unknown valid bit gives that word's flag x |
| hit address | hit, hit_addr (lowest matching word, 0 when none) and multi follow the flags after T_ENCODE, and are x while any flag is x |
| masked search | mask[14:0] is latched like din, and a masked column is left out of the comparison and of n |
| retention sleep | at sleep entry every flag, hit, hit_addr and multi go low at once and stay low until the first search after wake. The words and valid bits are kept. A clk edge while asleep, or sleep entry with clk high or before the last search's flags have settled, gives x flags |

No parameter is typed in. centam/blocks.py makes them in four short block runs at the corner that
uses them, each from the same netlists as the macro (the extracted core included):

| block run | what it holds | parameters |
|---|---|---|
| dc | one sense latch and one cam_cell | V_TRIP (input inverter at half supply), I_MISS (stack current averaged as 1/I over the swing from vdd to V_TRIP) |
| search path | control, 16 sl_driver, the extracted core holding the trim words (word 0 a full match), trim_bank, se_gen, 16 sense latches and the wire loads, at codes 0 and 15 in one process | T_CQ, T_SL, T_REP0, T_STEP, T_SE, C_ML (from the slowest one-bit miss), V_DROOP |
| sense latch | se_gen and 16 sense latches with flag loads; 13 matchlines cross their trip point at set times before se, one 1 ns before, two hold hits | T_CAPTURE (on a 35 ps grid, then about 4 ps), T_FLAG_FALL, T_FLAG_RISE |
| encoder | se_gen, 16 sense latches and the hit encoder with the pin loads; every flag alone in turn, then the pair of words 0 and 15 (doc/notes/model-encode-run.md) | T_ENCODE, the longest delay from a flag edge to the last wake output edge |

The search bench runs these at its corner, runs the model in Icarus on the same eight searches at the
same code, and prints model_error_pct, the largest difference of the two search times in percent of
the transistors' over the eight searches, and model_wake_error_pct, the same for the wake outputs. The cosim bench makes them at the trim conditions (1.2 V, 27 C
on the corner's process), and the trim controller trims the model with them. `make records` runs the
model over supply (1.08, 1.2, 1.32 V) and temperature (-40, 27, 85 C) at every process corner
(records/model.toml), each trimmed at 1.2 V and 27 C, which is too long for CI on the transistors.

## Cosimulation, controller benches and flow

The cosim bench (benches/cosim.py, centam/cosim.py) runs the controller RTL in Icarus inside ngspice
through d_cosim. One adc_bridge brings clk, reset, start and the sixteen flags in, and one dac_bridge
takes the controller's outputs to sg13g2_buf_1 buffers on the macro's pins. The outputs carry the
clock-to-Q of sg13g2_dfrbp_1 from the kit's Liberty at the corner (tb/cosim_controller.sv). mask[14:0]
and sleep are held low by sg13g2_buf_1 buffers from a grounded source, and hit, hit_addr[3:0] and
multi are each loaded by an sg13g2_buf_2 input and 20 fF like the flags. The macro runs at the trim
conditions with the extracted core, and nothing is set by initial condition: the controller clears
the valid bits, writes its sixteen words, steps the code and fuses. At every clk edge the bench compares
the search, write, din, addr and trim values that the macro latched with what its pins held at the
edge (row cosim_latch_errors). The transient stops 1 ns after done. cosim.code_difference is the
difference between that fused code and the one that the same controller fuses on the model.

The controller bench (benches/controller.py) runs tb/controller_model_tb.sv, in which the controller
trims the model with parameter sets that put the first pass at code 0, in the middle, at MAX_PASS,
at MAX_PASS + 1 and nowhere, with a reset in the middle of a trim and a code change between
searches; the expected results come from the trim rule in the testbench. It also checks that the
clear comes before the first write and that the model's flags and encoder outputs are never unknown
once cleared. tb/controller_reset_tb.sv counts unknown outputs after reset.
The flow bench (benches/flow.py, flow/) runs the stock OpenROAD flow on the controller at 100 MHz with
the slow and fast Liberty corners and a 5 % derate, and reads violations and slack from the flow's own
reports.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | block schematics and symbols |
| layout/ | the Magic scripts that draw the core and the three periphery parts, and the one that places them |
| rtl/, tb/ | trim controller and real-number model; the controller's testbenches, its stub and the d_cosim wrapper |
| benches/ | the trim deck and the macro benches (Python commands that write ngspice decks) |
| centam/ | measurement code, the macro harness, the model's block runs, the cosimulation and the controller replay |
| tests/ | tests of the measurement and replay code; tests/cases holds their inputs |
| signoff/ | sign-off configurations (the macro, the drawn core, each drawn part and the placed array), the locked limits and the pending list |
| crossings/, records/ | configurations for the crossings run and the model records, outside CI |
| flow/ | the stock OpenROAD flow's configuration, constraints and run script for the controller |
| doc/ | datasheet (doc/datasheet.md) and its generator, design review table and design notes |
