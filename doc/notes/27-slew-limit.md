# Full-swing slew limit

In a full-swing step the input pairs are fully steered, and the output slews at the rate at which the summing stage charges the two Miller capacitors. The net current that moves the gate nodes is what XM8 pulls out of gate_n less what XM4 pushes into gate_p (the drive, positive when it pulls the gates down). The class-AB pair XM3/XM4 of the output stage passes the share of the far gate node, and the output devices supply the 2 pF load and the Miller current at out with room to spare. On a rising step the drive is the sum of the steered tails, 166 to 179 uA. On a falling step it is the current of the top source XM2 alone, 130 to 137 uA, because XM8 cuts off. Falls therefore slew at 78 to 85 % of the rising rate, and the falling edge settles later at every corner.

## 1 Measurement

Every figure in this note is from the schematic of commit 09bd4cb. The runs are `signoff sim signoff/sample_buffer.toml swing --corner C --schematic`, with C one of tt (3.3 V), ss_cold and ss_hot (3.0 V), ff_cold and ff_hot (3.6 V), and the same at ss_cold and ff_cold with `--at vdd=3.6`. The run with ff_cold and `--at vdd=3.6` has the same deck as ff_cold, which already runs at 3.6 V, and gives the same figures, so the tables list it once as ff_cold. The row "ss_cold, 3.6 V" is the ss_cold run at `--at vdd=3.6`. The settling times of these runs are the ones that signoff printed for the swing rows.

`python3 benches/slew_currents.py SCRATCH RUN_FOLDER...` copies each run folder's run.sp and cells.spice into SCRATCH, puts a 0 V source in series with each Miller capacitor (XC1 and XC2 of compensation) and with the load, saves the currents and headroom of 26 MOS devices and 20 nodes, and runs ngspice -b there. The kit's sg13_hv_nmos and sg13_hv_pmos are subcircuits around one PSP instance, and in ngspice 45 the vectors `@n.xdut.x3.xm1.nsg13_hv_pmos[ids]`, `[vds]` and `[vdss]` can be saved in a transient with a save line. The scratch folders were /tmp/slew15/currents and, for section 5, /tmp/slew15/boost.

The swing bench has two edges of each kind. The tables give the second rising edge (2.5 us) and the second falling edge (3.0 us). The first edges agree with them within 0.1 ns and 0.1 V/us at tt and at ss_cold, 3.6 V. The figures are defined as follows:
- 20-80 % rate: 60 % of the step over the time between the 20 % and 80 % crossings of out.
- Peak: the largest |dV/dt| of out over 1 ns central differences.
- Slew end: the last instant after the 50 % crossing at which |dV/dt| is still at least half the 20-80 % rate, counted from the midpoint of the input edge.
- Left and overshoot: the error at the slew end, and the largest excursion past the final level after it.
- Tail: the time from the slew end to the entry into the 1 mV band. Settling: the swing row's own figure, from the midpoint of the input edge.
- Currents and voltages: time-weighted means over the 20-80 % window. Headroom and least currents: the smallest value in that window.

On rises the 20 % point lies about 4 ns after the input edge, at the end of the kick of section 4.3, so the rising means hold a little of it.

## 2 Slew per corner and edge

The following table gives the slew and settling of each edge (swing bench, commit 09bd4cb, schematic).

