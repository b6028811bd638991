# Loop gain by double injection

The loop bench drove inn from an ideal source through a 1 F capacitor and read -v(out)/v(inn). The out node then never carried the load of the inn pin (main pair gates, both followers, and the 1.4 pF of bypass capacitors into the auxiliary gates), so the bench read the loop gain of an unloaded output.

## 1 Change

benches/loop.sp now breaks the loop between out and inn with a series voltage source, a shunt current source into the break node and an ammeter into inn. Both sources are zero at DC, so the follower keeps its operating point. At each common-mode point the bench runs one ac sweep with the voltage injection and one with the current injection. measure/loop.py combines the two ratios Tv = -v(out)/v(break) and Ti = -i(out side)/i(inn side) as T = (Tv Ti - 1)/(Tv + Ti + 2) in measure/injection.py. The printed figures keep their names.

## 2 Result

The table below compares the two benches at tt and 3.3 V on the schematic, over the 59 common-mode points from 0.2 V to 3.1 V.

| Figure | Ideal source at inn | Double injection | Unit |
|---|---|---|---|
| ugb_min_mhz | 50.59 | 48.29 | MHz |
| ugb_max_mhz | 62.14 | 58.60 | MHz |
| ugb_flatness_pct | 22.83 | 21.36 | % |
| pm_min_deg | 71.30 | 66.50 | deg |
| gain_min_db | 91.40 | 91.40 | dB |

At every point the phase margin reads 4.5 to 5.0 deg lower and the unity-gain frequency 3.5 to 9.1 % lower, most near mid-rail, where both main pairs and both followers load inn. The rows ugb_min (30 MHz) and phase_margin (55 deg) still hold at tt with 18 MHz and 11.5 deg to spare. The other corners were not rerun with the new bench, so the CI figures in README (ugb_min 38.0 MHz at ss_hot, phase margin 65.6 deg at ff_cold) must be expected to fall by about the same amounts.

Source: schematic, `signoff sim signoff/sample_buffer.toml loop --corner tt` before the change (the post run on the old data at 3.3 V) and `signoff sim -j 1 signoff/sample_buffer.toml loop --corner tt --at vdd=3.3` after it, on branch work-bench.
