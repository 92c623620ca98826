# Replica cell storage sat at its metastable point

The first macro run at tt drew about 110 uA from vdd in restore, with no search running. The
operating point put every replica cell's q and qb at 0.57 V. The replica cells have no word line,
and they are never set by initial condition, so the cross-coupled pair was perfectly symmetric and
the solver held it at the metastable point, where both inverters conduct.

The fix ties the inverter inputs of the replica cell's storage (q held low, qb held high). The cell
keeps every device and the same loads on bl, blb, sl, slb and rml, and it still is never set by
initial condition. After the change the standby bench (clock stopped low, ff, 85 C) measured 2.6 uA for the
whole macro, most of it the compare stacks' leakage.
