# Auxiliary gates roll off below the unity-gain frequency

The loop bench at tt gave 43 MHz near the rails and 65 MHz at mid-rail (52 % flatness), while the gm bench showed the low-frequency gm flat to 11 %. The gm bench found the auxiliary gates 4.5 dB (P) and 6.4 dB (N) down at 100 MHz.

Cause: the bypass capacitor sat across the shift resistor only, so the path to the auxiliary gate still passed through the follower, which at 5 uA in weak inversion has its pole near 80 MHz.

Fix: the bypass capacitor now runs from the input pin straight to the auxiliary gate, so the follower and the resistor set the DC level only. The auxiliary gate response at 100 MHz rose to -0.3 dB, and the lowest UGB to 50 MHz.

Source: every figure in this note is from the schematic, in single-bench runs (`signoff sim signoff/sample_buffer.toml BENCH --corner tt`, or the block alone at tt where the note says so) of working trees before commit a561ad2, which added this note; the run folders were not kept.
