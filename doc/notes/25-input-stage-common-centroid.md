# Common-centroid input stage

The input stage was redrawn at the sizes of commit ca4730f with every twin of the shift chains common-centroid. The chain twins stand in ABBA rows of halves, the lift sources XSPPA/B form a 2 x 2 of halves over the near and far P rows, each shift and replica strip is drawn as two series halves in one array a side, and the drop degeneration XRDNA/B and its master XRDN1/2 are halves in two tiers (M A B M under M B A M). The first GDS failed the kit's DRC and the LVS match in several places, and the extracted stage slowed the rising full swing.

## 1 DRC and LVS

The following table lists each failure, its cause and the fix in layout/input_stage.py.

| Check | Cause | Fix |
|---|---|---|
| LVS, gate_na shorted to gate_nb and follow_pa to follow_pb | the mirrored bypass capacitors of each twin pair stood 1.0 um apart, and the cmim PCell draws its Metal5 bottom plate 0.6 um beyond the MIM | the capacitors 2.5 um apart |
| TGO.e | XSCNA and XSCNB 2.0 um apart, where the PCell's ThickGateOx reaches 0.62 um beyond each active | the copies 3.3 um apart, a pitch of four phase periods, under one ThickGateOx box |
| pSD.b, EXTB.c | the substrate tie of the near N row ended 0.29 um from the dummy strip of the degeneration | the near N tie ends before the N chains |
| Sal.e | tie contacts 0.2 um from the salicide block of the degeneration, from a tie span computed past the array | as above |
| M3.b | the nested Metal3 links at the foot of the shift strips passed 0.17 um from the via pads of the strips inside them | every link but the innermost 0.1 um lower |
| LVS, gate_nb open | the riser lane left of the drop sinks held two tracks of the far N phase, not three | lane of 7 um, and the script stops when a lane holds too few tracks |
| LVS, an rppd end on ndrop | a wider lane put the ndrop riser on the last dummy strip of the N shift resistors | the N chains start one lane after the resistors |
| V1.c1 | the via stacks from the drain columns to the Metal4 drain straps had no Metal1 pad, and the right edge strap dropped a via on a near N tie that ends before it | Metal1 pads on the stacks, no tie via at the right edge |

After the fixes `signoff run -j 3 signoff/input_stage.toml` ends in SIGNOFF PASS: no DRC violation, 48 devices and 19 ports match, the switch-over gaps are -12.8 to 22.4 mV and -13.0 to 10.5 mV, and the fault p_shift_return_doubled is caught at 71.3 mV (ff_cold).

## 2 Gate-line load and the rising full swing

With the extracted stage the swing bench at ss_cold read a rising / falling settling of 94.9 / 98.6 ns, against 89.1 / 98.6 ns on the schematic, although each gate line carried about the wiring of the former layout (gate_na 70.6 fF against 69.6 fF). Scratch copies of that run folder, with wiring capacitors of the extracted input stage taken out and ngspice run directly, are listed in the following table.

| Wiring taken out | Rise (ns) | Fall (ns) |
|---|---|---|
| none | 94.9 | 98.6 |
| all of the input stage | 88.1 | 91.4 |
| on gate_na and gate_nb | 88.3 | 98.5 |
| on gate_pa and gate_pb | 95.1 | 92.0 |
| on follow_na and follow_nb | 94.4 | 98.4 |
| gate_na and gate_nb to inn, inp, follow_na and follow_nb only | 93.7 | 98.6 |
| gate_na and gate_nb to every other net only | 89.3 | 98.5 |

The time is set by the load of the N gate lines to nets that do not move with them, not by their coupling to their follower and input trunks. That part grew from 35 fF to 43 fF, while the coupling part fell from 35 fF to 27 fF with the shorter trunks. Runs of Magic's extraction on GDS copies with parts deleted put about 10 fF of it in the gate poly of the auxiliary N pair and 7 fF in the bypass capacitors' bottom plates, both as in the former layout, and about 11 fF in the drop sinks, whose drain columns are now 40 um long beside 4 um gates (4.4 fF to ndrop against 2.5 fF). The drain straps of the drop sinks and of the lift sources were moved to Metal4, which cut the fixed load of gate_na by 1.5 fF and of gate_pa by 1.2 fF, and the P tails were centred under their bypass capacitors, which brought the twins of each pair within 1.6 %. The rising swing stays 5.7 ns slower than the schematic. The former layout cost 5.4 ns at commit 2ec1dbd (88.7 ns extracted against 83.2 ns on the schematic).

The following table compares the extracted gate lines of the former and the new layout, split into the coupling to the net's own follower and input trunks and the rest.

| Net | Former total / coupling / rest (fF) | New total / coupling / rest (fF) |
|---|---|---|
| gate_pa | 61.3 / 33.1 / 28.2 | 60.7 / 27.4 / 33.2 |
| gate_pb | 60.6 / 33.3 / 27.4 | 59.7 / 27.1 / 32.6 |
| gate_na | 69.6 / 34.8 / 34.8 | 70.6 / 28.7 / 41.9 |
| gate_nb | 69.6 / 34.9 / 34.6 | 70.1 / 29.1 / 40.9 |

Source: `signoff run -j 3 signoff/input_stage.toml` and `signoff sim signoff/sample_buffer.toml swing --corner ss_cold`, with and without `--schematic`, at the circuit of ca4730f and at 2ec1dbd for the former layout; scratch copies of the swing run folder edited and run with ngspice; `signoff extract --out` on GDS copies for the split of the load.
