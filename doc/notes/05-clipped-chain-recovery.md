# Slow recovery after a full-range step

After the bypass change, the step bench settled in 247 ns and 403 ns, and the readout bench missed by 94 mV on the steps from VDD - 0.2 V to 0.2 V. The output stalled near 0.4 V for about 100 ns.

Cause: a shift chain that is clipped at a rail holds the wrong charge on its bypass capacitor. After a full-range step the follower node was dragged down to 0.2 V with the follower off, and only its 5 uA source recharged it. At the same time the chain's sink and source (18 uA) slewed the auxiliary gate, so an auxiliary pair sat transiently on or off for 100 ns or more.

Fix: shift resistor 59 kohm to 30 kohm (shift current doubled, same shift), bypass capacitors 2 pF and 1.2 pF down to 0.8 pF and 0.6 pF, follower current 5 uA to 15 uA with the followers and their copies three times wider. Step settling at tt fell to 58 ns and 79 ns and the readout error to 1.2 mV. Supply current rose from 0.79 mA to 0.99 mA.

Source: every figure in this note is from the schematic, in single-bench runs (`signoff sim signoff/sample_buffer.toml BENCH --corner tt`, or the block alone at tt where the note says so) of working trees before commit a561ad2, which added this note; the run folders were not kept.
