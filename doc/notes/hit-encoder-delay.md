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

## Open

The wake outputs cannot get much faster while b is charged by the master's P 0.3u / N 0.15u inverter through the 0.3u slave gate. A stronger slave input stage would let bb carry the encoder's first level and take out up to about 180 ps at tt (the flag buffer and the encoder's inverter, by the stage delays above), but it changes the capture, so the sense margins and the se slack would have to be signed off again.

## In the macro

With the encoder as it stands, the search bench at ss (`signoff sim signoff/centam.toml search --corner ss`,
2026-12-23, extracted core, trimmed code 4) put the last flag at 2.393 ns and the last wake output at
3.065 ns after clk, against 3.0 ns, and the window bench at code 5 put them at 2.511 ns and 3.183 ns.
At tt they came at 1.328 ns and 1.887 ns. The rows wake_time and window_top stay open in signoff/pending
with these figures, and MAX_PASS is set from the flags. Three redraws of the encoder and the trials on
its input path above are the attempts on record; the next one is a stronger drive onto the latch's
slave node, which changes the capture and so needs the sense rows run again.
