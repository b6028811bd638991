# Slew boost and full-swing margin

The full swing used to slew at the rate at which the summing stage charges the two Miller capacitors, 50 to 80 V/us (doc/notes/27-slew-limit.md), so every nanosecond of slew cost standing current. spice/slew_boost.spice adds a current that flows only while the output is far from its input. A sense NMOS has its gate on inp and its source on out through 5 kohm, so it conducts only while inp - out exceeds its threshold, about 0.7 V with its own p-well on out. Its current is mirrored 1:1 by a PMOS pair and 1:4 by NMOS devices onto both output gates as a pull-down, which is the direction in which the loop drives them on a rising edge. A sense PMOS in its own n-well on out does the mirror image on a falling edge and pushes both gates up. The boost sits outside the input stage, so the four pairs, the shift chains and the drawn layouts are not changed by it.

## 1 Design

Both gates are pulled alike, so the class-AB pair between them stays balanced while the boost runs. With no sense current the diode nodes of the mirrors carry only leakage, and the loop bench then failed to find its operating points at tt. Long devices (0.5 um by 20 um) hold each of these nodes at its rail. At ff_cold and 3.6 V the loop bench still fell back to gmin and source stepping at 18 of its levels and stopped at one, until the four mirror nodes joined the operating-point hints of the loop, gm and internal-loop benches. The two sense sources are left out of the hints because they follow out, and with a mid-rail hint on them the run still failed. Two switches hold the gate pull-downs and pull-ups off with en low. The isolbox of the sense NMOS is in the schematic, as the one of the replica follower copy in bias_network.

The degeneration resistors limit the first burst of current after an edge. Without them the pbias line kicked by 10.44 mV at ff_cold, over the 10 mV of the bias_kick row, because inp and out then both move by more than a volt within 5 ns and couple into the tail drains.

The boost draws 0.17 nA at tt with the follower at mid-rail (`make supply-blocks`, section 5), and it is off at every level of the loop bench. It still adds the drain capacitance of its pull devices to both gates and the gate of each sense device between inp and out. Section 4 gives what that does to the bandwidth and the phase margin.

## 2 Attempts

