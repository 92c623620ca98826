# CENTAM

CENTAM is a 16-word by 16-bit NOR content-addressable memory hard macro on IHP SG13G2 at 1.2 V. It
holds the address accept-list of a low-power radio's link layer: an incoming 16-bit tag is compared
with all sixteen stored words in one cycle, and each word raises its own match flag. Sensing is
self-timed by a replica matchline (rml), a row of the same cell that always misses by exactly one
bit. Because the replica tracks the array only to first order, its delay carries a 4-bit trim that a
SystemVerilog trim controller finds once per die and drives to fuse pins.

```
                 din[15:0] search write addr[3:0]      trim[3:0]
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
          |         | ml[15:0]                                                 |
          +--> sense_latch: precharge, trip inverter, capture on se rising <---+
                    |
               match[15:0]
```

Every input passes a short delay into a latch that is open while clk is low, so the operation, key,
address and code are settled when the clk rising edge closes the latches and starts evaluate. For a
search the control releases the matchline precharge straight from the clock and enables the
search-line drivers one stage behind it; no delay sized for the slowest corner sits in that path. Every word with a mismatching bit
discharges its matchline through that bit's compare stack, and rml discharges through its one
always-miss bit plus whatever trim capacitance the code switches in. se_gen fires se when rml has
fallen, and each sense latch captures its matchline against its own input inverter's threshold. At
the clk falling edge the search lines and se fall first, then, after a short restore delay, the
precharge turns on and the input latches open. Flags change only at se rising, so they hold through
restore, writes, idle cycles and a stopped clock. The inputs set after one edge are used in the
evaluate that starts at the next, as with flip-flops.

The 16 x 16 array and the replica row (cam_core) are drawn in Magic by one script and simulated
from their capacitance-only extraction in every macro bench; the other blocks are schematics with
estimated wire loads for the wiring outside the core. se_gen and the trim bank sit at the far end of
the replica row, next to the always-miss cell, so rml needs no tap.

![cam_core layout](doc/cam_core.png)

## Blocks

| block | file | contents |
|---|---|---|
| cam_cell | xschem/cam_cell.sch | 6T storage and two NOR compare stacks, data device next to ml |
| replica_cell | xschem/replica_cell.sch | cam_cell's devices with the compare data gates on one pin |
| cam_core | xschem/cam_core.sch, layout/cam_core.tcl | 16 x 16 cam_cell and the replica row (8 cells on rml), drawn at 4.2 x 3.6 um a cell with matchlines on Metal5 |
| sense_latch | xschem/sense_latch.sch | ml precharge, trip inverter, capture on se rising, flag buffer |
| sl_driver | xschem/sl_driver.sch | input delay and latch bit, sl = q and sen, slb = not q and sen |
| bl_driver | xschem/bl_driver.sch | write driver, bit lines held high outside a write |
| wl_decoder | xschem/wl_decoder.sch | 4-to-16 decoder from kit cells, gated by wen |
| trim_bank | xschem/trim_bank.sch | 15 unit cap_cmim on rml, groups of 1, 2, 4, 8, each with a PMOS that holds its bottom plate at vdd when selected |
| se_gen | xschem/se_gen.sch | rml precharge, detector copied from the sense latch's input inverter, se driver gated by se_en |
| control | xschem/control.sch | input delays and latches for the operation, address and trim, phase logic |
| wire_loads | xschem/wire_loads.sch | estimated wire capacitance outside the drawn core (se, pre_b, sen, wen) |
| centam | xschem/centam.sch | the macro top, every block by repeated instances |
| trim_controller | rtl/trim_controller.sv | writes the trim pattern, steps the code, fuses pass + 3 |

## Results

Each row names its bench and its run. Run D is the clean-clone run of .ci/run at commit d6e17dc on
2026-12-23, which runs `signoff run` on signoff/centam.toml and signoff/core.toml; the full tables
are in build/signoff/centam/spec/table.md and build/signoff/core/spec/table.md. Every macro bench in
run D simulates the extracted core (capacitance only) with the other blocks as schematics and
estimated wire loads outside the core; signoff prints such rows as "on the schematic" because not
every block is drawn. The trim bench simulates its replica path from the schematic. No figure comes
from the model, which is not built yet. Sense rows ran 5 mismatch samples at each corner.

| row | bench | limit | worst figure | where | netlist | status |
|---|---|---|---|---|---|---|
| search_time | search | at most 3.0 ns | 2.258 ns, 24.7 % margin (tt 1.303, ff 0.908, sf 1.637, fs 1.010) | ss | extracted core | met |
| search_time_typ (stretch) | search | at most 2.0 ns | 1.303 ns | tt | extracted core | met |
| function_typ | function | at least 512 flags | 512, no hold error | tt | extracted core | met |
| function | function | at least 512 flags | 512 at every corner, no hold error | all | extracted core | met |
| match_margin | sense | at least 250 mV | 433.2 mV | sf, sample 5 | extracted core | met |
| miss_margin | sense | at least 50 mV | 487.1 mV | ff, sample 4 | extracted core | met |
| se_slack | sense | at least 60 ps | 193.2 ps | ff, sample 4 | extracted core | met |
| sense_wrong_flags (own) | sense | 0 flags | 0 in every sample | all | extracted core | met |
| trim_span | trim | at least 750 ps | 837.7 ps | tt | schematic | met |
| trim_step_min | trim | at least 50 ps | 53.2 ps | tt | schematic | met |
| trim_step_max | trim | at most 60 ps | 58.0 ps | tt | schematic | met |
| power | power | at most 0.6 mW | 0.394 mW | tt | extracted core | met |
| standby_leakage (stretch) | standby | at most 2.0 uA | 2.870 uA | ff, 85 C | extracted core | missed |
| pin_hold (own) | pins | at most 0 ps | -227.7 ps (ss -259.1) | ff | schematic | met |
| core: miss_fall (own) | core_miss | at most 150 ps | 141.5 ps (ss 236.7, ff 103.5) | tt | extracted core alone | met |
| core: DRC, LVS, extraction | signoff/core.toml | clean, matched | clean, matched | | drawn core | met |
| model_search_time | search | at most 15 % | none: no model yet | | | pending |
| trim_code_agreement | cosim | at most 1 code | none: no cosim bench yet | | | pending |
| controller_bench, controller_reset | controller | 0 | none as sign-off rows; `make controller` passes | | | pending |
| flow_violations, flow_setup_slack, flow_hold_slack | flow | 0 / 0 ns | none: no flow script yet | | | pending |

