# Stages from clk to the search lines

## What failed

The wake outputs missed 3.0 ns at ss. Every picosecond before the search lines moves the flags, rml,
se and the wake outputs together, because rml hangs on the same search lines as the matchlines. With
the wire loads on rml and the flags of commit c23a1be, the search bench at ss gave these crossings for
its traced search (`signoff sim signoff/centam.toml search --corner ss` on 2026-12-24, extracted
core, the other blocks from their schematics):

| net | ck | pre_b | sen | sl[0] | ml[0] | rml | se | match[0] |
|---|---|---|---|---|---|---|---|---|
| ps after clk | 274.3 | 341.4 | 565.7 | 802.3 | 1145.0 | 1425.8 | 1874.8 | 2273.0 |

The search lines rose 800 ps after clk, and no matchline moves before they do.

## Cause

There were six gate stages from clk to a search line. The o21ai_1 that made pre_n drove an inv_4, a
nor2_2 and a nor2_1. The nor2_2 (seni) drove the 11 um input of a buf_16, whose two stages drove sen.
Each sl_driver then took a NAND of q and sen and an output inverter. The two small kit gates at the
front each drove 15 to 20 fF, so clk to sen alone took 566 ps at ss, and sen to sl took 237 ps.

## Fix

Every static CMOS stage inverts and sl rises with clk, so the count from clk to sl is even. Two stages
would need a NOR of an active-low enable and the data in each driver, with about 7.5 um of gate per
line on the enable (240 um in all) driven by one gate on the clk pin, and the valid bits and the
sleep logic still need an active-high sen. The path effort from the clk pin to the 32 search lines
(about 35 fF each in the extraction) is near 500, which puts the best count at four. So sen now comes
two stages after clk and the driver keeps its NAND and output inverter.

| net | before | now |
|---|---|---|
| sen | o21ai_1, nor2_2, buf_16 (four stages) | drawn NAND2 of clk and sop, clk next to the output, and an inverter P 16u / N 8u |
| sl, slb | NAND of qs and sen, inverter P 3u / N 1.5u | the same sizes, with sen next to the output in the NAND stack |
| ck | or2_1, buf_8 (four stages) | drawn NOR2 of clk and ckd, skewed for the rising clk, and an inverter P 8u / N 4u |
| pre_b | o21ai_1, inv_4 | drawn OAI21 (clk or ckd, and sop) and an inverter P 8u / N 4u |
| latch clock in sl_driver | two inverters P 0.6u / N 0.3u | the closing edge doubled (first NMOS, second PMOS) |
| din and mask delay | two inverters with 0.8 um gates | 0.8 um and 0.4 um gates, then two minimum inverters that square the edge |
| qs and qb pull-downs | N 0.3u | N 0.6u |

se_en stays on the nor2_1 of pre_n and ckn. The sen wire load now counts the run round to the 16 valid
bits beside the latches, 130 um or 26 fF instead of 13 fF.

The latch clock and pre_b had to move as well. With only sen made fast (attempt 2 below), the drivers'
latches closed 440 ps after clk at ss, as the search lines rose, and after attempt 5 pre_b
reached 90 % of the supply 94 ps after the search lines had started. Now the latch clock rises first,
then pre_b, and the drivers' latches are closed and pre_b is up before the search lines start. sen
itself rises just before pre_b, which only lets an invalid word's own stack pull on its matchline
against the precharge for a few tens of picoseconds. Crossings in the search path hand deck (below)
at the last commit, code 3, in ps after clk:

| corner | ck 50 % | sen 50 % | pre_b 50 / 90 % | latch closed, clki 50 / 90 % | sl[0] 10 / 50 % |
|---|---|---|---|---|---|
| ss | 138 | 178 | 194 / 249 | 251 / 285 | 339 / 416 |
| tt | 89 | 115 | 121 / 165 | 158 / 186 | 211 / 268 |
| ff | 64 | 85 | 89 / 124 | 109 / 130 | 153 / 197 |

At clk falling, at ss, sen falls 214 ps, the search lines 456 ps and se 571 ps after clk, and ck and
pre_b follow after the restore delay (794 and 869 ps), so the precharge turns on and the latches
open once the search lines and se are low, as before.

### Setup of din and mask

The pins bench finds each input's setup where its latch still takes the new value. A din that comes
that late still has to pass the latch output and the mask gates to reach qs and qb, and the search
line follows it late. This was so before the change as well. In the search path hand deck at ss,
with the last search's din moving in bit 0 at set times before clk:

| design | din[0] before clk | sl[0] after clk | sl[0] on time | slb[0] peak | flags |
|---|---|---|---|---|---|
| before (latch setup 369.4 ps) | about 380 ps, not taken at the pin | slb[0] at 1345 ps in the search of word 0 | 805 ps (slb[0]) | | no hit on word 0 |
| before | 464.6 ps | 809.3 ps | 808 ps | 1 mV | right |
| attempt 6, sen wire 26 fF (latch setup 506.2 ps) | 587.0 ps | 512.5 ps | 411 ps | 63 mV, slbn down to half supply | right |
| now (latch setup 382.1 ps) | 401.0 ps | 531.3 ps | 412 ps | 65 mV | right |
| now | 481.7 ps | 439.7 ps | 412 ps | 1 mV | right |
| now | 588.7 ps | 416.9 ps | 412 ps | 0 V | right |

