# Operating point fails near the low rail

The loop bench found no operating point at a common mode of 0.25 V: gmin and source stepping both failed, ngspice carried on with a false point (output at 3.3 V), and the loop gain at 10 Hz read -150 dB.

Cause: several nodes of the bias network (gates of the replica shunts, level shifters) have no DC path of their own once a branch is cut off, and Newton iteration from zero does not reach the solution.

Fix: `rshunt=1e12` in the `[spice]` options of the configuration, which ties every node to ground through 1 Tohm (1 pA at 1 V). Every common-mode point of the loop and gm benches now converges. The loop and gm benches also run an `op` at each point and stop with an error when the follower is more than 10 mV from its input, because a failed operating point is otherwise silent.

Source: every figure in this note is from the schematic, in single-bench runs (`signoff sim signoff/sample_buffer.toml BENCH --corner tt`, or the block alone at tt where the note says so) of working trees before commit a561ad2, which added this note; the run folders were not kept.
