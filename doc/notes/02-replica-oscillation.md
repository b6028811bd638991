# Replica loops oscillate

The step bench never settled (1000 ns against 100 ns) and the output carried a 5 mV ripple near 23 MHz. A transient of the whole buffer showed the P-side replica top (node ptop) swinging by 2 V and the N-side bottom (nbot) by 1.6 V.

Cause: the flipped followers that hold ptop and nbot have a level shifter between the sensing node and the shunt gate, so each loop has three nodes of similar impedance and no dominant pole.

Fix: a 0.5 pF cap_cmim Miller capacitor from ptop to pa_c and from nbot to nd_c, which splits the poles. The ripple fell below 1 nV in the same transient, and the step bench settled once the shift chains were also mended (note 05).

Source: every figure in this note is from the schematic, in single-bench runs (`signoff sim signoff/sample_buffer.toml BENCH --corner tt`, or the block alone at tt where the note says so) of working trees before commit a561ad2, which added this note; the run folders were not kept.