Squaring the input delay's edge and widening the qs and qb pull-downs brought qs and qb 175 to 210 ps
sooner after the pin than in attempt 6 (with the sen wire at 26 fF). At ss both the old and the new design need din about 480 ps
before clk for the search line to be within 30 ps of its time, 100 to 120 ps more than
the pins bench's setup. The pins bench does not look at the search lines, so this figure comes from
the hand deck alone, and mask was not tried. A 10 ns clock and a trim controller whose outputs move one clock-to-output after
the edge leave far more than that.

## Runs

Hand deck: the macro without its write path (centam/blocks.py search_path_text), the extracted core
holding the trim words, three searches (KEY, word 0, KEY) at code 3 with the search bench's 0.05 ns
step limit, and the crossings of the third search. The setup runs search word 1 last. CPU is
ngspice's own.

| attempt | what | sen | sl[0] | second search | CPU |
|---|---|---|---|---|---|
| before | six stages | 566.0 | 811.2 | 2.378 ns | 120 s |
| 1 | NAND2 (P 2u, N 2.6u) and inverter P 12u / N 6u for sen, se_en from the NAND | 189.9 | 453.0 | 2.028 ns | 114 s |
| 2 | as 1 with se_en back on pre_n, so pre_b stays behind ck | 180.3 | 442.4 | 2.016 ns | 116 s |
| 3 | as 2 with the driver's output stage P 4.5u / N 2.2u | 180.5 | 456.7 | 2.022 ns | 119 s |
| 4 | as 2 with ck from a NOR2 and an inverter, sen next to the output in the NAND | 184.7 | 430.6 | 2.002 ns | 97 s |
| 5 | as 4 with the sen inverter P 16u / N 8u and the NAND N 3.4u | 172.6 | 407.6 | 1.980 ns | 95 s |
| 6 | as 5 with the drawn OAI21 and inverter on pre_b and the skewed latch clock | 173.0 | 410.6 | 1.983 ns | 96 s |
| now | as 6 with the sen wire at 26 fF, the squared input delay and the wider pull-downs | 177.8 | 416.4 | 1.990 ns | 107 s |

Times in ps after clk at ss unless given. Attempt 3 was slower because the NAND was left to drive a
larger output stage. Attempt 6 was committed first (25aa770) and the setup changes followed.

Macro runs, `signoff sim signoff/centam.toml BENCH --corner C` on 2026-12-24, extracted core and the
other blocks from their schematics. "Before" is commit c23a1be, run from a copy of that commit, and
"now" is the last commit.

| figure | corner | before | now | CPU now |
|---|---|---|---|---|
| search_time_ns | ss | 2.3956 | 2.0075 | 626 s |
| wake_time_ns | ss | 3.0794 | 2.6904 | |
| search_time_ns | tt | 1.4085 | 1.1466 | 641 s |
| wake_time_ns | tt | 1.8374 | 1.5758 | |
| passing_code, trim_code | ss and tt | 0, 3 | 0, 3 | |
| sl[0] crossing | ss, tt | 802.3, 511.8 ps | 407.6, 260.3 ps | |
| se crossing | ss, tt | 1874.8, 1090.4 ps | 1486.2, 837.8 ps | |
| window flags_ns, wake_ns at code 5 | ss | 2.6365, 3.3212 | 2.2462, 2.9283 | 357 s |
| pins hold_ps | ss | -259.0 (mask) | -242.5 (mask) | 768 s |
| pins hold_ps | ff | -227.7 (search, write) | -216.4 (mask) | 589 s |
| pins hold_din_ps, setup_din_ps | ss | -292.8, 369.4 | -266.5, 382.1 | |
| pins hold_din_ps, setup_din_ps | ff | -353.1, 403.5 | -229.3, 295.9 | |
| pins hold_op_ps, setup_op_ps | ss | -260.2, 331.5 | -387.4, 463.1 | |
| pins hold_op_ps, setup_op_ps | ff | -227.7, 246.6 | -286.7, 306.5 | |
| power supply_power_mw | tt | 0.405 | 0.4056 | 374 s |

The power figure before is the README's run I, which had the control and sl_driver of c23a1be. The
latches now close earlier, so the control inputs have more hold and more setup, while din and mask
gave up some of their hold to the shorter input delay.

The harness's trim sweep alone (1.2 V, 27 C, run by hand on the macro) also passes at code 0 at ff, sf
and fs (53, 52 and 55 s of CPU), and it passed at code 0 at fs before the change as well (62 s). The
sense bench at ss with two mismatch samples gave no wrong flag, match margins of 461.9 and 462.7 mV,
miss margins of 563.9 and 573.7 mV, se slack of 702.6 and 749.8 ps, and a passing code of 0 in both
samples (fused code 3), with 260 and 279 s of CPU. The modes bench gave no wrong output at tt (308
checked, 569 s) and at ss with its sleep and wake (396 checked, 688 s), and the standby bench at ff
gave 0.82 uA asleep, 3.98 uA awake with clk stopped and no wrong output (224 s). The sense bench was
not run before the change. Not run at all: the search bench at ff, sf and fs, the function, write and
cosim benches, and the trim bench, which has neither control nor sl_driver.
