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
| tt, now | 420.1 | 528.4 | 466.3 | 528.4 | 0 |
| ss, now | 649.6 | 807.0 | 727.2 | 807.0 | 0 |

This is still double the 400 ps allowed at ss. The worst case is now flag 15 rising alone, read on hit_addr[0], whose pin gate pulls up through three PMOS in series (any8_0, any4_2, odd4_b3). A traced flag 0 edge at tt still costs about 100 ps a level, because the pair NOR carries five inputs (any4, two4, any8, upper8, odd8) and is fed by the flag's own slow edge.

## Open

The remaining delay is in the loads, not the level count. The next steps are a second pair NOR (or splitting none2 between the hit tree and the address logic) so that no early net carries more than two or three inputs, and a hit_addr[0] pin gate with at most two PMOS in series.
