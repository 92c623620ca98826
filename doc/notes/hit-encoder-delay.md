# Hit encoder too slow for the wake time at ss

## What failed

The first cut of hit_encoder is a binary tree (pairs, fours, eights, sixteen) with one inverting kit cell a level and an inv_2 on each address and multi pin. Its bench (benches/hit_encoder.sp through a scratch configuration, `signoff sim ... hit_encoder --corner tt`, then `ss`) is functionally right in all 56 events, but slow:

| corner | hit_delay_ps | hit_addr_delay_ps | multi_delay_ps | encode_delay_ps |
|---|---|---|---|---|
| tt | 598.5 | 636.0 | 573.3 | 636.0 |
| ss | 964.5 | 1028.6 | 923.6 | 1028.6 |

With the flags at about 2.3 ns, 1029 ps at ss puts the wake time near 3.33 ns, over the 3.0 ns limit. The worst event is flags 1, 2 and 3 falling while flag 14 rises (lowest hit moving from word 1 to word 14), read on hit_addr[1].

## Cause

Each level costs 70 to 100 ps at tt. A traced single flag 0 edge at tt takes 74 ps through its inv_1 (five loads), 98 ps through the nand4 of its four (four-high NMOS stack, six loads), 70 ps through the nor2 of its eight and 65 ps through the nand2_2 on hit. Falling flags are the slow case everywhere, because the stacked NMOS of nand4 and the two-high PMOS of the nor2 and a221oi cells sit on that edge. The address path has two more levels than hit.

## Fix

Not done yet. The tree must lose about half its delay: fewer levels between the flag inverters and the pins, fanouts of two or three on the early nets (the flag inverters and the any-of-four nets carry five or six), and no four-high stacks on the falling-flag edge.