Both planted faults were caught in run D: trim_switch_off (one trim unit's switch gate tied off)
fails trim_step_min at tt, and core_drain_open (one cell's compare drains left off its matchline)
fails the core's LVS.

The search path at the trimmed code in run D, crossing times at half supply after the clk pin (one
traced search, word 0 missing in column 0):

| node | tt | ss | ff |
|---|---|---|---|
| ck (latch clock) | 170 ps | 266 ps | 122 ps |
| pre_b | 218 ps | 334 ps | 168 ps |
| sen | 347 ps | 547 ps | 257 ps |
| sl[0] | 479 ps | 754 ps | 354 ps |
| ml[0] | 690 ps | 1086 ps | 530 ps |
| rml | 843 ps | 1385 ps | 614 ps |
| se | 1048 ps | 1831 ps | 736 ps |
| match[0] | 1243 ps | 2150 ps | 874 ps |

The controller passed at code 1 and fused code 4 in the search and function benches at tt, ss, ff
and fs, and passed at code 0 (fused 3) at sf; 22 of the 25 sense samples passed at code 1 and three
(one each at tt, ff and sf) at code 0. Code 0 failed in the trim bench at tt. se slack after trim
runs from 193.2 ps at ff to 768.4 ps at ss, against 179 to 815 ps in the first cut.

The crossings of supply, temperature and passives are in doc/crossings.md; they are run by `make
crossings`, outside CI. Rows not met yet, and parts not built yet, are listed in signoff/pending
with their figures.

## Using it

The project needs the `signoff` command, which judges every figure against the locked limits in
signoff/centam.limits.toml. Its last line is the verdict, and only a last line of SIGNOFF PASS is
signed off. It also needs ngspice 45, xschem, Magic, KLayout, Netgen, Icarus Verilog, Yosys with
read_slang and the IHP SG13G2 PDK under PDK_ROOT.

From a fresh clone:

| command | what it does |
|---|---|
| `make demo` | writes and searches a pattern at typical and prints each search's flag word against the expected one with the count of correct flags of 512 (function bench), then times eight searches and prints each search time (search bench) |
| `bash .ci/run` | installs what it uses, netlists every block, draws the core, runs the Icarus and Python tests, and runs `signoff run` whole on signoff/core.toml and signoff/centam.toml |
| `make controller` | the trim controller's self-checking Icarus test |
| `make netlist` | xschem netlists of every block into build/netlist |
| `make layout` | draws the core with Magic into build/layout (cam_core.mag and .gds) |
| `make core-pictures` | renders doc/cam_core.png and doc/cam_cell.png from the drawn core |
| `make crossings` | each block's shortest bench at the crossings of supply, temperature and passives (crossings/), outside CI; results in doc/crossings.md |

scipy is installed with the other Python packages, although the measurements use only numpy so far.

## Trim

The controller writes word i = KEY xor (1 << i) for i = 0 to 15 (KEY = 0xA5C3), so every word
misses KEY by one bit in a different column. It then searches KEY once a cycle while stepping the
code up from 0. The first code whose sixteen flags are all low passes, and the controller drives
fuse_code = pass + 3 and done, or fail when no code passes or the pass is above 12. Every macro
bench finds its code the same way: it runs one short search of KEY per code on the transistors, from
code 0 to the first pass, at 1.2 V and 27 C on the corner's process, and replays the flag words to
the controller RTL in Icarus through a stub with the macro's input-latch and trim-latch timing. The code
that the controller fuses is the one the bench then uses at the corner's own supply and temperature.

A code passes when the flags read the miss, not when se merely follows the miss's crossing of the
latch's trip point: the latch still needs time to capture. In the trim bench at tt (run D) se came
134.6 ps after word 0's one-bit miss crossed its trip point at code 0 and the flag still read a hit,
and code 1 was the first to read the miss. The se_slack row counts from the
crossing, as the specification defines it, so its figure includes this capture time.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | block schematics and symbols |
| layout/ | the Magic script that draws the core |
| rtl/, tb/ | trim controller, its stub and testbench |
| benches/ | the trim deck and the macro benches (Python commands that write ngspice decks) |
| centam/ | measurement code, the macro harness and the controller replay |
| tests/ | tests of the measurement and replay code; tests/cases holds their inputs |
| signoff/ | sign-off configurations (the macro, and the drawn core alone), the locked limits and the pending list |
| crossings/ | configurations for the crossings run, outside CI |
| doc/ | design review table and design notes |
