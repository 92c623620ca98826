# Hit encoder too slow for the wake time at ss

## What failed

The first hit_encoder was a binary tree (pairs, fours, eights, sixteen) with one inverting kit cell a level and an inv_2 on each address and multi pin. Its bench (benches/hit_encoder.sp through a scratch configuration, `signoff sim ... hit_encoder --corner tt`, then `ss`) was right in all 56 events but slow. The worst case was flags 1, 2 and 3 falling while flag 14 rises, read on hit_addr[1].

The wake time allows at most 400 ps from a flag edge to the last output at ss, because the last flag already comes at about 2.3 ns and the trim window needs what is left of 3.0 ns.

## Cause

Each level costs 70 to 100 ps at tt. A single flag 0 edge took 74 ps through its inv_1 (five loads), 98 ps through the nand4 of its four (a four-high NMOS stack, six loads), 70 ps through the nor2 of its eight and 65 ps through the nand2_2 on hit. Falling flags were the slow case, because the stacked NMOS of nand4 and the two-high PMOS of nor2 and a221oi sit on that edge. The address path had two more levels than hit.

Note that the kit is slow in absolute terms. A kit inv_1 driving four inv_1 takes 77 ps at tt (hand deck, both edges within 7 ps), so four levels at a fanout near four already cost about 300 ps at tt.

## Fix

The encoder was redrawn so that every output is four inverting gates from a flag, with the complex gates drawn from sg13_lv_nmos and sg13_lv_pmos:

1. Each flag drives exactly two inputs: its pair NOR (none2) and an inv_1.
2. hit has a tree of its own (pair none, any of four, none of eight, hit), with no address logic on the hit gate.
3. Each address bit picks the lower eight's bit, or the upper eight's when no flag of the lower eight is set (any8_0, a four-high NAND of the pair nones with 2.4u NMOS). The pin gate is an OAI21, for example hit_addr[2] = NOT(upper8_b0 AND (any8_0 OR upper8_b1)).
4. hit_addr[0] uses "lowest of four is odd" per group in one gate, NOT(match_b(4k) AND (any2(2k) OR match_b(4k+2) AND any2(2k+1))).
5. multi is two or more in a half (two or more of four from pairwise products, or both fours of the half), or a flag in both halves.

The logic was checked against all 65536 flag words before simulation.

| corner | hit_delay_ps | hit_addr_delay_ps | multi_delay_ps | encode_delay_ps | encode_errors |
|---|---|---|---|---|---|
| tt, before | 598.5 | 636.0 | 573.3 | 636.0 | 0 |
| ss, before | 964.5 | 1028.6 | 923.6 | 1028.6 | 0 |
| tt, first pass | 420.1 | 528.4 | 466.3 | 528.4 | 0 |
| ss, first pass | 649.6 | 807.0 | 727.2 | 807.0 | 0 |

This was still double the 400 ps allowed at ss. The worst case was flag 15 rising alone, read on hit_addr[0], whose pin gate pulled up through three PMOS in series (any8_0, any4_2, odd4_b3). A traced flag 0 edge at tt still cost about 100 ps a level, because the pair NOR carried five inputs (any4, two4, any8, upper8, odd8) and was fed by the flag's own slow edge.

## Second pass

The pair NOR drove about 15u of gate through a 0.8u NMOS, any8_0 drove all four address pin gates, and none8 (N 0.6u) drove both hit_addr[3] and multi. Splitting the pair NOR alone did little, because traces at ss showed each half falling 150 to 240 ps after the flag while its NMOS was 0.35 to 0.45u. The changes that held were these:

