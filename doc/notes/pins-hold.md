# Positive hold at the pins with registered inputs

## What failed

The trim controller's flip-flops run on the same clk and change their outputs one clock-to-Q after the edge, so the macro's hold at the pins must be zero or less at every corner. The pins bench on the schematic (`signoff sim signoff/centam.toml pins --corner tt`, then `ss` and `ff`) gives a positive hold at all three corners:

| corner | hold_din_ps | hold_op_ps | hold_addr_ps | hold_trim_ps | hold_ps |
|---|---|---|---|---|---|
| tt | 90.1 | -6.3 | -6.3 | 7.0 | 90.1 |
| ss | 145.9 | -20.3 | -20.3 | 16.7 | 145.9 |
| ff | 65.9 | 3.3 | 3.3 | 5.9 | 65.9 |

din is the worst group at every corner, set by a rising din.

## Cause

Every input register is clocked by ck, which is clk after the sg13g2_buf_8 in control. The register in each sl_driver then adds its local clock inverters (clkb, clki) before its master pass gate closes, so din must be held for that whole delay after the clk pin's edge. The trim latches (sg13g2_dllrq_1) close on ck too. search, write and addr (sg13g2_dfrbp_1 on ck) have a negative hold at tt and ss but not at ff (write and search falling, 3.3 ps).

## Fix

The control is being reworked so that every input sits in a latch that is open while clk is low and closes at the rising edge, with the din latches' gate taken from a control output. The pins bench reads the wiring from the netlisted top, so it runs on the reworked control unchanged and will show whether the hold is met.
