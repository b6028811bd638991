# Planted circuit faults

Three deliberate circuit bugs are kept as patches in tests/faults/. Each is a size slip that a designer could make, and each is applied by the sign-off to a copy of the project, never to the product. The layout fault of summing_stage (a substrate tie strip left out) is described in signoff/summing_stage.toml and is not repeated here.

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

Each compensation branch carries a 1 pF Miller capacitor, and the two together set the unity-gain frequency. tests/faults/miller_doubled.patch draws each of XC1 and XC2 at 2 pF (w=l=36.4u, the size of the 2 pF load capacitor of the benches), so the compensation is twice its value. The block is simulated from its schematic and needs no build. Its effect on the transistors is listed in the following table (step bench at ss_hot, extracted input and summing stages, 2.2 kohm nulling resistors).

| Figure | Clean | Patched | Unit |
|---|---|---|---|
| settle_rise_ns | 69.3 | 83.1 | ns |
| settle_fall_ns | 75.1 | 87.2 | ns |
| Error 20 ns after the rising edge | -41 | -297 | mV |
| Error 20 ns after the falling edge | -9 | +367 | mV |

The patch lengthens mainly the first 50 ns of each step, where the output slews and rings. The last millivolts are set by the recovery of the clipped shift chain (doc/notes/15-falling-step-tail.md), so the transistor settling grows by 12 to 14 ns only and still meets its 100 ns rows, and a model that follows the transistors within the 15 % of the model_settling row need not pass 100 ns either. The loop bench at ss_hot and 3.0 V gave a lowest unity-gain bandwidth of 20.3 MHz with the patch, so the [[fault]] entry miller_capacitors_doubled in signoff/sample_buffer.toml expects the transistor row ugb_min (at least 30 MHz) to fail. `signoff run signoff/sample_buffer.toml --only faults` at commit aea51a3 (2.0 kohm nulling resistors) reported it caught.

The model bench does not complete on this circuit at ss_hot: the model, with its second pole placed far out because the nulling zero cancels the phase lag at the crossover, never enters the 1 mV band after the rising edge in Icarus, and the bench stops with that error.

## 3 Reference diode at twice its width

tests/faults/reference_width.patch draws the reference diode XREF of the bias network at w=10u with ng=2, as if its width were given per finger, in place of the 5u of the nbias unit. Every current mirrored from nbias, and from pbias through XPRC, falls to about half: the input-pair tails, the shift chains, the replica branches and the summing stage. The block is simulated from its schematic. The following table gives the figures at ss_hot (extracted input and summing stages). The transistor rows come from a scratch copy of the run folder of `signoff sim signoff/sample_buffer.toml step --corner ss_hot` with the bias netlist edited, taken before the nulling resistors went from 2.2 to 2.0 kohm. The model rows come from `signoff sim signoff/sample_buffer.toml model --corner ss_hot` with 2.0 kohm, clean from the ss_hot run listed in doc/notes/17-model.md and on a patched copy of the project at commit 991f3a9.

| Figure | Clean | Patched | Unit |
|---|---|---|---|
| Transistor settle_rise_ns | 69.3 | 95.1 | ns |
| Transistor settle_fall_ns | 75.1 | 114.6 | ns |
| model.settle_rise_ns | 66.6 | 98.1 | ns |
| model.settle_fall_ns | 70.4 | 103.7 | ns |
| model.settle_error_pct | 6.1 | 9.5 | % |

The model follows the slower transistors, and its falling settling leaves the 100 ns bound, so the [[fault]] entry reference_diode_doubled in signoff/sample_buffer.toml expects the project row model_settle_fall to fail. The other corners were not run with the patch.

## 4 Runs

The two `signoff run` commands ran in the project tree at the three corners of signoff/input_stage.toml, and the faults check applied the patch to a copy of its own. The `signoff sim` runs were made one bench at one corner on scratch copies of the project with `make layout` run, patched where the table says so. The runs are listed in the following table.

| Run | Netlist | Result |
|---|---|---|
| `signoff run signoff/input_stage.toml --only faults` | extracted input stage, patched | p_shift_return_doubled caught by switch_low_gap |
| `signoff run signoff/input_stage.toml --only spec` | extracted input stage, clean | both gap rows met at tt, ss_hot and ff_cold |
| `signoff sim signoff/input_stage.toml gm --corner ff_cold` | extracted input stage, patched | low gap +52.0 mV |
| `signoff sim signoff/input_stage.toml gm --corner tt --schematic` | schematic input stage, patched | low gap +39.7 mV |
| `signoff sim signoff/sample_buffer.toml step --corner ss_hot` | extracted input and summing stages, clean and with the Miller patch | table of section 2 |
| `signoff sim signoff/sample_buffer.toml loop --corner ss_hot` | extracted input and summing stages, Miller patch | lowest unity-gain bandwidth 20.3 MHz |

The gap rows of signoff/sample_buffer.toml at ss_cold and ff_hot were not run with the first patch, and the reference patch was run through the model at ss_hot only.
