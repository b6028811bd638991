# Full-swing settling reference

The swing bench (benches/swing.sp) steps the follower between 0.2 V and VDD - 0.2 V through the source resistor into 2 pF, two edges each way with 500 ns a level, and the rows swing_rise and swing_fall allow 100 ns to settle within 1 mV. Each edge is judged against the static output of the buffer at the level that it steps to. Ahead of the transient, the deck sweeps the source in dc to vlow and vhigh and writes the output at both levels to swing_dc.dat (columns level and vout). measure/swing.py takes the settling time as the last entry of the output into +/-1 mV of that reference, and the output must then stay inside the band to the end of the hold. An output that never enters the band, or leaves it again, reads the length of the segment (about 500 ns) and is reported as not settled. The source resistance is the deck parameter rsource (1 kohm), so a run can change it with `--at rsource=...`.

The reference file is checked before any edge is judged. A missing file or column, a missing or repeated level, a level that is not an input level of the record (for example the levels of another supply), NaN, text that does not parse, or an output more than 50 mV from its level stops the measurement with an error.

## 1 Why a static reference

The final level of each edge used to be the mean of the output over the last 5 % (25 ns) of the hold. A tail that is slow against the hold hardly moves in those 25 ns, so the band was drawn around the tail itself. The operating point carries the offset of the buffer at each level, including the drop of the input current in the source resistor, but nothing that is still moving.

The following table lists synthetic records of tests/test_measure_swing.py, read by measure/swing.py of commit 09bd4cb (final mean) and of commit 0615a3f (static reference). The clean 8 ns edge alone settles in 63.8 ns.

| Record | Final mean (ns) | Static reference |
|---|---|---|
| 8 ns edge, 10 mV tail with 10 us | 67.9 | not settled, about 500 ns |
| 8 ns edge, 3 mV tail with 1 us | 83.7 | not settled, about 500 ns |
| 10 ns edge, static offset +3 mV at 0.2 V and -4 mV at 3.1 V | 79.7 | 79.7 ns when the reference carries the offset |

The same offset record read against the bare input levels never enters the band, which is why the reference must come from the buffer and not from the source.

## 2 Runs

Every run is `signoff sim signoff/sample_buffer.toml swing --corner C --schematic`, on the schematic, before at commit 09bd4cb and after at commit 0615a3f. The following table compares the figures.

| Corner | Rising (ns), before / after | Falling (ns), before / after | Bias kick (mV), before / after |
|---|---|---|---|
| tt | 82.330 / 82.332 | 91.344 / 91.361 | 5.548 / 5.548 |
| ss_cold | 89.065 / 89.071 | 98.564 / 98.579 | 4.880 / 4.880 |
| ss_cold, `--at rsource=2k` | not run / 89.539 | not run / 98.964 | not run / 4.666 |

The settling figures move by 0.02 ns at most, because the band now sits a few microvolts away from the mean of the last 25 ns. The dc sweep adds no measurable run time (14.5 s at tt before and after, one run each).

The following table gives the reference of each level and the distance of the output from it at the end of each hold (commit 0615a3f, schematic). ss_hot, ff_cold and ff_hot were run after the change only.

| Corner | Reference at 0.2 V (mV from the level) | Hold ends at 0.2 V (uV) | Reference at VDD - 0.2 V (mV from the level) | Hold ends at VDD - 0.2 V (uV) |
|---|---|---|---|---|
| tt | -0.252 | -1.8 | -0.002 | +0.2 |
| ss_cold | -0.218 | -1.2 | -0.001 | +0.5 |
| ss_hot | -0.365 | -3.1 | -0.005 | +0.6 |
| ff_cold | -0.163 | -0.8 | +0.011 | 0.0 |
| ff_hot | -0.314 | -2.2 | +0.025 | 0.0 |

Every hold ends within 3.1 uV of its reference, so the circuit of commit 0615a3f leaves no tail that the final mean could have hidden.

## 3 Second dc solution

A first form of the deck ran the sweep after the transient. Its reference at VDD - 0.2 V lay 54 uV under the hold ends at tt and 50 uV at ss_cold (schematic runs of that form on top of commit 09bd4cb). A scratch copy of the tt run folder that held the last level for 10 us more kept the same 54 uV from 0.5 us to 10 us after the edge, so the gap was not a slow tail. The node voltages showed that the sweep, started from the state at the end of the transient, had found another solution of the bias network, with pshift at 3.30 V and ntop at 3.25 V in place of 2.30 V and 1.85 V, and a supply current of 2.37 mA in place of 1.18 mA at 0.2 V. A transient started from that state (.ic on pshift and ntop, tt) left it, with pshift through 2.4 V at 30 ns, so the transient does not hold it.

The sweep ahead of the transient and two separate operating points after it both find the normal solution at tt, and the deck now runs the sweep first. A dc analysis that starts from the end state of a transient can land on this solution in any bench, and the follower check of the gm deck (10 mV) would not see an error of this size.

Source: schematic runs of `signoff sim` named above, and scratch copies of the tt run folder run with ngspice directly.
