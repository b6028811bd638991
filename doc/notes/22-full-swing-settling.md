# Full-swing settling

A pixel step from VDD - 0.2 V to 0.2 V and back took 135 to 178 ns to settle within 1 mV at commit b53e41d (readout waveforms of the CI run of 4f0c97d, extracted input and summing stages), against 75 ns for the 1.0 V step of the specification. The swing bench (benches/swing.sp: 0.2 V <-> VDD - 0.2 V, 1 ns edges, 1 kohm, 2 pF, 500 ns a level, two edges each way) gives on the schematic of b53e41d a rising / falling settling of 156 / 164 ns at tt, 128 / 132 ns at ss_cold, 138 / 162 ns at ss_hot, 220 / 151 ns at ff_cold and 135 / 164 ns at ff_hot.

## 1 Cause

The waveforms of the chain nodes were read from a copy of the ff_cold run folder with every chain node saved (extracted blocks of b53e41d). Before the falling edge the inp-side P chain sits clipped: gate_pb is held 3 mV under VDD by its lift source while inp is at 3.4 V, so the bypass capacitor from inp holds 0.0 V in place of the 1.6 V of the chain's resistor plus the follower's V_SG. The follower is off, and its sink has pulled follow_pb down to 2.05 V.

The edge drives gate_pb down with inp to 1.18 V, 1.3 V under its static level of 2.50 V, and drags follow_pb to 0.02 V, below inp. The follower, a PMOS source follower, can only sink current, so it stays cut off. The chain then charges with what its sources leave over: lift source (I_rep) plus follower source (15 uA) minus follower sink (I_rep), 15 uA into about 0.75 pF, or 20 mV/ns. gate_pb reaches 2.00 V at 50 ns and 2.47 V at 90 ns. The chain is held by this current limit, not by its R times C.

The inn-side chain follows out, which slews for 50 ns, so it starts its own recovery later. At 50 ns gate_pa - gate_pb is -0.43 V while out - inp is +0.32 V. The auxiliary P pair is fully steered against the main P pair, the two 60 uA tails cancel, and out stalls between 0.50 and 0.53 V from 50 to 80 ns. The rising edge is the mirror image on the N side: gate_nb is coupled 1.27 V above its static 1.10 V and recharges at about 21 uA net, and the bypass current through the 1 kohm source leaves inp 8 mV low at 50 ns. Neither plift, ndrop, nshift nor pshift moves by more than 65 mV (plift, at ff_cold).

After the bypass was moved (section 2), a second limit showed. The capacitor gives the auxiliary gate only k = C_bp / (C_bp + C_g), about 0.8, of a step of its follower node at once, and the rest settles through the shift resistor with tau = R (C_bp + C_g), 15 ns at 20 kohm. The inn-side chain's follower node moves with the output slew, so at the end of the slew its gate lags by some tens of mV. The auxiliary pair reads that lag as an error and the output settles with the chain's tau: at ss_cold (attempt 4 below) the output is 26 mV off at 60 ns, 7.4 mV at 80 ns and 2.1 mV at 100 ns, while the gate lag relative to out is 46, 11.5 and 2.9 mV. The wcs passives of the slow corners lengthen tau, which makes ss_cold and ss_hot the slowest corners. The settling time is therefore the slew plus tau times the logarithm of that lag over 1 mV, and only R, C_bp or the lag can shorten it.

## 2 Attempts

Every attempt edits the cell netlist in scratch copies of the run folders of `signoff sim signoff/sample_buffer.toml BENCH --schematic` at commit b53e41d (swing at the five corners, loop at both supplies of the slow and fast corners and at tt), and ngspice was run directly. The following table gives the worst figure over those runs (schematic).