| Run | Edge | Step (V) | 20-80 % (V/us) | Peak (V/us) | Slew end (ns) | Left (mV) | Overshoot (mV) | Tail (ns) | Settling (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | rise | 2.9 | 69.4 | 307 | 38.3 | 69 | 17 | 44.0 | 82.3 |
| tt | fall | 2.9 | 56.8 | 77 | 52.1 | 5 | 24 | 39.2 | 91.3 |
| ss_cold | rise | 2.6 | 61.8 | 314 | 38.2 | 69 | 16 | 50.9 | 89.1 |
| ss_cold | fall | 2.6 | 50.5 | 77 | 52.0 | 6 | 26 | 46.6 | 98.6 |
| ss_hot | rise | 2.6 | 61.4 | 255 | 38.7 | 92 | 11 | 50.9 | 89.6 |
| ss_hot | fall | 2.6 | 52.2 | 71 | 49.8 | 49 | 18 | 47.6 | 97.4 |
| ff_cold | rise | 3.2 | 79.9 | 362 | 36.9 | 50 | 22 | 37.1 | 74.0 |
| ff_cold | fall | 3.2 | 62.4 | 83 | 52.9 | 44 | 62 | 31.6 | 84.5 |
| ff_hot | rise | 3.2 | 75.6 | 315 | 38.3 | 83 | 11 | 32.9 | 71.2 |
| ff_hot | fall | 3.2 | 64.3 | 78 | 51.0 | 1 | 30 | 30.0 | 81.0 |
| ss_cold, 3.6 V | rise | 3.2 | 64.1 | 383 | 44.9 | 75 | 15 | 50.6 | 95.5 |
| ss_cold, 3.6 V | fall | 3.2 | 51.0 | 75 | 63.4 | 15 | 27 | 46.0 | 109.4 |

The slew takes 37 to 45 ns of a rising and 50 to 63 ns of a falling edge, and the tail of doc/notes/22 adds 30 to 51 ns. The ff corners slew fastest because their bcs capacitors are smaller (section 3.4). The peak of a rising edge comes from a charge kick in its first 5 ns (section 4.3), and a falling edge has no such kick. At ss_cold, 3.6 V the fall misses the 100 ns of the row by 9.4 ns. That supply is not one of the ss corners of the specification, but it is the crossing corner of doc/notes/22 section 4.

## 3 Current budget during the slew

### 3.1 Input stage

The following table gives each tail current with the part that flows to side a (inn, the out side) and to side b (inp) of its pair (same runs).

| Run | Edge | XMNT (a / b) (uA) | XANT (a / b) (uA) | XMPT (a / b) (uA) | XAPT (a / b) (uA) |
|---|---|---|---|---|---|
| tt | rise | 70 (0.0 / 69) | 60 (0.0 / 60) | 59 (38 / 0.0) | 4.3 (2.8 / 0.0) |
| tt | fall | 57 (55 / 0.0) | 0.8 (0.7 / 0.0) | 63 (30 / 40) | 63 (0.0 / 62) |
| ss_cold | rise | 68 (0.0 / 67) | 60 (0.0 / 60) | 52 (36 / 0.0) | 6.9 (4.8 / 0.0) |
| ss_cold | fall | 52 (51 / 0.0) | 4.2 (4.0 / 0.0) | 60 (28 / 39) | 60 (0.0 / 59) |
| ss_hot | rise | 67 (0.0 / 66) | 58 (0.0 / 58) | 54 (37 / 0.0) | 4.0 (2.6 / 0.0) |
| ss_hot | fall | 54 (53 / 0.0) | 1.4 (1.4 / 0.0) | 60 (26 / 40) | 59 (0.0 / 58) |
| ff_cold | rise | 74 (0.0 / 73) | 61 (0.0 / 61) | 64 (38 / 0.0) | 4.3 (2.8 / 0.0) |
| ff_cold | fall | 59 (57 / 0.0) | 0.3 (0.2 / 0.0) | 68 (35 / 40) | 67 (0.0 / 66) |
| ff_hot | rise | 71 (0.0 / 70) | 55 (0.0 / 55) | 62 (36 / 0.0) | 1.9 (1.3 / 0.0) |
| ff_hot | fall | 60 (58 / 0.0) | 0.1 (0.2 / 0.0) | 65 (30 / 40) | 62 (0.0 / 62) |
| ss_cold, 3.6 V | rise | 71 (0.0 / 71) | 61 (0.0 / 61) | 60 (41 / 0.0) | 5.6 (3.9 / 0.0) |
| ss_cold, 3.6 V | fall | 57 (56 / 0.0) | 1.2 (1.1 / 0.0) | 65 (33 / 40) | 64 (0.0 / 64) |

The main N tail carries 67 to 74 uA on rises, as it does at the high level, because inp near VDD puts its drain about 1.6 to 2.2 V up. On each edge one auxiliary pair is off, its tail in the triode region (XAPT on rises, XANT on falls), because the level shift puts its gates within about 0.3 V of the rail that inp has reached. A main tail current that does not reach a drain (XMPT on rises) charges its tail node, which follows out.

### 3.2 Drive of the gate nodes

The following table compares the drive with the steered pair currents, the current of XM2 and the current of the two Miller capacitors (same runs, sign as defined above).

| Run | Edge | XM8 - XM4 (uA) | N pairs, b (uA) | P pairs, a (uA) | N pairs, a (uA) | P pairs, b (uA) | XM2 (uA) | C_p + C_n (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | rise | 173 | 129 | 40 | 0.0 | 0.0 | 139 | 167 |
| tt | fall | -133 | 0.0 | 30 | 56 | 102 | 133 | -127 |
| ss_cold | rise | 172 | 127 | 41 | 0.0 | 0.0 | 135 | 169 |
| ss_cold | fall | -130 | 0.0 | 28 | 55 | 97 | 130 | -124 |
| ss_hot | rise | 167 | 124 | 39 | 0.0 | 0.0 | 138 | 164 |
| ss_hot | fall | -134 | 0.0 | 26 | 54 | 98 | 134 | -128 |
| ff_cold | rise | 178 | 133 | 41 | 0.0 | 0.0 | 139 | 171 |
| ff_cold | fall | -133 | 0.0 | 35 | 58 | 106 | 133 | -126 |
| ff_hot | rise | 166 | 126 | 37 | 0.0 | 0.0 | 142 | 160 |
| ff_hot | fall | -137 | 0.0 | 30 | 58 | 102 | 137 | -129 |
| ss_cold, 3.6 V | rise | 179 | 131 | 45 | 0.0 | 0.0 | 137 | 174 |
| ss_cold, 3.6 V | fall | -131 | 0.0 | 33 | 57 | 104 | 131 | -126 |

### 3.3 Summing stage

The following table gives the drain currents of the summing stage (same runs).

| Run | Edge | XM1 | XM2 | XM3 | XM4 | XM5 | XM6 | XM7 | XM8 | XM9 | XM10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | rise | 138 | 139 | 139 | 9.5 | 139 | 0.0 | 142 | 182 | 184 | 181 |
| tt | fall | 134 | 133 | 76 | 133 | 76 | 0.0 | 72 | 0.0 | 102 | 113 |
| ss_cold | rise | 135 | 135 | 136 | 8.2 | 135 | 0.0 | 140 | 180 | 182 | 179 |
| ss_cold | fall | 130 | 130 | 74 | 130 | 73 | 0.1 | 68 | 0.0 | 97 | 108 |
| ss_hot | rise | 137 | 138 | 138 | 13 | 138 | 0.0 | 142 | 180 | 182 | 180 |
| ss_hot | fall | 134 | 134 | 78 | 134 | 78 | 0.0 | 74 | 0.0 | 100 | 109 |
| ff_cold | rise | 139 | 139 | 140 | 5.8 | 140 | 0.0 | 143 | 184 | 185 | 183 |
| ff_cold | fall | 133 | 133 | 75 | 133 | 74 | 0.0 | 70 | 0.0 | 105 | 119 |
| ff_hot | rise | 141 | 142 | 142 | 16 | 142 | 0.0 | 145 | 182 | 183 | 181 |
| ff_hot | fall | 137 | 137 | 78 | 137 | 78 | 0.0 | 75 | 0.0 | 104 | 114 |
| ss_cold, 3.6 V | rise | 136 | 137 | 137 | 5.5 | 137 | 0.0 | 140 | 184 | 186 | 184 |
| ss_cold, 3.6 V | fall | 132 | 131 | 73 | 131 | 73 | 0.1 | 69 | 0.0 | 102 | 116 |

All currents are in uA. XM6 carries at most 0.1 uA, as XR1 intends.

### 3.4 Output stage and capacitors

The following table gives the currents of the output devices (XM1, XM2) and of the class-AB pair (XM3, XM4) of the output stage, the currents into the Miller capacitors from out and into the load, and the capacitances that these currents give over the window (same runs).

| Run | Edge | XM1 (uA) | XM2 (uA) | XM3 (uA) | XM4 (uA) | C_p (uA) | C_n (uA) | Load (uA) | C_p (pF) | Load (pF) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | rise | 508 | 173 | 2.9 | 93 | 84 | 83 | 138 | 1.11 | 1.99 |
| tt | fall | 143 | 413 | 52 | 15 | -64 | -63 | -113 | 1.11 | 1.99 |
| ss_cold | rise | 475 | 148 | 2.9 | 92 | 86 | 84 | 135 | 1.22 | 2.19 |
| ss_cold | fall | 127 | 384 | 53 | 12 | -63 | -62 | -111 | 1.22 | 2.19 |
| ss_hot | rise | 463 | 141 | 4.0 | 93 | 83 | 81 | 134 | 1.22 | 2.19 |
| ss_hot | fall | 135 | 404 | 57 | 10 | -64 | -64 | -114 | 1.23 | 2.19 |
| ff_cold | rise | 572 | 221 | 1.7 | 93 | 86 | 85 | 143 | 1.00 | 1.79 |
| ff_cold | fall | 160 | 434 | 43 | 24 | -63 | -63 | -112 | 1.00 | 1.79 |
| ff_hot | rise | 531 | 195 | 3.2 | 96 | 80 | 80 | 135 | 1.00 | 1.79 |
| ff_hot | fall | 158 | 448 | 52 | 17 | -65 | -65 | -115 | 1.00 | 1.79 |
| ss_cold, 3.6 V | rise | 531 | 191 | 2.0 | 93 | 88 | 86 | 140 | 1.22 | 2.19 |
| ss_cold, 3.6 V | fall | 148 | 409 | 47 | 19 | -63 | -63 | -112 | 1.22 | 2.19 |

C_n reads the same capacitance as C_p within 0.01 pF in every run.

### 3.5 Node voltages

The following table gives the mean node voltages over the window (same runs). On falls sum_nb follows tail_mp down with out, so its mean stands for a ramp.

| Run | Edge | gate_p (V) | gate_n (V) | sum_pa (V) | sum_pb (V) | sum_na (V) | sum_nb (V) | tail_mp (V) |
|---|---|---|---|---|---|---|---|---|
| tt | rise | 2.46 | 0.71 | 2.98 | 2.85 | 0.30 | 0.27 | 2.40 |
| tt | fall | 2.59 | 0.79 | 2.97 | 3.01 | 0.36 | 2.38 | 2.38 |
| ss_cold | rise | 2.07 | 0.78 | 2.71 | 2.58 | 0.27 | 0.25 | 2.36 |
| ss_cold | fall | 2.19 | 0.85 | 2.70 | 2.74 | 0.33 | 2.32 | 2.33 |
| ss_hot | rise | 2.15 | 0.70 | 2.66 | 2.52 | 0.33 | 0.30 | 2.26 |
| ss_hot | fall | 2.29 | 0.80 | 2.64 | 2.68 | 0.40 | 2.20 | 2.21 |
| ff_cold | rise | 2.78 | 0.70 | 3.31 | 3.17 | 0.28 | 0.26 | 2.54 |
| ff_cold | fall | 2.90 | 0.76 | 3.30 | 3.33 | 0.33 | 2.52 | 2.53 |
| ff_hot | rise | 2.86 | 0.63 | 3.25 | 3.12 | 0.33 | 0.31 | 2.44 |
| ff_hot | fall | 3.00 | 0.71 | 3.23 | 3.28 | 0.40 | 2.37 | 2.37 |
| ss_cold, 3.6 V | rise | 2.66 | 0.79 | 3.31 | 3.17 | 0.28 | 0.26 | 2.64 |
| ss_cold, 3.6 V | fall | 2.78 | 0.86 | 3.30 | 3.34 | 0.33 | 2.65 | 2.65 |

### 3.6 Headroom of the summing stage

The following table gives the least V_DS - V_DSsat over the window, from the PSP instance's own vds and vdss, and the least currents of XM4 and XM8 (same runs). XM5 and XM6 keep at least 90 mV and are left out.

| Run | Edge | XM1 (mV) | XM2 (mV) | XM3 (mV) | XM4 (mV) | XM7 (mV) | XM8 (mV) | XM9 (mV) | XM10 (mV) | XM4 least (uA) | XM8 least (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | rise | 74 | 209 | 272 | 246 | 448 | 237 | -104 | -131 | 8.4 | 172 |
| tt | fall | 80 | 46 | 335 | 244 | 116 | 624 | 67 | 1277 | 132 | 0.0 |
| ss_cold | rise | 69 | 196 | 465 | 374 | 521 | 341 | -117 | -141 | 5.3 | 146 |
| ss_cold | fall | 58 | 44 | 503 | 384 | 188 | 588 | 37 | 1300 | 128 | 0.0 |
| ss_hot | rise | 72 | 210 | 212 | 191 | 416 | 173 | -96 | -125 | 12 | 165 |
| ss_hot | fall | 69 | 50 | 262 | 190 | 84 | 482 | 61 | 1138 | 133 | 0.0 |
| ff_cold | rise | 78 | 213 | 290 | 273 | 445 | 270 | -104 | -134 | 5.4 | 172 |
| ff_cold | fall | 82 | 38 | 357 | 268 | 118 | 742 | 74 | 1376 | 132 | 0.0 |
| ff_hot | rise | 79 | 218 | 48 | 106 | 322 | 104 | -113 | -144 | 13 | 172 |
| ff_hot | fall | 102 | 52 | 128 | 74 | 63 | 674 | 93 | 1253 | 136 | 0.0 |
| ss_cold, 3.6 V | rise | 68 | 206 | 464 | 365 | 534 | 347 | -116 | -143 | 2.8 | 166 |
| ss_cold, 3.6 V | fall | 76 | 36 | 530 | 390 | 186 | 743 | 71 | 1466 | 130 | 0.0 |

The bottom mirror XM9/XM10 leaves saturation on every rise, by 96 to 144 mV, while it carries 179 to 186 uA. Both halves lose the same headroom and the copy still holds within 3 uA. XM8 cuts off on every fall. XM4 falls to 2.8 to 13 uA on rises but does not cut off. No other summing-stage device leaves saturation.

## 4 What limits the slew

### 4.1 Rising edge

On a rising edge inp runs ahead of out. Both N pairs steer their whole tails to side b and take 124 to 133 uA out of sum_pb, which leaves XM4 with the rest of XM2. The main P pair steers to side a, but only 36 to 41 uA of XMPT reach sum_na, because tail_mp rises with out and its capacitance takes the rest (16 to 26 uA). The bottom mirror copies side a, that is XM1 plus the P-pair share, into XM10 and XM8. The drive is then

    I(XM8) - I(XM4) = [I(XM1) + I_P(a)] - [I(XM2) - I_N(b)]  ~  I_N(b) + I_P(a)

which gives 163 to 176 uA against the 166 to 179 uA measured. A rise is set by the steered tails. It lies only 5.5 to 16 uA (the current left in XM4) below the fold ceiling I(XM1) + I_P(a), which applies once the N pairs take all of XM2 and XM4 cuts off.

### 4.2 Falling edge

On a falling edge out runs ahead of inp. The main N pair steers 51 to 58 uA to side a, the auxiliary N pair is off, and nothing is taken from sum_pb, so XM4 passes the whole of XM2 into gate_p. The P pairs push 97 to 106 uA into sum_nb against the 108 to 119 uA of XM10, and the capacitance of sum_nb and tail_mp, which fall with out, gives the difference. sum_nb sits at the level of tail_mp, XM8 is cut off and XMPB works with a few mV across it, which moves 26 to 35 uA of XMPT to side a. The bottom half of the fold thus gives gate_n nothing, and

    I(XM8) - I(XM4) = max(0, I(XM1) - I_N(a) + I_P(a) - I_P(b)) - I(XM2)  =  -I(XM2)

A fall is set by the fold current of XM2 (130 to 137 uA). Larger tails alone would not raise it. With XM8 conducting, the tails could give I_N(a) plus both P tails, about 180 uA (an estimate from the tail currents of section 3.1, not simulated).

The asymmetry lies in the bottom mirror. On a rise it passes XM1 and the P-pair share to gate_n without a limit of its own. On a fall XM8 can only take current from gate_n, not give it, so once XM8 is off the P tails' share goes back into the mirror and is lost to the gate nodes.

### 4.3 Start of a rising edge

When inp jumps, the gate capacitance of XMPB lifts tail_mp (from 0.96 to 1.41 V within 1 ns at tt). XMPA then dumps that charge into sum_na at a peak of 356 to 497 uA, and the mirror copies it into XM8 at 376 to 472 uA. This kick takes out to 0.81 to 0.94 V within 5 ns of the input edge and gives the 255 to 383 V/us peaks of section 2. On a fall the matching kick of XMNB and XMNA (93 to 107 uA from sum_pa) only lowers side a and XM8, which is cutting off anyway.

### 4.4 Miller capacitors, class-AB loop and load

The Miller capacitors are the load of the drive, not a limit of their own. They take 96 to 98 % of the drive on rises and 94 to 96 % on falls, and the rest charges the other capacitance of gate_p and gate_n. The 20-80 % rate of a fall is 94 to 96 % of drive / (C_p + C_n). On rises it is 88 to 91 %, because the window starts inside the kick, where the Miller current and the drop across the nulling resistors are still high. Over 40 to 80 % of the step a rise reaches 95 % too (71.7 V/us at tt, 63.5 V/us at ss_cold, 81.8 V/us at ff_cold). C_p and C_n are 1.11 pF at tt, 1.22 to 1.23 pF with the wcs capacitors of the ss corners and 1.00 pF with the bcs capacitors of the ff corners, which accounts for most of the spread in slew between corners.

The class-AB pair of the output stage passes the far gate node's Miller current from gate_p to gate_n (XM4, 92 to 96 uA on rises, and XM3, 43 to 57 uA on falls) and keeps more than 1.1 V of V_DS above V_DSsat. The output devices supply the load and the Miller current at out (XM1 at 463 to 572 uA on rises, XM2 at 384 to 448 uA on falls) while the other device keeps 127 to 221 uA. Neither the class-AB loop nor the 2 pF load limits the slew.

## 5 Raising the slew without standing current

Twice the slew needs twice the drive. With the tails and XM1/XM2 left as they are, about 170 uA more must be pulled out of gate_n on rises, and about 133 uA more must be pushed into gate_p on falls. Pulling from sum_nb through XM8 (104 to 347 mV of headroom at 180 uA) or pushing into sum_pb through XM4 (74 to 390 mV at 133 uA) would also serve, but the bottom mirror cannot carry the rise current, because XM9 and XM10 are already out of saturation. Pushing into gate_n alone does not work on falls, because both class-AB devices conduct only from gate_p to gate_n, and gate_p needs about 63 uA more of its own.

An ideal version of this was run on scratch copies of the same run folders with `benches/slew_currents.py --boost 170,133`. It pulls 170 uA out of gate_n while inp - out exceeds 0.3 V and pushes 133 uA into gate_p while out - inp exceeds 0.3 V, each switched in over 30 mV, with no current at rest. The following table compares it with the circuit as drawn (commit 09bd4cb, schematic).

| Run | Edge | 20-80 % as drawn (V/us) | 20-80 % boosted (V/us) | Ratio | Settling as drawn (ns) | Settling boosted (ns) | Gain (ns) |
|---|---|---|---|---|---|---|---|
| tt | rise | 69.4 | 141.3 | 2.04 | 82.3 | 60.7 | 21.6 |
| tt | fall | 56.8 | 112.2 | 1.98 | 91.3 | 67.5 | 23.8 |
| ss_cold | rise | 61.8 | 130.4 | 2.11 | 89.1 | 69.4 | 19.7 |
| ss_cold | fall | 50.5 | 100.5 | 1.99 | 98.6 | 73.2 | 25.3 |
| ss_hot | rise | 61.4 | 129.8 | 2.12 | 89.6 | 64.1 | 25.4 |
| ss_hot | fall | 52.2 | 103.0 | 1.98 | 97.4 | 71.4 | 26.0 |
| ff_cold | rise | 79.9 | 156.6 | 1.96 | 74.0 | 55.0 | 18.9 |
| ff_cold | fall | 62.4 | 123.7 | 1.98 | 84.5 | 62.3 | 22.3 |
| ff_hot | rise | 75.6 | 153.0 | 2.02 | 71.2 | 30.7 | 40.5 |
| ff_hot | fall | 64.3 | 126.3 | 1.97 | 81.0 | 56.9 | 24.2 |
| ss_cold, 3.6 V | rise | 64.1 | 128.5 | 2.00 | 95.5 | 69.5 | 26.0 |
| ss_cold, 3.6 V | fall | 51.0 | 101.6 | 1.99 | 109.4 | 80.3 | 29.1 |

The boost raises the 20-80 % rate by 1.96 to 2.12 times and takes 19 to 41 ns off the settling, and the fall at ss_cold, 3.6 V settles in 80.3 ns against 109.4 ns. The boost switches off in the last 0.15 to 0.3 V of each edge, which then slews at the rate as drawn, so the settling gains less than half the slew time. With the boost the Miller capacitors carry 252 to 257 uA on falls and 330 to 345 uA on rises, the class-AB devices pass 123 to 130 uA (XM3, falls) and 179 to 185 uA (XM4, rises), and the output devices reach 752 to 833 uA (XM1, rises) and 576 to 638 uA (XM2, falls). The drive of the summing stage stays as in section 3.2, and the P pairs lose a little more of their share to tail_mp at the faster rise.

A circuit that gives these currents was not designed or simulated. It must stay off within the linear error of the loop, put no capacitance of note on gate_p and gate_n, and leave the loop's phase margin as it is. Doubling the slew with standing current instead would need about twice the current in XM1, XM2 and the four tails, some 0.5 mA more supply current (an estimate from the budget above, not simulated).

## 6 Not run

The extracted layout was not run (no `make layout`), nor any crossing corner other than ss_cold at 3.6 V, nor mismatch samples. The boost of section 5 is an ideal pair of behavioural current sources, and its effect on the loop, the flatness and the step rows was not checked.

Source: `signoff sim signoff/sample_buffer.toml swing --corner C --schematic [--at vdd=3.6]` at commit 09bd4cb for tt, ss_cold, ss_hot, ff_cold and ff_hot, with scratch copies of those run folders built and run by `python3 benches/slew_currents.py` in /tmp/slew15/currents and, with `--boost 170,133`, in /tmp/slew15/boost. All figures are from the schematic.
