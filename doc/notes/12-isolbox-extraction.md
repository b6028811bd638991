# Isolbox in LVS and extraction

With the isolbox listed in the follower's schematic (XBNA follow_na vdd vss isolbox), `signoff run` stops in both checks: the LVS says that XBNA uses isolbox, "which is neither a defined subcircuit nor a device of the kit", and notes that the cell was extracted by the kit's KLayout deck for its isolbox; the extraction says that Magic cannot extract the isolbox and asks for a netlist of the project's own. These messages come from `signoff run --only lvs,pex` on a scratch configuration that differs from signoff/follower_n.toml only in that schematic line.

Without the isolbox line, Magic extracts XFNA with its bulk on follow_na, since the p-well tie is joined to the source in Metal1, and netgen matches the cell uniquely. The isolbox lines are therefore left out of spice/input_stage.spice and tests/cases/follower_n.spice. The cost is that the p-well to nBuLay junction (follow_na and follow_nb to vdd) and the nBuLay to substrate junction (vdd to vss) are in neither netlist; the extracted netlist holds only the wiring capacitance of those nets.

The kit's own KLayout LVS (run_lvs.py) on build/gds/follower_n.gds extracts the isolbox as a device with its S terminal on the p-well, its Bn terminal on the substrate and its I terminal (nBuLay) on a net of its own, because the deck does not count the contacted ring inside the isolbox's diode marker as an n-well tie. It also extracts each ptap1 as a device between its metal and its well. Its comparison with the schematic reported that the netlists do not match, and it paired no schematic circuit with the layout, so it gives no usable stand-in result for the isolbox yet.