| Attempt | Change | Swing rise / fall (ns) | Flatness (%) | Phase margin (deg) |
|---|---|---|---|---|
| none | as at b53e41d | 220 / 164 | 23.6 | 58.8 |
| 1 | bypass capacitors from the follower sources | 68 / 92 (ff_cold only) | 27.3 (ff_hot 3.6 V only) | 60.2 (ff_hot 3.6 V only) |
| 2 | 1, followers at 30 uA, twice as wide | 86 / 112 | 24.9 | 57.1 |
| 3 | 1, followers at 30 uA at their size | 86 / 110 | 25.1 | 57.2 |
| 4 | 3, and a clamp PMOS or NMOS beside each follower, gate on the replica's pbot or ntop | 229 / 110 | 38.3 | 53.0 |
| 5 | 1, clamp devices (7.5u/1u PMOS, 3.5u/1u NMOS) with gates on the replica's pb_d and nc_d | 92 / 111 | 26.9 | 57.0 |
| 6 | 5 with 30 uA followers | 92 / 111 | 23.4 | 57.0 |
| 7 | 5, every bypass 0.45 pF | 85 / 99 | 29.4 | 57.3 |
| 8 | 6, shift and replica resistors 13.3 kohm, chain currents 1.5 times | 75 / 90 (ss corners, tt) | not run | not run |
| 9 | 3, P-side bypass 0.45 pF | 86 / 101 | 27.9 | 57.2 |
| 10 | 3, P-side bypass 0.5 pF | 86 / 104 | 26.8 | 57.2 |
| 11 | 10, shift resistors 16 kohm at 1.25 times the current, replicas of two strips at half current | 78 / 94 | 26.7 | 57.2 |
| 12 | 11 with the P-side bypass at 0.6 pF | 78 / 100 | 25.2 | 57.2 |
| 13 | 11 with the P-side bypass at 0.55 pF | 78 / 97 | 25.9 | 57.2 |

Attempt 1 cures the current limit, and inp carries no bypass current. A clipped chain still loses most of its shift. In the swing run at ss_cold of section 5 it keeps 0.16 V of the 0.64 V across its resistor on the P side (input at 2.8 V, against 0.2 V) and 0.24 V of 0.70 V on the N side (input at 0.2 V, against 2.8 V). Its follower is cut off, so the resistor carries only the shift current less the follower's 30 uA, (2 I_rep - I_f) R in place of 2 I_rep R, with 2 I_rep roughly 40 uA. The capacitor now hangs on the follower source, which the follower drives as soon as the edge turns it back on, so the missing shift returns with R (C_bp + C_g) rather than from the spare current of the chain's sources. Attempt 1 also moves the mid-rail bandwidth up by about 3 MHz at ff_hot and 3.6 V, because the clipped inn-side chains no longer load out with their 0.6 pF each, and it brings the follower's own pole into the auxiliary path (doc/notes/04), which 30 uA followers (attempts 2 and 3) push back out. The clamps of attempts 4 to 6 hold a clipped chain's gate below its rail so that the lift source stays saturated. On the replica nodes pbot and ntop they disturbed the replica loops, and on pb_d and nc_d they worked but moved the settling by less than 1 ns once the followers ran at 30 uA, because the doublet of section 1 then sets the tail. They are not kept.

Smaller bypass capacitors (attempts 7, 9, 10) shorten tau and cost flatness. A shorter tau from smaller resistors (attempt 8) needs more shift current, which at 13.3 kohm would have put the supply near 1.3 mA. Attempt 11 pays for 16 kohm shift resistors at 1.25 times the chain current by running each replica branch at half its current through two shift strips in series: the shunts XPSH, XNSH, XPSC and XNSD are half the width of the chain devices, finger for finger, the take-back copies XSCPA/B and XSCNA/B are twice XPCA and XPCD, and the replica follower copies are half the followers at half their current. Attempt 11 is kept. Supply current 1.111 mA at tt, switch-over gaps -13.6 to +22.0 mV (low) and -12.3 to +11.8 mV (high), the internal loops at least 48.3 deg (ff_cold), and the 1 V step settles in 23 to 37 ns, against 53 to 79 ns before, because the source no longer carries bypass current.

## 3 Estimated well capacitance

Magic's extraction carries no n-well capacitance (signoff/pending, well_capacitance), and the P followers now drive the bypass capacitors. Adding the estimates of finding D2 (48 fF on each P follower source, 68 fF on tail_ap, 93 fF on tail_mp, 24 fF on float_hi) to a scratch copy of attempt 11 moved the flatness at ff_hot and 3.6 V from 26.7 % to 27.3 % and the falling swing at ss_cold from 91.6 ns to 91.9 ns (schematic, with the line decoupling of doc/notes/23).

