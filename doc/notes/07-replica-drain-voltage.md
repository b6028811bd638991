# Switch-over gaps: replica copies off the real devices

The project's rows switch_low_gap and switch_high_gap ask that each auxiliary pair reach 15 % of its current within 30 mV of where its partner main pair reaches half of its own. Three attempts were made; the figures below are from the schematic.

## Attempt 1: longer auxiliary N pair

The input stage run alone at tt placed the main N turn-on 17 mV, the auxiliary P turn-off 27 mV and the auxiliary N turn-off 45 mV away from what the replica copies predict, and the gm bench at tt gave gaps of +63 mV and -63 mV. The diode copies run at a V_DS of about 0.7 V against 2.5 to 2.9 V on the pairs, and drain-induced barrier lowering gives the pairs more current at the same gate voltage. Lengthening the auxiliary N pair from 0.5 um to 1 um cut its error from 96 mV to 72 mV. CI run of commit 4fbeda1: low gap 26.5 mV at tt, up to 53.1 mV at ss_hot; high gap -60.5 mV at tt, down to -88.4 mV at ff_hot.

## Attempt 2: the measurement

The gm bench summed each side's two pairs and read the auxiliary point from the sum. The main tails give more current as their drains rise (main N 61.1 uA at mid-rail, 65.0 uA at 2.48 V), and that rise was counted as auxiliary current: at the old auxiliary N point the auxiliary N pair carried 8.5 % of its tail, not 15 %. The bench now reads each pair's current off its own two devices (benches/gm.sp, measure/gm.py, with a test of a drifting main tail). With the circuit unchanged, `signoff sim signoff/sample_buffer.toml gm --corner tt` gave +21.9 mV and -28.7 mV, and the same deck run at the other corners from a scratch folder gave a low gap of +46.9 (ss_cold), +49.3 (ss_hot), -10.8 (ff_cold) and +4.2 mV (ff_hot), and a high gap down to -48.4 mV (ff_cold, ff_hot). Both rows were still missed.

## Attempt 3: each error at its cause

An op-only sweep at tt and 3.0, 3.3 and 3.6 V split each gap into its terms: each copy's V_GS against its pair's at the switch-over, the shift voltage against the replica's I_rep R, and each follower against its copy. At 3.3 V the low gap of +21.7 mV was auxiliary P +41.2, shift -32.0, follower -3.5 and main N +16.0 mV; the high gap of -28.3 mV was auxiliary N -28.3, shift +26.1, follower -5.0 and main P -21.1 mV. Causes and fixes:

- **Stack currents.** The 0.75 um and 1.5 um wide sinks and sources that set each copy stack carried 45 % (auxiliary P) and 15 % (auxiliary N) more than their width ratio, and the main P copy's sink 13 % more, from narrow-width effects and drain voltage. Each stack now runs on one whole nbias or pbias finger, and its copy and tail copy are sized to the real device's current density at that point.
- **Shift mirrors.** Each side formed its shift current in a local mirror whose input device sat about 1 V higher in V_DS than the replica shunt, so the P-side shift error grew from 13 to 55 mV as VDD went from 3.0 to 3.6 V; and the N-side shunt carried the difference of a pbias and an nbias 15 uA source. The P-side lift sources are now copies of the replica's top shunt (new line plift) and the N-side drop sinks copies of its bottom shunt (new line ndrop); those shunts sit at the drain voltage that the chain devices have at the switch-over. The flipped followers' small current, which those shunts also carry, is taken back out by a copy of its long source. The two local mirrors, about 42 uA each at tt, are gone; the four copy stacks now carry about 4 uA more each.
- **Drain voltage.** What remained was DIBL in the diode copies and the N follower copy (up to 20 mV each at tt). Each is made wider than the real device's density by the factor that lowers its V_GS as much as DIBL lowers the real device's: auxiliary P 1.33, main N 1.18, main P 1.05, auxiliary N 1.61, N follower copy 1.17. This holds for one V_DS difference; the pairs' V_DS moves with VDD, so each term still moves by about 3 mV over 3.0 to 3.6 V.

Result (same op-only sweep at tt): low gap -3.0, 1.7, 6.9 mV and high gap 4.4, 0.3, -4.2 mV at 3.0, 3.3, 3.6 V; every term within 3.5 mV. `signoff sim signoff/sample_buffer.toml gm --corner tt`: +2.2 mV and -0.3 mV, followers -1.0 and 0.0 mV against their copies. The scratch runs of the same deck at the other corners: low gap +3.0 (ss_cold), -15.3 (ss_hot), +18.2 (ff_cold), +1.9 mV (ff_hot); high gap +2.7, +11.7, -11.6, -6.2 mV.

Later changes (20 kohm shift resistors, note 10; wider auxiliary N pair with its copies scaled alike and larger top sources, note 11) kept the alignment. CI run of commit 47e2b4c, gm bench: low gap 2.0 (tt), 2.7 (ss_cold), -15.5 (ss_hot), 18.0 (ff_cold), 1.8 mV (ff_hot); high gap -2.4, 0.4, 9.4, -13.1, -8.4 mV; followers within 1.8 mV of their copies.

Status: both rows met at every corner; the remaining spread comes from temperature, which the width factors (set at 27 C) do not follow.

Source: all figures are from the schematic. Attempt 1 comes from single-bench runs before commit a561ad2 and the CI run of commit 4fbeda1; attempts 2 and 3 from `signoff sim signoff/sample_buffer.toml gm --corner tt`, scratch copies of the gm deck at the other corners, and op-only scratch sweeps at tt; the last figures from the CI run of commit 47e2b4c.