Each attempt edits the cell netlist in scratch copies of the run folders of `signoff sim signoff/sample_buffer.toml swing --schematic`, and ngspice was run directly. The first six rows were measured with the swing measurement of commit 09bd4cb (the output's own mean over the last 25 ns of each hold), and the rest with the static reference of doc/notes/26. Both read the same settling within 0.05 ns on this circuit. The following table gives the rising / falling settling in ns at each corner and the largest bias kick (schematic).

| Attempt | Change | tt | ss_cold | ss_hot | ff_cold | ff_hot | Kick (mV) |
|---|---|---|---|---|---|---|---|
| none | commit 09bd4cb | 82.3 / 91.3 | 89.1 / 98.6 | 89.6 / 97.4 | 74.0 / 84.5 | 71.2 / 81.0 | 7.52 |
| 1 | boost at 1:4, no degeneration | 59.6 / 58.7 | 73.0 / 67.4 | 75.6 / 69.0 | 47.5 / 47.1 | 31.1 / 44.2 | 10.44 |
| 2 | 1, sense devices halved | 65.3 / 62.7 | 75.2 / 70.8 | 78.2 / 74.0 | 50.5 / 52.1 | 37.2 / 49.7 | 9.77 |
| 3 | 1, gate mirrors at 1:2 | 62.8 / 62.0 | 74.9 / 71.5 | 73.8 / 71.8 | 49.1 / 52.2 | 34.9 / 47.5 | 9.11 |
| 4 | 1, 2 kohm degeneration | 60.8 / 60.8 | 73.6 / 69.7 | 76.0 / 70.5 | 47.8 / 51.1 | 31.9 / 46.2 | 9.44 |
| 5 | 1, 5 kohm degeneration | 61.6 / 62.5 | 74.6 / 72.2 | 76.2 / 72.1 | 48.0 / 53.0 | 33.2 / 48.3 | 8.71 |
| 6 | 5, sense NMOS body on vss | 65.3 / 63.5 | 78.1 / 73.7 | 79.9 / 74.2 | 53.0 / 53.7 | 38.5 / 50.3 | 8.71 |
| 7 | 5 with the idle-node devices and switches (kept) | 64.7 / 63.6 | 77.1 / 74.9 | 75.5 / 72.4 | 50.8 / 54.6 | 36.7 / 47.3 | 8.68 |
| 8 | 7, N-side bypass 0.5 pF | 62.0 / 63.5 | 72.9 / 75.2 | 72.2 / 72.3 | not run | 41.4 / 47.1 | 8.68 |
| 9 | 8, P-side bypass 0.45 pF | 61.9 / 60.8 | 72.8 / 72.2 | 72.1 / 69.6 | not run | 41.1 / 44.9 | 8.65 |
| 10 | 8, gate mirrors at 1:6 | 60.3 / 59.9 | 71.1 / 71.2 | 70.6 / 68.7 | not run | 39.2 / 42.4 | 9.24 |
| 11 | 8, gate mirrors at 1:8, 10 kohm | 61.0 / 60.1 | 72.1 / 73.0 | 70.8 / 68.8 | 48.6 / 51.4 | 39.3 / 41.9 | 8.61 |
| 12 | 11 with 20 kohm | not run | 75.2 / 77.9 | 73.3 / 72.8 | not run | 43.4 / 45.9 | 7.54 |

The boost alone takes 15 to 40 ns off every edge. Its first burst sets the pbias kick (attempt 1), and degeneration trades a little of the settling for it (attempts 4 and 5). Attempt 8 saves about 4 ns of the rising edge at the slow corners and left the loop bench unchanged at ff_hot, ff_cold and 3.6 V and at ss_hot (flatness within 0.1 point, phase margin within 0.15 deg). Attempts 8 to 12 were not kept because of the model. With the N-side bypass at 0.5 pF the model's falling 1 V step reads 29.3 ns against 35.2 ns of the transistors at tt, 16.8 % off against the 15 % of the model_settling row, while at 0.6 pF it reads 4.95 % off (model bench on the schematic). With the 1:8 mirrors of attempt 11 the large step of the model bench ramps at 1090 V/us at tt, faster than the model's static boost table can drive the Miller node, and the fit stops on a negative tail capacitance. Attempt 12 gives 15.9 % on the model row. The model of doc/notes/29 follows the boost of attempt 7.

## 3 Clipped chains

A clipped chain keeps only (2 I_rep - I_f) R of its shift (doc/notes/22, section 2). Four scratch attempts held each chain off its clip with a clamp device beside each follower (a 30u/1u PMOS on each P follower source, a 15u/1u NMOS on each N follower source), with the gates 0.3 V or 0.5 V beyond the replica's main-pair copies pb_d and nc_d (ideal sources in scratch copies). At ss_cold the clamped chains kept their whole shift (0.636 V of 0.636 V on the P side with the input at 2.8 V, 0.684 V of 0.684 V on the N side with the input at 0.2 V). The following table gives what that did to the swing (rising / falling settling in ns, schematic, with the boost of attempt 1 or 5 of section 2).

| Clamp | Boost | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 0.3 V | none | 83.5 / 91.2 | 92.2 / 98.7 | 92.9 / 98.2 | 74.1 / 83.8 | 73.2 / 81.0 |
| 0.3 V | attempt 1 | 61.0 / 57.4 | 73.4 / 68.7 | 75.6 / 69.1 | 48.6 / 45.0 | 47.0 / 43.2 |
| 0.3 V | attempt 5 | 63.1 / 61.1 | 75.6 / 72.9 | 77.3 / 72.6 | 52.4 / 49.2 | 49.5 / 47.3 |
| 0.5 V | attempt 5 | 62.4 / 61.6 | 75.6 / 73.2 | 76.3 / 72.6 | 52.0 / 50.5 | 47.0 / 49.7 |

Against the same boost without clamps (attempts 1 and 5 of section 2) the clamps move every edge by -4 to +5 ns, except the rising edge at ff_hot, which they lengthen by 14 to 16 ns. The missing shift returns with R (C_bp + C_g), about 11 ns at ss_cold, and the boosted slew of a 2.6 V step lasts about 25 ns, so it is back before the slew ends. The tail after the slew is the doublet of doc/notes/22, section 1, which the clamps do not touch. They are not kept.

## 4 Loop with and without the boost

The loop bench ran on the schematic at each corner and supply, once at commit 09bd4cb and once with the boost of commit daaf180, which has every device of the kept boost except the isolbox of the sense NMOS. The operating point of every level put both sense devices off (the block draws 0.17 nA at tt). The following table gives the lowest bandwidth, the flatness and the lowest phase margin of each run, without and with the boost.

| Corner, supply | UGB min (MHz) | Flatness (%) | Phase margin (deg) |
|---|---|---|---|
| tt, 3.3 V | 43.88 / 43.97 | 24.88 / 25.04 | 69.28 / 68.88 |
| tt, 3.0 V | 42.95 / 43.04 | 23.57 / 23.70 | 68.01 / 67.60 |
| tt, 3.6 V | 44.86 / 44.99 | 26.17 / 26.32 | 70.20 / 69.81 |
| ss_cold, 3.0 V | 46.52 / 46.64 | 23.86 / 24.08 | 72.67 / 72.23 |
| ss_cold, 3.6 V | 49.36 / 49.52 | 26.08 / 26.35 | 74.06 / 73.58 |
| ss_hot, 3.0 V | 33.39 / 33.44 | 23.81 / 23.94 | 71.64 / 71.30 |
| ss_hot, 3.6 V | 34.64 / 34.70 | 25.96 / 26.13 | 73.88 / 73.61 |
| ff_cold, 3.0 V | 53.99 / 54.11 | 23.04 / 23.16 | 62.37 / 61.88 |
| ff_cold, 3.6 V | 56.72 / 56.87 | 26.06 / 26.28 | 63.66 / 63.15 |
| ff_hot, 3.0 V | 39.56 / 39.61 | 25.88 / 25.99 | 62.02 / 61.63 |
| ff_hot, 3.6 V | 41.03 / 41.09 | 28.36 / 28.49 | 64.71 / 64.34 |

With the boost off, its capacitance alone moves the bandwidth up by at most 0.16 MHz, the flatness up by at most 0.3 point and the phase margin down by 0.3 to 0.5 deg. The boost adds the drain capacitance of four pull devices to gate_p and gate_n and a sense gate between inp and out. Which of them moves the phase was not run.

## 5 Results

The kept circuit is that of commit d3196d8. The following table gives the full swing of `signoff run signoff/sample_buffer.toml` at that commit, with input_stage and summing_stage extracted: the settling at the three reference currents of the rows swing_rise, swing_fall, swing_rise_iref and swing_fall_iref, and the slowest 20-80 % slew of each direction at 10 uA, which the swing bench prints beside them.

| Corner | Rise at 8.5 / 10 / 11.5 uA (ns) | Fall at 8.5 / 10 / 11.5 uA (ns) | Slew rise / fall at 10 uA (V/us) | Bias kick (mV) |
|---|---|---|---|---|
| tt | 73.1 / 70.6 / 68.8 | 65.7 / 63.2 / 60.9 | 153 / 146 | 5.97 |
| ss_cold | 87.5 / 84.0 / 81.1 | 78.5 / 75.0 / 72.5 | 102 / 94 | 5.46 |
| ss_hot | 84.4 / 81.8 / 79.7 | 75.1 / 72.0 / 69.7 | 115 / 112 | 5.18 |
| ff_cold | 61.1 / 59.6 / 58.1 | 55.3 / 54.1 / 52.8 | 204 / 202 | 6.83 |
| ff_hot | 52.0 / 51.4 / 51.0 | 45.3 / 45.5 / 44.8 | 222 / 247 | 6.74 |

Before the boost the same rows read at most 95.3 ns rising and 98.5 ns falling at 10 uA (signoff run of 2a1db40), and the falling edge at ss_cold and 8.5 uA read 107.4 ns on the schematic of 09bd4cb. The extracted rising edge is 6 to 15 ns slower than the schematic one (attempt 7 of section 2), and doc/notes/25 traced the same difference before the boost to the N gate-line wiring of the drawn input stage. The supply current stays at 1.1265 mA at tt, the same figure as at 2a1db40. `make crossings` at d3196d8 (doc/crossings.md, extracted) reads at most 84.4 ns rising and 73.4 ns falling over the six crossing corners (ss, -20 C, 3.6 V with wcs passives), against 109.1 ns falling at ddf73a3, so crossing_swing_fall and crossing_swing_rise have left signoff/pending.

## 6 Design aims not met

Four aims of this work are not met, and no row depends on them.

- Full swing within 70 ns at every corner at 10 uA: ss_cold reads 84.0 ns and ss_hot 81.8 ns rising (extracted). The tail after the slew is the chain doublet. Attempts 8 to 12 of section 2 took 2 to 6 ns off it on the schematic and were not kept because of the model, and the clamps of section 3 did not touch it.
- Supply current at most 1.10 mA at tt: 1.1265 mA. One attempt lowered the reference of the top sources from 14:1 to 12.25:1 (XMBB4 at 16 um), which gave 1.1129 mA but lengthened the falling swing at ss_cold by 2.5 ns, through the fold current of XM2 (doc/notes/27), and raised the output noise at VDD - 0.3 V from 197.3 to 203.5 uV, because the top cascodes near VDD then run at 55 uA (schematic, tt and ss_cold, with the boost of attempt 11). It was not kept.
- Phase margin at least 60 deg at both supplies of the slow and fast corners: ff_hot at 3.0 V reads 59.84 deg (extracted). The boost's capacitance costs 0.3 to 0.5 deg (section 4).
- Flatness at most 25 %: ff_hot at 3.6 V reads 27.60 % (extracted), against 27.50 % at 2a1db40.
