# gm bump at the switch-over points

With each auxiliary pair copied at the point where it carries half its tail current, the same point as the main pairs, the input gm rose by 19 % at both switch-over regions (0.83 mS against 0.70 mS).

Cause: the pairs run in moderate inversion, where gm grows more slowly than the current, so two pairs at half current give more gm than one at full current. The transitions of the main and auxiliary pairs also differ in shape.

Fix: the replicas now copy each auxiliary pair where it carries 15 % of its tail current (the stack sinks XPSA, XPCA, XPSD and XPCD at 1.5 uA against a 10 uA tail copy). Shares of 50, 30, 20 and 15 % were run with the input stage alone at tt; 15 % gave the flattest curve (9 % against 21 %). Later those narrow sinks turned out to give up to 45 % more than 1.5 uA; doc/notes/07 replaced them with whole bias fingers and copies sized to the pairs' density at 15 %.

Source: every figure in this note is from the schematic, in single-bench runs (`signoff sim signoff/sample_buffer.toml BENCH --corner tt`, or the block alone at tt where the note says so) of working trees before commit a561ad2, which added this note; the run folders were not kept.