1. Each flag drives two small pair NORs and its inv_1. none2h (N 0.8u, P 1.8u) feeds the hit tree, any8_0 and the odd-upper-four gates, and none2a (N 0.8u, P 1.6u) feeds the rest. The flag sees 6.9u of gate instead of 5.9u.
2. hit has a drawn tree of its own (none2h, any4h, none8h, hit), two loads at most per net.
3. any8_0 was split. any8_0 (from none2h) feeds hit_addr[3] and hit_addr[2], and any8b_0 (from none2a) feeds hit_addr[1] and hit_addr[0].
4. hit_addr[0] pulls up through two PMOS at most. The inner OR of each upper four moved into its level-3 gate, so for k = 1 and 3 the net odd4_b(k) is NOT(none2(2k-2) AND none2(2k-1) AND "lowest of four k is odd") and the pin gate is NOT(odd4_b0 AND odd4_b1 AND (any8b_0 OR odd4_b2 AND odd4_b3)).
5. The kit nand2_1 of any4 and the nand3_1 of upper8 were replaced by drawn gates, and the level-3 gates and pin drivers were sized for their loads.
6. In the address pin gates the late input (the upper eight's signal) sits next to the output and any8_0 or any8b_0 next to the rail. The any8 input has settled by then, so the node between them is already charged. This took 30 ps off hit_addr[0] at ss.

The logic was checked again against all 65536 flag words. Only inv_1 (flag inverters) and nand2_1 (pair any) are left from the kit.

| corner | hit | hit_addr[0] | hit_addr[1] | hit_addr[2] | hit_addr[3] | multi | encode_delay_ps | encode_errors |
|---|---|---|---|---|---|---|---|---|
| tt, first pass | 420.1 | 528.4 | 393.1 | 440.4 | 432.1 | 466.3 | 528.4 | 0 |
| ss, first pass | 649.6 | 807.0 | 622.0 | 696.6 | 687.9 | 727.2 | 807.0 | 0 |
| tt, now | 337.0 | 427.2 | 426.7 | 430.1 | 395.0 | 447.0 | 447.0 | 0 |
| ss, now | 532.8 | 685.5 | 686.2 | 688.1 | 631.9 | 709.5 | 709.5 | 0 |

Delays are in ps. The worst case at ss is now flags 1, 2 and 3 falling while flag 14 rises, read on multi, and the three lower address bits are within 25 ps of it.

## Left after the second pass

The encoder still misses 600 ps at ss, and well more than the 400 ps of the wake time. Every stage costs 100 to 130 ps at ss even at a fanout near three, and the first stage costs about 100 ps alone because the flag edge is slow. Further sizing did not lower the worst. A wider hit tree, a wider hit_addr[0] pull-down, a drawn pair any and a wider multi pull-down each left it within 10 ps or raised it by up to 50 ps. The next gain has to come from the structure rather than the widths, with less gate load per flag or fewer gates between a flag and the address pins.

## Path from se through the sense latch

benches/hit_path.sp drives sixteen sense latches (the schematic, clr and frst low) into the hit encoder, with every flag and wake output carrying its pin load (a buf_2 input, 20 fF and a 0.3u sleep clamp drain). Each ml comes from a PWL, with hits held at vdd and misses falling before se, and se and pre_b come through kit buf_4 cells. Its 23 timed searches raise a hit at word 0 and at word 15, move the lowest hit across the words, set two hits and raise and drop all sixteen. benches/hit_path_post.py times every output from se rising and checks its level against the flag word. The deck was run by hand with the kit's corner libraries in front (ngspice -b, one thread), because no signoff configuration holds it.

The present design measured as follows, delays in ps from se rising.

| corner | flags (16) | hit | hit_addr[0] | hit_addr[1] | hit_addr[2] | hit_addr[3] | multi | encode_errors | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 265.2 to 267.0 | 587.7 | 692.1 | 668.0 | 652.4 | 629.3 | 689.4 | 0 | 156 s |
| ss | 442.9 to 445.7 | 955.7 | 1098.4 | 1049.4 | 1044.9 | 1012.8 | 1088.7 | 0 | 278 s |

At ss the last wake output comes 1.10 ns after se, so with se at 1.88 ns it settles near 2.98 ns and leaves almost nothing of the 3.0 ns for the trim window.

At tt, with flag 4 rising, b crosses 87 ps after se, bb 84 ps later and match 97 ps after that. The slave node b is charged by the master's inverter (P 0.3u, N 0.15u) through the 0.3u slave gate, so it is slow, and every gate hung on b or bb adds to the flag time.

## Encoder from bb

The encoder was redrawn for complement inputs taken from bb, so that the flag buffer and the encoder's inverter leave the path. hit became three gates from bb (any of four as a NAND4 of complements, none of eight, hit), multi three (two or more of four from complements directly) and the address bits four. The logic was checked against all 65536 flag words. It lost, together with the other variants below, all measured with the same deck at tt.

| variant | flags | hit | worst wake | CPU |
|---|---|---|---|---|
| present design | 267.0 | 587.7 | 692.1 | 156 s |
| encoder from bb, slave inverter P 1.2u / N 0.6u | 405.6 | 635.6 | 745.1 | 136 s |
| encoder from bb, slave inverter P 2.4u / N 1.2u | 405.6 | 652.7 | 760.3 | 130 s |
| encoder from bb, slave inverter as drawn, first level at half width | 433.2 | 797.8 | 923.6 | 131 s |
| encoder from a second slave inverter on b (P 1.2u / N 0.6u) | 332.8 | 653.5 | 763.5 | 142 s |
| present encoder on its own flag copy from bb, P 0.6u / N 0.3u | 264.2 | 618.9 | 723.5 | 137 s |
| present encoder on its own flag copy from bb, P 0.9u / N 0.45u | 271.7 | 586.0 | 693.0 | 143 s |
| as above, with the flag buffer cut to P 1.4u / N 0.7u | 274.3 | 568.9 | 676.0 | 145 s |

Two of them were also run at ss.

| variant at ss | flags | hit | worst wake | CPU |
|---|---|---|---|---|
| present design | 445.7 | 955.7 | 1098.4 | 278 s |
| encoder from bb, slave inverter P 1.2u / N 0.6u | 674.1 | 1012.5 | 1185.9 | 198 s |
| flag copy P 0.9u / N 0.45u, flag buffer P 1.4u / N 0.7u | 459.5 | 925.4 | 1069.5 | 223 s |

The encoder's first level puts 5 to 11u of gate on each bb, two to four times the flag buffer's 3u. A wider slave inverter moves that load onto b, where the weak master inverter has to charge it, so bb gains nothing and the flags lose 140 ps. A separate flag copy for the encoder only trades the pin's load against the copy's own, and the one variant that gained on the wake outputs (16 ps at tt, 29 ps at ss) made the flag pins 7 ps slower at tt and 14 ps slower at ss. The present design was kept.

## Open after the second pass

The wake outputs cannot get much faster while b is charged by the master's P 0.3u / N 0.15u inverter through the 0.3u slave gate. A stronger slave input stage would let bb carry the encoder's first level and take out up to about 180 ps at tt (the flag buffer and the encoder's inverter, by the stage delays above), but it changes the capture, so the sense margins and the se slack would have to be signed off again.

## In the macro after the second pass

With the encoder as it then stood, the search bench at ss (`signoff sim signoff/centam.toml search --corner ss`,
2026-12-23, extracted core, trimmed code 4) put the last flag at 2.393 ns and the last wake output at
3.065 ns after clk, against 3.0 ns, and the window bench at code 5 put them at 2.511 ns and 3.183 ns.
At tt they came at 1.328 ns and 1.887 ns. The rows wake_time and window_top stay open in signoff/pending
with these figures, and MAX_PASS is set from the flags. Three redraws of the encoder and the trials on
its input path above are the attempts on record; the next one is a stronger drive onto the latch's
slave node, which changes the capture and so needs the sense rows run again.

## Third pass: a clocked slave input and a five-level encoder

The slave transmission gate is gone. bb is now driven by a clocked inverter whose clock devices sit
next to bb (se on the NMOS, 0.9u, and the latch's own seb on the PMOS, 4.8u) and whose data devices
sit at the rails (P 7.2u / N 2.7u). Their gates hang on ad, a copy of ab through a P 0.3u / N 0.15u
inverter and a P 2.4u / N 1.2u one. b is now a minimum inverter of bb, and the slave keeper (0.3u, on
while se is low) drives bb from b. The resets still pull b low and the keeper then lifts bb, so a
clear and frst act as before. The flag buffer is P 6u / N 3u, for the pin, its 10 fF of wire and the
encoder's first level. The master and the input inverter are as they were, and the local se
complement has a 0.6u NMOS instead of 0.3u, because its falling edge now opens the slave input's PMOS
for every falling flag.

Three things set the slave's sizes. With the clocked inverter's gates on ab itself, the capture at tt
came 20 ps later, because ab then follows a too slowly for the master keeper to regenerate from it at
se. Every micron on se slows its edge at all sixteen latches, which also lengthens the capture: a
1.2u NMOS clock device with a 0.8u NMOS in the se complement made it 14 ps later at ss than before.
So the NMOS clock device stays at 0.9u and the rising flag gets its speed from the wider data device
below it, which costs se nothing. Each latch now puts 2.4u of gate on se, against 1.35u before.

The encoder is now drawn by xschem/hit_encoder.py from a gate list. hit, multi and hit_addr[3] are
four gates from a flag, as before. Bits 0 to 2 are built like a carry look-ahead over pairs, fours
and eights. A pair's "lowest is odd" needs one flag and the other flag's complement, so it comes at
the second level. Each later level takes a part's value from its lower half, or from its upper half
when the lower half is empty (an AOI21 or OAI21 with a two-input NAND or NOR for "empty"), and the
levels alternate between true and complemented signals so that every gate inverts once. Bits 0 to 2
are therefore five simple gates deep instead of four complex ones. The script sizes every gate in one
pass back from the pins at an electrical effort of 2.5 (15u of gate stands for a pin's 20 fF, buf_2
input and clamp), with P twice N and every device widened by the devices in series with it. Each flag
carries about 30u of encoder gate.

### The logic check

Before it writes the schematic, the script checks its transistor list at switch level against all
65536 flag words. Devices joined by their channels form a group, each group is settled once the nets
on its gates are known, and its output must be pulled up for exactly the words for which the
pull-down is off, never both and never neither. hit, hit_addr and multi must then be any flag, the
lowest set flag (0 when none) and two or more flags for every word. `python3 xschem/hit_encoder.py
--check build/netlist/hit_encoder.spice` runs the same check on xschem's netlist, and it passed on
the netlist of this pass. tests/test_hit_encoder_logic.py plants a swapped input, a missing PMOS and
an NMOS drawn as a PMOS, each of which the check must catch.

### Figures

benches/hit_path.sp now carries the 10 fF of flag wire that wire_loads puts on each flag in the
macro. It was run by hand as before (ngspice -b, the kit's corner libraries in front, one thread,
2026-12-24), on the schematics. Delays are in ps from se rising.

| design | corner | flags (16) | hit | hit_addr[0] | hit_addr[1] | hit_addr[2] | hit_addr[3] | multi | encode_errors | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| second pass, no wire | tt | 265.2 to 267.0 | 587.7 | 692.1 | 668.0 | 652.4 | 629.3 | 689.4 | 0 | 181 s |
| second pass | tt | 281.4 to 283.0 | 615.7 | 720.2 | 696.3 | 676.5 | 655.5 | 717.7 | 0 | 176 s |
| third pass | tt | 197.8 to 204.0 | 482.5 | 519.9 | 499.9 | 476.6 | 461.4 | 493.1 | 0 | 278 s |
| second pass, no wire | ss | 442.9 to 445.7 | 955.7 | 1098.4 | 1049.4 | 1044.9 | 1012.8 | 1088.7 | 0 | 321 s |
| second pass | ss | 466.7 to 469.4 | 1001.4 | 1139.1 | 1096.1 | 1086.5 | 1056.3 | 1130.9 | 0 | 286 s |
| third pass | ss | 315.3 to 323.9 | 743.1 | 811.8 | 773.1 | 739.8 | 712.8 | 771.2 | 0 | 417 s |

The worst wake output at both corners is hit_addr[0] when flags 0 to 14 fall together and flag 15
stays (search 21, ffff to 8000). A rising flag now comes at most 324 ps after se at ss and a falling
one at most 297 ps, against 469 ps and 380 ps in the second pass with the wire.

benches/hit_encoder.sp now drives its flags through P 6u / N 3u inverters with the flag wire and the
sleep clamp drains, as the latch does. The encoder alone took at most 333.1 ps at tt and 500.4 ps at
ss from the first flag crossing (flags 0400 to 0420, read on hit_addr[3]), with 0 of 56 events wrong
(hand runs, 121 s and 120 s of CPU). The 709.5 ps of the second pass came from the older drivers
without the wire, so the two are not side by side.

The macro benches ran with `signoff sim signoff/centam.toml BENCH --corner X` on 2026-12-24, with the
extracted core and every other block from its schematic. The second-pass figures of run I (and run J
at fs) predate the flag wire. For ff the second pass was also run with the wire (the project at commit
c23a1be in a scratch copy), which gave 0.974 ns and 1.286 ns in 549 s of CPU.

| bench | corner | design | code | last flag | last wake output | CPU |
|---|---|---|---|---|---|---|
| search | ss | second pass, run I | 4 | 2.393 ns | 3.065 ns | |
| search | ss | third pass | 3 | 2.239 ns | 2.708 ns | 775 s |
| window | ss | second pass, 2026-12-23 | 5 | 2.511 ns | 3.183 ns | |
| window | ss | third pass | 5 | 2.475 ns | 2.944 ns | 478 s |
| search | tt | second pass, run I | 3 | 1.331 ns | 1.755 ns | |
| search | tt | third pass | 3 | 1.322 ns | 1.632 ns | 590 s |
| search | ff | second pass with the wire | 3 | 0.974 ns | 1.286 ns | 549 s |
| search | ff | third pass | 3 | 0.928 ns | 1.154 ns | 615 s |
| search | sf | second pass, run I | 3 | 1.741 ns | 2.274 ns | |
| search | sf | third pass | 3 | 1.728 ns | 2.118 ns | 535 s |
| search | fs | second pass, run J | 4 | 1.073 ns | 1.413 ns | |
| search | fs | third pass | 3 | 1.026 ns | 1.273 ns | 625 s |

The search bench's last flag is a falling one (the KEY search after a hit), and the falling flag gains
least. Against run I alone, ff came out 1 ps later (0.928 ns against 0.927 ns); with the wire on both,
it is 46 ps earlier. The trim sweep now passes at code 0 at every corner that ran (it passed at code 1
at ss and fs before), so the trimmed code is 3. The model's error on the search bench stayed between
4.0 % and 4.8 %.

The modes bench at tt (`signoff sim ... modes --corner tt`) read 0 of 308 outputs wrong in 611 s of
CPU. The sense bench ran two mismatch samples at ss and at ff (`signoff sim ... sense --corner X
--samples 2`).

| corner | wrong flags | match margin | miss margin | se slack | trimmed code | passing code | CPU a sample |
|---|---|---|---|---|---|---|---|
| ss | 0 | 446.1 mV | 572.7 mV | 724.2 ps | 3 | 0 | 329 s |
| ff | 0 | 554.7 mV | 553.7 mV | 234.9 ps | 3 | 0 | 262 to 268 s |

Both fault patches apply to the new schematic and plant the same slips. With flag_driver_length
applied in a scratch copy, the search bench at ss gave 3.673 ns (search_time_slow fails, 641 s of
CPU). Not run: flag_reset_on_wake, the sense bench at tt, sf and fs and its other three samples, and
the function, write, pins, power, standby, cosim and trim benches.

### Capture

A hand deck held sixteen latches on one se (through a buf_4 with 10 fF, as in the hit path bench),
each with its matchline crossing the trip point a given lead before se at 1.5 V/ns (tt) or 1.0 V/ns
(ss). The table gives the longest lead that still read a hit and the shortest that read the miss.

| corner | flags before the search | second pass | third pass |
|---|---|---|---|
| tt | hits | 153 / 158 ps | 152 / 157 ps |
| tt | as powered up | 138 / 143 ps | 152 / 157 ps |
| ss | hits | 308 / 315 ps | 314 / 321 ps |
| ss | as powered up | 293 / 300 ps | 314 / 321 ps |

The old slave gate dumped b onto ab at se, which helped a miss that followed a miss and hurt one that
followed a hit. The clocked input does not touch ab, so the capture no longer depends on the last
flag. It is within 6 ps of the old latch's worse case, and the sense bench's misses and a word at the
trim's pass boundary both follow a hit.

### Attempts on the way

All on the hit path bench at tt unless the corner says otherwise. The short runs used the searches
0000, ffff, 8000, 0000, 8000, 0001, 0020, 0400, 0003 and 8001, which hold the worst case of the full
deck. "Clocked input" gives P / N of the slave's clocked inverter (each device, unless data and clock
are given apart), "buffer" the flag buffer's P / N.

| variant | flags | worst wake | CPU |
|---|---|---|---|
| clocked input 1.6u / 0.8u, buffer 2u / 1u, second-pass encoder, full deck | 208.2 | 691.6 | 170 s |
| clocked input 2.4u / 1.2u, buffer 4u / 2u, second-pass encoder, full deck | 183 | 638 | 218 s |
| the clocked input straight onto the pin, no buffer (flag 15 only) | 155 to 169, se 33 ps later | | 42 s |
| 2.4u / 1.2u and 4u / 2u, five-level encoder sized by hand, full deck | 188 | 635 | 221 s |
| five-level encoder sized at effort 3.5, short | 188 | 579 | 77 s |
| five-level encoder at effort 2.5, short | 208 | 553 | 82 s |
| five-level encoder at effort 5, short | 183 | 644 | 76 s |
| four-level encoder (four-input NOR first, three-high AOI second) at effort 3.5, short | 193 | 573 | 74 s |
| the four-level encoder at effort 2.5, short | 221 | 585 | 81 s |
| clocked input 3.2u / 1.6u, se complement N 1.0u, buffer 6u / 3u, effort 2.5, short | 195 | 531 | 86 s |
| the same at ss, full deck | 320 | 840 | 340 s |
| clocked input 1.6u / 0.45u, se complement N 0.3u, short | 290 | 611 | 102 s |
| clocked input 3.2u / 0.45u, short | 307 | 631 | 111 s |
| clocked input 3.2u / 0.9u, 0.15u keeper, short | 220 | 556 | 112 s |
| the same with a 4u / 2u buffer, short | 224 | 568 | 107 s |
| encoder at effort 2.0, short | 248 | 622 | 108 s |
| P 2.6 times N in every encoder gate, short | 219 | 563 | 106 s |
| eight-any copies at effort 4 and P 2.6 times N at the pins, short | 230 | 553 | 137 s |
| clocked input 3.2u / 0.9u, 0.3u keeper, se complement N 0.3u, full deck | 225.7 | 561.7 | 247 s |
| the same at ss, full deck | 360.6 | 880.0 | 372 s |
| clocked input 4.8u / 0.9u, se complement N 0.6u, full deck | 230.1 | 527.4 | 240 s |
| the same at ss, full deck | 366.5 | 826.4 | 345 s |
| data devices 7.2u / 2.7u, clock devices 4.8u / 0.9u (the third pass), full deck | 204.0 | 519.9 | 278 s |

The 531 ps variant was dropped for its capture: with 1.6u of NMOS clock and a 1.0u NMOS in the se
complement, a miss needed 29 ps more lead at tt than before. The 561.7 ps variant left the falling
flag, which sets the search bench's figure, only 11 ps ahead of the second pass at tt, so the se
complement and the clocked PMOS were widened for it, and the data NMOS then for the rising flag.

## Left after the third pass

At ss the last wake output comes 811.8 ps after se in the hit path bench, against the 750 ps that
would put the window bench's code 5 under 2.85 ns (2.944 ns now). Both macro rows meet 3.0 ns: the
window bench with 56 ps to spare and the search bench's wake time with 292 ps.

Static gates are close to their limit here. From se to a pin the path runs through the slave's
clocked inverter, the flag buffer with about 90 fF on its output, and five inverting gates, and every
stage already has an electrical effort near 2.5. Wider gates (effort 2.0) slowed the flags more than
they gained, narrower ones (effort 5) lost in the encoder, and a four-level encoder with four-input
gates lost to the five-level one. Taking the encoder's input from bb instead of the flag pin would
save the flag buffer's stage, about 50 ps at tt once bb also carries the encoder's first level and a
10 fF route of its own. That needs a second output on the latch, and the trim bench and the model's
block runs instantiate sense_latch by its eight ports. The rest of the gap needs either that port or
an encoder that is not static, for example one whose hit and address lines are evaluated once the
flags have settled and held while se is low, with clr and frst brought to it as well.

## In the macro with the four-stage search path

The third pass and the search path in four stages (search-path-stages.md) were each measured on their
own base above. Together, in the clean-clone CI run of 2026-12-24 at e53c9ba (run L of the README,
extracted core, the other blocks from their schematics, code 3 at every corner):

| bench | corner | code | last flag | last wake output | wake after the last flag |
|---|---|---|---|---|---|
| search | ss | 3 | 1.851 ns | 2.324 ns | 473 ps |
| search | tt | 3 | 1.069 ns | 1.380 ns | 311 ps |
| search | ff | 3 | 0.747 ns | 0.975 ns | 228 ps |
| search | sf | 3 | 1.408 ns | 1.802 ns | 394 ps |
| search | fs | 3 | 0.834 ns | 1.081 ns | 247 ps |
| window | ss | 5 | 2.091 ns | 2.566 ns | 475 ps |

The attempts on record, with the window bench's code 5 at ss where the macro ran it: the first pass
(the encoder alone from 1029 to 807 ps at ss), the second pass (709 ps alone, 3.183 ns in the
window), the latch-to-encoder path (no gain without slowing the flags), the third pass (2.944 ns) and
the four-stage search path with it (2.566 ns, 284 ps inside 2.85 ns). Both wake rows are met,
so the open options above (the encoder from bb, or a clocked encoder) are not pursued.
