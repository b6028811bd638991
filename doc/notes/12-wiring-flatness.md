# Wiring capacitance of the first floorplan

The first floorplan of input_stage placed the columns as main pairs, auxiliary pairs, P chains, N chains and resistor array, with the bypass capacitors side by side at the left, and ran every trunk of the band over the whole width. `signoff run signoff/input_stage.toml --only drc,lvs,pex` passed and gave 1746 fF of wiring. The loop bench at tt with the extracted input stage and the other blocks from their schematics gave a bandwidth flatness of 30.2 % (limit 30 %, 22.8 % on the schematic in note 11) and a lowest unity-gain bandwidth of 47.6 MHz.

Cause: each auxiliary gate node (gate_pa to gate_nb) carried about 110 fF of wiring against the 10 fF wire load of the schematic, because its trunk ran from a capacitor at the left edge to the resistor array at the right edge, next to the other gate and follower trunks. The extra load takes signal from the auxiliary pairs near the rails, where they carry the gm, and lowers the bandwidth there more than at mid-rail.

Fix: the resistor array now sits between the main N and auxiliary P column and the auxiliary N and main P column, each P chain is next to the auxiliary P pair and each N chain next to the auxiliary N pair, each bypass capacitor lies over its own chain, and each trunk is drawn only as far as its risers reach. Wiring fell to 1036 fF, with 46 to 56 fF on each gate node, and the same loop run gave a flatness of 24.0 %, a lowest bandwidth of 50.1 MHz and a lowest phase margin of 71.2 deg.

Source: extracted layout of input_stage (Magic, capacitance only) with bias_network, summing_stage, output_stage and compensation from their schematics; `signoff sim` of benches/loop.sp at tt through a scratch copy of signoff/input_stage.toml that adds the loop bench, before and after the fix. The other corners were not run on the extracted netlist.
