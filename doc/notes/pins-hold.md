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

Every input now sits in a latch that is open while ck is low, and ck is taken straight from the clk pin through an OR2 with the restore delay and a buf_8, so it rises one or two gates after the pin. The search, write, addr and trim latches are sg13g2_dllrq_1 in control, and the din latch in each sl_driver lost its slave stage. Each input also passes a delay before its latch, long enough to cover the latch's own clock path at every corner: an sg13g2_dlygate4sd3_1 in control, and two inverters with 0.8 um gates in sl_driver. The delay moves into setup, which has the whole cycle to spare.

| corner | hold_din_ps | hold_op_ps | hold_addr_ps | hold_trim_ps | hold_ps | setup, worst group |
|---|---|---|---|---|---|---|
| ss | -284.7 | -259.1 | -263.7 | -263.7 | -259.1 | 360.1 ps (din) |
| ff | -341.5 | -227.7 | -228.9 | -228.9 | -227.7 | 395.5 ps (din) |

Figures from `signoff sim signoff/centam.toml pins --corner ss` and `--corner ff` on the schematic after the change. The row pin_hold in signoff/centam.toml now holds hold_ps at zero or less at ss and ff.
