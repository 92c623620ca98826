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

Each row names its bench and its run. The full table at every corner is written by `signoff run`
to build/signoff/centam/spec/table.md.

Run A is the whole sign-off, `signoff run signoff/centam.toml`, on 2026-12-22; run B is
`signoff sim signoff/centam.toml function --corner ss` on the same day, after the function bench's
tolerance fix (doc/notes/function-ss-timestep.md); in run A the function bench ran at reltol 1e-3,
and it runs at 1e-4 since. Every figure comes from the schematic with
estimated wire loads; none comes from an extracted layout or from the model, neither of which
exists yet. Sense rows ran 5 mismatch samples at each corner.

| row | bench | limit | worst figure | where | status | run |
|---|---|---|---|---|---|---|
| search_time | search | at most 3.0 ns | 2.825 ns (tt 1.632, ff 1.120, fs 1.279, sf 2.056) | ss | met | A |
| search_time_typ (stretch) | search | at most 2.0 ns | 1.632 ns | tt | met | A |
| function_typ | function | at least 512 flags | 512, no hold error | tt | met | A |
| function | function | at least 512 flags | 512 at every corner, no hold error | tt, ff, fs, sf (A); ss (B) | met | A, B |
| match_margin | sense | at least 250 mV | 413.3 mV | sf, sample 5 | met | A |
| miss_margin | sense | at least 50 mV | 351.0 mV | ff, sample 5 | met | A |
| se_slack | sense | at least 60 ps | 179.4 ps | ff, sample 5 | met | A |
| trim_span | trim | at least 750 ps | 817.9 ps | tt | met | A |
| trim_step_min | trim | at least 50 ps | 51.1 ps | tt | met | A |
| trim_step_max | trim | at most 60 ps | 58.1 ps | tt | met | A |
| power | power | at most 0.6 mW | 0.372 mW | tt | met | A |
| standby_leakage (stretch) | standby | at most 2.0 uA | 2.612 uA | ff, 85 C | missed | A |
| model_search_time | search | at most 15 % | none: no model yet | | pending | |
| trim_code_agreement | cosim | at most 1 code | none: no cosim bench yet | | pending | |
| controller_bench, controller_reset | controller | 0 | none as sign-off rows; `make controller` passes | | pending | |
| flow_violations, flow_setup_slack, flow_hold_slack | flow | 0 / 0 ns | none: no flow script yet | | pending | |

The controller fused code pass + 3 on every macro run: passing code 2 and fused code 5 at tt, ss,
ff and fs, passing code 1 and fused code 4 at sf (search and function benches, run A); the sense
samples passed at code 1 to 3. Code 0 failed in every run.

Rows not met yet, and parts not built yet, are listed in signoff/pending with their figures.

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
the controller RTL in Icarus through a stub with the macro's register and trim-latch timing. The code
that the controller fuses is the one the bench then uses at the corner's own supply and temperature.

A code passes when the flags read the miss, not when se merely follows the miss's crossing of the
latch's trip point: the latch still needs time to capture. In the trim bench at tt (run A) se came
82.9 ps after word 0's one-bit miss crossed its trip point at code 0 and the flag still read a hit,
and code 2 (about 110 ps later) was the first to read the miss. The se_slack row counts from the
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
