# Offset and noise near the rails

Near each rail an auxiliary pair and its two shift chains take over from a main pair. At commit c6bd693 the buffer read an offset sigma of 3.81 mV at 0.3 V, 1.79 mV at mid-rail and 6.05 mV at VDD - 0.3 V, and an output noise of 233.6, 123.5 and 215.8 uV rms (1 kHz to 100 MHz) at the same levels. These come from `signoff sim signoff/sample_buffer.toml offset_low`, `offset`, `offset_high` and `noise` at tt, with the input and summing stages extracted and 40 fixed seeds for each offset. The rows offset_sigma_low, offset_sigma_high, noise_low, noise_mid and noise_high of signoff/sample_buffer.toml hold them to 4 mV and 150 uV.

## 1 Where the offset comes from

benches/offset_sensitivity.py (`make sensitivity`, records/offset_sensitivity.toml) puts a behavioural source of 0 V in series with every MOS gate and every rppd of the bias network, input stage, summing stage and output stage. One DC sweep then steps each source by 1 mV in turn, every point starting from the solution of the point before, and reads the follower's output. The step times the kit's mismatch gives each device's share: A_VT over the square root of the gate area for the threshold, the mobility and the 3 nm length and width terms for the current factor (acting as a threshold error of I_D / g_m), and for each rppd its resistance sigma times the voltage across it. The rppd sigma is read from 200 copies of each size in a mismatch run (0.237 % for w=1u l=61.2u). The shares add as powers. The following table gives the largest shares at commit c6bd693 with extracted input and summing stages, which is the netlist that sign-off judges.

| Level | Predicted sigma (mV) | 40-sample sigma (mV) | Largest shares, each device of a twin (mV) |
|---|---|---|---|
| 0.3 V | 3.75 | 3.81 | shift resistors XRPA/B 1.55, lift sources XSPPA/B 1.54, bottom mirror XM9/XM10 1.19, follower sinks XSNPA/B 0.55, auxiliary P pair 0.42 |
| mid-rail | 1.62 | 1.79 | bottom mirror XM9/XM10 1.00, main N pair 0.43, top sources XM1/XM2 0.27, main P pair 0.23 |
| VDD - 0.3 V | 6.30 | 6.05 | drop sinks XSNNA/B 3.99, shift resistors XRNA/B 1.55, bottom mirror 0.64, follower bias XIFNA/B 0.58, auxiliary N pair 0.53 |

Each lift source or drop sink sets its auxiliary gate through a 16 kohm resistor that carries about 80 uA, so a current error of the source is a shift error of 1.2 to 1.3 V times that error, about half of which reaches the output. The drop sinks are NMOS of 60 um2 (A_VT 7 mV um against 4.5 for PMOS), which makes them the largest share of all.

The predicted sigma agrees with the sample runs within the 11 % that 40 samples allow, so the linear shares describe the spread. The schematic reads more than the extracted netlist (4.15 against 3.75 mV at 0.3 V, 1.75 against 1.62 mV at mid-rail, from the same bench on the schematic). The threshold and resistance parts are the same in both, and the whole difference lies in the current-factor part (2.00 against 0.92 mV at 0.3 V): the kit draws the 3 nm length error once an instance, which is once a device in the schematic and once a finger in the extracted netlist, where the fingers' errors average. The same holds for every drawn block.

## 2 Where the noise comes from

measure/noise.py now takes a device's share as the quadrature sum of its noise parts. ngspice's own line for a device adds the parts' rms values linearly, which overstated the largest device in doc/notes/19: the lift sources carry about half the output noise power at 0.3 V, not 90 %. The following table gives the largest shares at c6bd693 (extracted, `signoff sim ... noise`, summed over the fingers of each drawn device).

| Level | Output noise (uV rms) | Largest shares, each device of a twin (uV rms) | Without the shift chains (uV rms) |
|---|---|---|---|
| 0.3 V | 233.4 | lift sources 117, bottom mirror 56, top sources 51, shift resistors 40, auxiliary P pair 32, follower sinks 32 | 134 |
| mid-rail | 123.3 | top sources 49, bottom mirror 48, main P pair 30, main N pair 29, nulling resistors 24 | 123 |
| VDD - 0.3 V | 215.7 | drop sinks 112, top sources 51, bottom mirror 41, shift resistors 37, auxiliary N pair 31 | 122 |

