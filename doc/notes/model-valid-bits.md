# Model valid bits: cleared words read unknown

The first cut of the valid bits in rtl/centam_model.sv tested a word's contents for unknown bits
before it tested the word's valid bit. After a clear every word that had never been written still
held x, so a search right after the clear gave x flags for those words instead of a miss, and hit,
hit_addr and multi went unknown with them. The operations probe (tests/cases/model_modes.sv with
model_modes_clear.txt) showed it as `match=xxxX` on the search after the clear.

A word that is not valid reads as a miss whatever it holds, so the valid bit is now tested first:
an unknown valid bit gives an unknown flag, a clear one gives a miss, and only a valid word has its
contents, key, mask and code checked for unknown bits. The trim words are all written after the
clear, so the controller benches did not see the difference.

A second slip came from the same change set. The planted fault controller_guard_two is a patch whose
context held the old `MAX_PASS = 12` line, so moving MAX_PASS into the trim_limits package would have
left the patch unable to apply. Its context was regenerated from the new file.
