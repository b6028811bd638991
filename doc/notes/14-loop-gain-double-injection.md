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

At every point the phase margin reads 4.5 to 5.0 deg lower and the unity-gain frequency 3.5 to 9.1 % lower, most near mid-rail, where both main pairs and both followers load inn.

The new bench was also run once at each other corner, at that corner's own supply only. The results are listed in the following table.

| Corner | ugb_min_mhz | ugb_flatness_pct | pm_min_deg |
|---|---|---|---|
| tt, 3.3 V | 48.29 | 21.36 | 66.50 |
| ss_cold, 3.0 V | 51.31 | 21.15 | 68.95 |
| ss_hot, 3.0 V | 36.38 | 20.68 | 70.62 |
| ff_cold, 3.6 V | 62.83 | 22.55 | 60.14 |
| ff_hot, 3.6 V | 44.82 | 24.05 | 62.34 |

The worst cases stay where the CI run of commit 47e2b4c found them with the old bench (bandwidth 38.0 MHz at ss_hot, phase margin 65.6 deg at ff_cold) and now read 36.4 MHz and 60.1 deg, still inside the 30 MHz and 55 deg limits. The flatness rows at the other supply end of each corner (ugb_flatness_supplies) were not rerun.

Source: schematic. Before the change, `signoff sim -j 2 signoff/sample_buffer.toml loop --corner tt`, its data at 3.3 V measured with the measure package of commit 112a9c2. After it, `signoff sim -j 1 signoff/sample_buffer.toml loop --corner C --at vdd=V` in the working tree of commits 88a1c75 to 7aa4fbe (run folders build/new/loop and build/new/loop_C).