The last column is the quadrature remainder once every device of the four shift chains is taken out. A chain sets its gate through R in parallel with the bypass and gate capacitance, so each current source in it puts about gm R times the resistor's own kT/C on the gate, and the resistor alone gives 40 uV at the output. At 0.3 V the summing stage and the pairs leave 134 uV, so 150 uV in all leaves the two chains about 67 uV together, less than the two shift resistors make by themselves.

## 3 Attempts

Every attempt edits the block netlists and runs `signoff sim --schematic` at tt (offset shares and noise), at the five corners (gm, loop, swing) and internal_loops where named, on the circuit of commit 35f09c7. The following table gives the predicted offset sigma, the output noise and the figures that limited each attempt (schematic).

| Attempt | Change | Offset 0.3 V / mid / VDD - 0.3 V (mV) | Noise 0.3 V / mid / VDD - 0.3 V (uV) | Limit met on the way |
|---|---|---|---|---|
| none | as at 35f09c7 | 4.15 / 1.75 / 6.49 | 238.2 / 124.8 / 220.3 | swing 83.2 / 96.9 ns at ss_cold, flatness 26.3 % |
| 1 | shift and replica strips w=2u l=122.4u, lift sources 120u/4u, drop sinks 60u/4u (four times the area) | 2.85 / 1.75 / 3.57 | 236.5 / 125.1 / 214.6 | swing 91.4 / 99.4 ns at ss_cold and 92.4 ns rising at ff_cold |
| 2 | all of 1 at twice the area in place of four times | 3.35 / 1.75 / 4.77 | 237.8 / 124.9 / 216.6 | falling swing 98.1 ns at ss_cold |
| 3 | N side only: drop sinks 90u/6u, N strips w=2u | 4.15 / 1.75 / 2.83 | 238.3 / 125.0 / 213.5 | rising swing 90.8 ns at ss_cold |
| 4 | N side at four times, P side at twice (lift sources 84u/2.8u, P strips w=1.4u l=85.7u, follower sinks 63u/2.8u) | 3.30 / 1.75 / 3.56 | 238.0 / 124.5 / 214.1 | falling swing 98.2 ns at ss_cold |
| 5 | 4 with 1.25 kohm rppd (0.1 V) under each drop sink and two under XNSD | 3.30 / 1.75 / 2.67 | 238.1 / 124.6 / 196.6 | internal loops 45.3 deg (nbot, ff_cold) and 46.9 deg (ptop) |
| 6 | 5 with 1.25 kohm under each lift source and two under XPSH | 2.95 / 1.75 / 2.67 | 220.2 / 124.6 / 196.7 | switch_low_gap -40.1 mV and flatness 47.9 % at ff_hot |
| 7 | 5 with the bottom mirror XM9/XM10 at 76u/2.1u | 3.04 / 1.39 / 2.59 | 244.5 / 131.2 / 202.7 | phase margin 57.5 deg at ff_cold (63.6 before) |
| 8 | 5 with the line followers of plift and ndrop at a whole unit (10 uA) | 3.30 / 1.75 / 2.67 | 238.1 / 124.6 / 196.6 | internal loops 52.7 deg (ff_cold); swing 89.1 / 98.6 ns at ss_cold; flatness 28.4 %; supply 1.127 mA |
| 9 | 8 without the larger lift sources | 3.79 / 1.75 / 2.67 | 238.6 / 124.5 / 196.5 | falling swing 97.6 ns at ss_cold |
| 10 | 8 with P strips w=2u l=122.4u | 3.11 / 1.75 / 2.68 | 238.2 / 124.6 / 196.6 | falling swing 99.3 ns at ss_cold, flatness 29.1 % |
| 11 | 5 with both bypass capacitors doubled (1.0 pF P side, 1.2 pF N side) | 3.30 / 1.75 / 2.67 | 209.1 / 124.4 / 173.7 | swing 110.9 ns falling at ss_cold, 118.2 ns rising at ss_hot |
| 12 | 8 with 0.5 kohm under each lift source and two under XPSH | 3.10 / 1.75 / 2.68 | 229.7 / 124.6 / 196.6 | flatness 31.2 % at ff_hot and 3.6 V, switch_low_gap -15.0 mV there |