The N followers sit in isolboxes of 16 um by 12.5 um whose p-well is on follow_na and follow_nb, the nodes that drive the N-side bypass capacitors, and neither netlist holds them (finding F5). The estimate was run again on the circuit of commit d3196d8 (with the slew boost of doc/notes/28), first with the well estimates above and then with the kit's isolbox device (w=16u l=12.5u, p-well on the follower source, n-isolation on vdd) added on each N follower, in scratch copies of `signoff sim signoff/sample_buffer.toml loop --corner ff_hot --schematic` (3.6 V) and of the swing bench at ss_cold (schematic). The following table gives the result.

| Netlist | Flatness, ff_hot, 3.6 V (%) | Phase margin, ff_hot, 3.6 V (deg) | Swing at ss_cold, rise / fall (ns) |
|---|---|---|---|
| schematic | 28.46 | 64.20 | 77.09 / 74.94 |
| with the well estimates | 29.01 | 63.70 | 77.94 / 74.87 |
| with the well estimates and the N-follower isolboxes | 28.97 | 62.19 | 77.92 / 74.85 |

The isolbox junctions cost 1.5 deg of phase margin at ff_hot and 3.6 V and leave the flatness and the full swing where the well estimates put them. The flatness with both estimates stays 1 point under the 30 % of the row on the schematic.

## 4 Crossing corners

`make crossings` at commit 7b04793 (extracted input and summing stages, 1.1 pF Miller capacitors of doc/notes/16) reads a falling swing of 106.4 ns at ss, -20 C and 3.6 V with wcs passives (ss_cold_3v6) and 102.5 ns at ff, -20 C and 3.6 V with wcs passives (ff_wcs), over the 100 ns of the row, and 98.2 ns at tt with wcs passives. At 3.6 V the step is 3.2 V, so the slew takes about 58 ns, and the wcs passives lengthen the chain time constant of section 1. Three attempts were run on scratch copies of those two crossing run folders, each alone. The following table lists them.

| Attempt | Change | ss_cold_3v6 (ns) | ff_wcs (ns) | Cost |
|---|---|---|---|---|
| none | as at 7b04793 | 106.4 | 102.5 | |
| 1 | Miller capacitors back at 1.0 pF | 100.4 | 96.3 | phase margin 55.7 deg at ff_cold and 3.0 V |
| 2 | P-side bypass 0.45 pF | 103.8 | 100.7 | about a point of flatness, ff_wcs already at 27.4 % |
| 3 | shift and replica strips 15 kohm | 103.8 | 100.2 | about 26 uA of supply current |

None reaches 100 ns at ss_cold_3v6 alone, and each costs a margin that a locked row or a design aim needs, so the crossing miss stays listed in signoff/pending (crossing_swing_fall). A faster slew (larger tails or a slew boost) is the way that has not been tried.

## 5 Common shift and differential lag

Every edge kicks the chain lines plift, ndrop, nshift and pshift (doc/notes/23, section 4), and since each line sets both chains of a side, the kick shifts both auxiliary gates together. With the lines free the inp-side chain then looks like the laggard at ss_cold, and the inn-side lag of section 1 shows only with the four lines held by ideal sources. The following table gives, 60, 80 and 100 ns after the falling edge of the swing bench at ss_cold, each P-side gate against its final level less the move of its input (out for gate_pa, inp for gate_pb), from the two runs of doc/notes/23 section 4 (`signoff sim signoff/sample_buffer.toml swing --corner ss_cold --schematic` at commit 09bd4cb, and a scratch copy with the four lines held).

| Lines | Figure (mV) | 60 ns | 80 ns | 100 ns |
|---|---|---|---|---|
| free | gate_pa against out | -2.3 | -15.3 | -6.0 |
| free | gate_pb against inp | -55.5 | -23.3 | -7.1 |
| free | gate_pa - gate_pb | 31.1 | 2.0 | 0.3 |
| held | gate_pa against out | +39.4 | +6.7 | +1.3 |
| held | gate_pb against inp | -13.1 | -1.2 | +0.2 |
| held | gate_pa - gate_pb | 30.9 | 2.0 | 0.3 |

The difference of the two gates, which the auxiliary pair reads, is the same in both runs, so the free lines add a shift common to both chains and leave the differential lag as it is. Work on the settling tail should judge the inn-side lag with the lines held or from the difference of the gates, and treat the common shift as a move of the switch-over (doc/notes/23).

Source: the schematic runs named above, the extracted crossing runs of section 4, and the ss_cold swing runs of sections 2 and 5 (schematic, commit 09bd4cb). The figures of the drawn design are in README section 2.
