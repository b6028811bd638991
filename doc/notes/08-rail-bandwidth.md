# Unity-gain bandwidth droops near the rails

With the auxiliary gates mended (note 04), the loop bench still gave 50 MHz near VDD against 66 MHz at mid-rail (32 %).

Cause: near VDD only the N-type pairs conduct and take 60 uA from each 90 uA top source, so side a of the summing stage carries 30 uA and its floating source and mirror are slow. Near ground the auxiliary gate divider (bypass against gate load) still costs a few percent.

Fix: top sources 90 uA to 108 uA (23 fingers), auxiliary P pair 48 um to 54 um and auxiliary N pair 24 um to 30 um, with their replica copies scaled alike. Flatness at tt fell to 21 %, and to 24 % after the shift-chain change of note 05.

Source: every figure in this note is from the schematic, in single-bench runs (`signoff sim signoff/sample_buffer.toml BENCH --corner tt`, or the block alone at tt where the note says so) of working trees before commit a561ad2, which added this note; the run folders were not kept.
