# Planted circuit faults

Three deliberate circuit bugs are kept as patches in tests/faults/. Each is a size slip that a designer could make, and each is applied by the sign-off to a copy of the project, never to the product. The layout fault of summing_stage (a substrate tie strip left out) is described in signoff/summing_stage.toml and is not repeated here.

## 1 P-side shift return copies at the N-side width

In each P-side shift chain the lift source (XSPPA, XSPPB) gives twice the replica shunt's current, which is the replica current plus the current of the long replica source XPCA, and a double copy of XPCA (XSCPA, XSCPB, 5 um) takes the second term back out. tests/faults/p_shift_return_width.patch draws both copies 10 um wide, the width of their N-side counterparts XSCNA and XSCNB. The schematic (spice/input_stage.spice) and the layout script (layout/input_stage.py) are changed alike, and the fault's build draws the GDS again, so the bench simulates the extracted netlist of the patched layout. Each copy then takes back about twice its share, the P-side shift resistors carry about 2.8 uA less than twice the replica shunt's current, and the auxiliary P pair turns off at a higher common mode than the main N pair turns on.

The [[fault]] entry p_shift_return_doubled in signoff/input_stage.toml expects the row switch_low_gap to fail. The low switch-over gap with and without the patch is listed in the following table (gm bench, extracted input stage, the other blocks from their schematics, `signoff run signoff/input_stage.toml` and its `--only faults` run at commit 25a4e80).

| Corner | Low gap, clean | Low gap, patched | High gap, clean | Unit |
|---|---|---|---|---|
| tt | +4.8 | +61.9 | -0.9 | mV |
| ss_hot | -13.6 | +54.0 | +11.9 | mV |
| ff_cold | +22.0 | +70.7 | -12.3 | mV |

The low gap moves by 48 to 68 mV and leaves the +/-30 mV tolerance at all three corners. Only the gap rows catch this fault, because the auxiliary P pair then overlaps the main N pair and the summed gm does not dip.

## 2 Miller capacitors at the value of both together

Each compensation branch carries a 1.1 pF Miller capacitor, and the two together set the unity-gain frequency. tests/faults/miller_doubled.patch draws each of XC1 and XC2 at 2.2 pF (w=l=38.4u), so the compensation is twice its value. The block is simulated from its schematic and needs no build. Its effect on the transistors at ss_hot is listed in the following table (scratch copies of the run folders of `signoff sim signoff/sample_buffer.toml BENCH --corner ss_hot` at commit 0f42b28 with the capacitors edited, extracted input and summing stages).

| Figure | Clean | Patched | Unit |
|---|---|---|---|
| ugb_min_mhz (3.0 V) | 33.9 | 18.5 | MHz |
| settle_rise_ns | 39.4 | 88.0 | ns |
| settle_fall_ns | 40.3 | 90.1 | ns |
| swing settle_fall_ns | 93.2 | 125.4 | ns |

The [[fault]] entry miller_capacitors_doubled in signoff/sample_buffer.toml expects the transistor row ugb_min (at least 30 MHz) to fail. The 1 V step still meets its 100 ns rows with the patch, while the full swing misses its own.

## 3 Reference diode at twice its width

tests/faults/reference_width.patch draws the reference diode XREF of the bias network at w=10u with ng=2, as if its width were given per finger, in place of the 5u of the nbias unit. Every current mirrored from nbias, and from pbias through XPRC, falls to about half: the input-pair tails, the shift chains, the replica branches and the summing stage. The block is simulated from its schematic. The following table gives the figures at ss_hot (extracted input and summing stages), from `signoff sim signoff/sample_buffer.toml model --corner ss_hot` and `signoff sim signoff/sample_buffer.toml loop --corner ss_hot`, clean in the tree at commit 6f05fb4 and on a patched copy of that commit.

| Figure | Clean | Patched | Unit |
|---|---|---|---|
| Transistor ugb_min_mhz (3.0 V) | 33.9 | 20.8 | MHz |
| model.ugb_min_mhz | 35.0 | 21.4 | MHz |
| model.settle_rise_ns | 39.2 | 59.0 | ns |
| model.settle_fall_ns | 40.4 | 62.6 | ns |
| model.settle_error_pct | 0.5 | 6.0 | % |

With the bypass capacitors on the follower sources the 1 V step settles well inside 100 ns even at half current, so the model's own settling rows no longer catch this fault. The model follows the slower transistors, and its lowest bandwidth falls below 30 MHz, so the [[fault]] entry reference_diode_doubled in signoff/sample_buffer.toml expects the project row model_ugb_min (the model's lowest unity-gain bandwidth, at least 30 MHz) to fail. The other corners were not run with the patch.

Since commit 9702dfb the figure model.ugb_min_mhz is simulated on the model itself (doc/notes/31-model-bandwidth.md) rather than computed from the fitted parameters. `signoff sim signoff/sample_buffer.toml model --corner ss_hot` on a copy of 9702dfb with the patch applied and `make layout` run there reads 20.29 MHz (lowest at 0.55 V, both simulators) against 32.50 MHz on the clean tree, while model_settling reads 8.44 %, model_swing_error 13.11 % and the model's step settles in 59.13 / 61.40 ns, so only model_ugb_min misses.

## 4 Runs

The gap figures of section 1 come from `signoff run signoff/input_stage.toml` and its `--only faults` run at commit 25a4e80, in which the faults check applied the patch to a copy of its own. The figures of sections 2 and 3 come from the `signoff sim` runs named there, one bench at one corner, on scratch copies of the run folders (section 2) or of the project with `make layout` run and the patch applied (section 3). Every configured fault is run again by `signoff run --only faults` in CI.
