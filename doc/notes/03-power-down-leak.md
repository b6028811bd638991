# Power-down current of 200 uA

With en low, the start-up bench measured 224 uA and then 57 uA from the supply.

Cause: the pull-up on the gate of the P-side replica shunt (pa_f) fought the level-shifting follower below it, whose gate floated low, so both conducted. A second pull-up placed on pa_c then opened a path backwards through the replica copy, the replica resistor and the follower copy.

Fix: series switches in the drains of both level shifters (XPLS, XNLS), and no pull-up on pa_c. The start-up bench at tt now reads 0.04 uA with en low.

Source: every figure in this note is from the schematic, in single-bench runs (`signoff sim signoff/sample_buffer.toml BENCH --corner tt`, or the block alone at tt where the note says so) of working trees before commit a561ad2, which added this note; the run folders were not kept.
