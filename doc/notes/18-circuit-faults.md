# Planted circuit faults

Two deliberate circuit bugs are kept as patches in tests/faults/. Each is a size slip that a designer could make, and each is applied by the sign-off to a copy of the project, never to the product. The layout fault of summing_stage (a substrate tie strip left out) is described in signoff/summing_stage.toml and is not repeated here.

## 1 P-side shift return copies at the N-side width

In each P-side shift chain the lift source (XSPPA, XSPPB) gives the replica current plus the current of the long replica source XPCA, and a copy of XPCA (XSCPA, XSCPB) takes the second term back out. tests/faults/p_shift_return_width.patch draws both copies 5 um wide, the width of their N-side counterparts XSCNA and XSCNB, in place of the 2.5 um of XPCA. The schematic (spice/input_stage.spice) and the layout script (layout/input_stage.py) are changed alike, and the fault's build draws the GDS again, so the bench simulates the extracted netlist of the patched layout. Each copy then takes back about twice the current of XPCA, the P-side shift resistors carry less than the replica current, and the auxiliary P pair turns off at a higher common mode than the main N pair turns on.

The [[fault]] entry p_shift_return_doubled in signoff/input_stage.toml expects the row switch_low_gap to fail. The switch-over gaps with and without the patch are listed in the following table (gm bench, extracted input stage, the other blocks from their schematics).

| Corner | Low gap, clean | Low gap, patched | High gap, clean | High gap, patched | Unit |
|---|---|---|---|---|---|
| tt | +3.1 | +39.7 | -2.4 | -2.4 | mV |
| ss_hot | -15.4 | +28.5 | +10.3 | +10.3 | mV |
| ff_cold | +20.4 | +52.0 | -13.8 | -13.8 | mV |

The low gap moves by 32 to 44 mV and leaves the +/-30 mV tolerance at tt and ff_cold. The high gap is unchanged to 0.1 mV. The gm dip flag stays 0 at every corner, and the lowest summed gm even rises by 1 to 4 % (0.661 to 0.678 mS at tt), because the auxiliary P pair now overlaps the main N pair, so only the gap rows catch this fault. On the schematic input stage the same patch gave a low gap of +39.7 mV at tt.

## 2 Miller capacitors at the value of both together

Each compensation branch carries a 1 pF Miller capacitor, and the two together set the unity-gain frequency. tests/faults/miller_doubled.patch draws each of XC1 and XC2 at 2 pF (w=l=36.4u, the size of the 2 pF load capacitor of the benches), so the compensation is twice its value. The block is simulated from its schematic and needs no build.

The fault is meant to be caught by the rows on the settling of the real-number model, which the configuration does not hold yet, so it has no [[fault]] entry and stays in signoff/pending. Its effect on the transistors is listed in the following table (step bench at ss_hot, extracted input and summing stages).

| Figure | Clean | Patched | Unit |
|---|---|---|---|
| settle_rise_ns | 69.3 | 83.1 | ns |
| settle_fall_ns | 75.1 | 87.2 | ns |
| Error 20 ns after the rising edge | -41 | -297 | mV |
| Error 20 ns after the falling edge | -9 | +367 | mV |

The patch lengthens mainly the first 50 ns of each step, where the output slews and rings. The last millivolts are set by the recovery of the clipped shift chain (doc/notes/15-falling-step-tail.md), so the transistor settling grows by 12 to 14 ns only and still meets its 100 ns rows at ss_hot. The loop bench at ss_hot and 3.0 V gave a lowest unity-gain bandwidth of 20.3 MHz with the patch, against 36.2 MHz in the CI run of commit 93ed189 (README section 2), so the transistor row ugb_min (at least 30 MHz) is missed as well.

## 3 Runs

The two `signoff run` commands ran in the project tree at the three corners of signoff/input_stage.toml, and the faults check applied the patch to a copy of its own. The `signoff sim` runs were made one bench at one corner on scratch copies of the project with `make layout` run, patched where the table says so. The runs are listed in the following table.

| Run | Netlist | Result |
|---|---|---|
| `signoff run signoff/input_stage.toml --only faults` | extracted input stage, patched | p_shift_return_doubled caught by switch_low_gap |
| `signoff run signoff/input_stage.toml --only spec` | extracted input stage, clean | both gap rows met at tt, ss_hot and ff_cold |
| `signoff sim signoff/input_stage.toml gm --corner ff_cold` | extracted input stage, patched | low gap +52.0 mV |
| `signoff sim signoff/input_stage.toml gm --corner tt --schematic` | schematic input stage, patched | low gap +39.7 mV |
| `signoff sim signoff/sample_buffer.toml step --corner ss_hot` | extracted input and summing stages, clean and with the Miller patch | table of section 2 |
| `signoff sim signoff/sample_buffer.toml loop --corner ss_hot` | extracted input and summing stages, Miller patch | lowest unity-gain bandwidth 20.3 MHz |

The Miller patch was not run through the model, whose bench does not exist in this tree, and the gap rows of signoff/sample_buffer.toml at ss_cold and ff_hot were not run with the first patch.