A larger lift source or drop sink, at the same W/L, loads its auxiliary gate with a wider drain. The full-swing tail is the common-mode recovery of the chains through R times the bypass and gate capacitance (doc/notes/22), so every femtofarad there lengthens it, and the P side, which sets the falling edge, has the least room. Degeneration costs no gate load, but the shunts XPSH and XNSD sit at the drain voltage of the switch-over, which at ff_hot leaves XPSH 50 mV and XNSD 126 mV above V_DSsat. XNSD takes 0.1 V of degeneration at tt (0.16 V at ff_hot, 2.2 times the current of ss_cold), and XPSH takes none without losing the switch-over (attempts 6 and 12). The larger drop-sink gates slowed the replica loop that drives ndrop until its line follower ran at a whole unit (attempt 8). Attempt 8 is kept.

## 4 Drawn and signed off

The input stage was redrawn with these sizes and every chain twin common-centroid (doc/notes/25-input-stage-common-centroid.md). `signoff run signoff/sample_buffer.toml` at commit 2a1db40 (input and summing stages extracted) reads an offset sigma of 2.74 mV at 0.3 V, 1.44 mV at mid-rail and 2.33 mV at VDD - 0.3 V (40 samples each), and an output noise of 234.2, 123.3 and 195.3 uV. `make sensitivity` on the same netlists predicts 2.96, 1.62 and 2.58 mV. Its largest shares are listed in the following table.

| Level | Largest shares, each device of a twin (mV) |
|---|---|
| 0.3 V | bottom mirror XM9/XM10 1.19, lift sources 1.07, shift resistors XRPA/B 1.05, auxiliary P pair 0.42, follower sinks 0.39, return copies XSCPA/B 0.36 |
| mid-rail | bottom mirror 1.00, main N pair 0.43, top sources 0.27, main P pair 0.23 |
| VDD - 0.3 V | drop sinks 1.13, shift resistors XRNA/B 0.66, bottom mirror 0.63, follower bias XIFNA/B 0.60, auxiliary N pair 0.53, followers 0.47 |

`make noise` on the circuit and layout of commit 2a1db40 gives the noise shares in the following table.

| Level | Output noise (uV rms) | Largest shares, each device of a twin (uV rms) |
|---|---|---|
| 0.3 V | 234.1 | lift sources 117, bottom mirror 57, top sources 52, shift resistors 40, auxiliary P pair 33 |
| mid-rail | 123.2 | top sources 49, bottom mirror 48, main P pair 31, main N pair 29, nulling resistors 24 |
| VDD - 0.3 V | 195.2 | drop-sink degeneration XRDNA/B 66, drop sinks 61, top sources 52, bottom mirror 42, shift resistors 37 |

## 5 What is left

The offsets at the rails are within the 4 mV rows. The 2.5 mV aim is missed at 0.3 V, where the bottom mirror of the summing stage, the lift sources and the P shift resistors share the rest, and each of them costs swing settling, flatness or phase margin (attempts 7, 9 and 10).

The noise rows at the rails are out of reach with these chains. Attempts 8, 11 and 12 are the three noise attempts: degeneration brings VDD - 0.3 V from 220 to 197 uV, doubled bypass capacitors reach 209 and 174 uV but break the swing rows, and degeneration of the lift sources costs flatness or the switch-over at ff_hot. Without any chain the rails would still read 134 and 122 uV (section 2), so 150 uV needs both a quieter summing stage and chains with about half their kT/C, that is larger bypass capacitors with a full swing that no longer recovers through them (signoff/pending, noise_low and noise_high).

The five corners keep every row, with the full swing at most 95.3 ns rising (ss_hot) and 98.5 ns falling (ss_cold) and the flatness at most 27.5 % (ff_hot). The crossing corners lose margin. `make crossings` at commit ddf73a3 reads a flatness of 31.15 % at ff, -20 C, 3.6 V with wcs passives (27.39 % at 7b04793), a rising swing of 101.2 ns at ss, -20 C, 3.6 V with wcs passives, and falling swings of 109.1, 101.8 and 106.0 ns at that corner, at tt with wcs passives and at ff_wcs. The flatness there has its lowest bandwidth at 0.2 V (54.2 MHz, the auxiliary P path) and its highest at 2.5 V (71.1 MHz), each about 1 MHz further apart than before. Two scratch attempts on the schematic at ff_wcs, against 32.9 % for the circuit as kept, were run: the lift sources back at 60u/2u (31.5 %, offset 3.79 mV at 0.3 V) and the P-side bypass capacitors at 0.55 pF (31.3 %, falling swing 101.5 ns at ss_cold). Neither is kept, and the crossing misses are listed in signoff/pending.
