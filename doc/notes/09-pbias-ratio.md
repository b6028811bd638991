# P tails 6 % high

The input stage run alone at tt gave 63 uA in the P tails against 60 uA in the N tails.

Cause: the NMOS copy that feeds the pbias diode (XPRC) sits at 2.4 V of drain voltage against 0.8 V on the reference diode, so it carries about 10 % more current.

Fix: XPRC narrowed from 5 um to 4.3 um. The P tails now read 60.7 uA at tt. The ratio will move a little with the corner, because it rests on the output conductance.

Source: every figure in this note is from the schematic, in single-bench runs (`signoff sim signoff/sample_buffer.toml BENCH --corner tt`, or the block alone at tt where the note says so) of working trees before commit a561ad2, which added this note; the run folders were not kept.
