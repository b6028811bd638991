# Phase margin from the double-injection bench

With the loop bench measuring by double injection and both drawn blocks extracted, the lowest phase margin at ff_cold is 60.0 deg at 3.6 V and 58.5 deg at 3.0 V (at vcm 2.3 V). The aim of at least 60 deg at both supplies is therefore missed at ff_cold and 3.0 V, while the locked row (at least 55 deg) holds.

Cause: the double-injection bench loads out with the inn pin, which the earlier bench did not, and costs 4.5 to 5 deg at every common mode (doc/notes/14-loop-gain-double-injection.md). The nulling resistors of the compensation set a left-half-plane zero near the unity-gain frequency, so their value trades the bandwidth against the margin.

## Attempts

Both attempts change the two compensation resistors alike and were run on a scratch copy of the run folder of `signoff sim signoff/sample_buffer.toml loop --corner ff_cold` at commit 02adc47 (extracted input and summing stages), with the cell netlist edited and ngspice run directly; the folders were not kept.

| Attempt | Nulling resistor | Phase margin, ff_cold 3.0 V (deg) | Lowest UGB (MHz) | Flatness (%) | Falling step, ss_hot (ns) |
|---|---|---|---|---|---|
| none | 2.2 kohm (l=4u) | 58.5 | 58.5 | 21.5 | 75.1 |
| 1 | 2.75 kohm (l=5u) | 56.4 | 65.0 | 30.2 | 75.3 |
| 2 | 1.76 kohm (l=3.2u) | 56.4 | 55.3 | 17.7 | 74.9 |

A larger resistor moves the zero down and lifts the crossover more than the phase, and a smaller one moves it up past the crossover and loses its lead, so 2.2 kohm stays. Raising the margin further needs a faster non-dominant pole (a larger output stage gm or less load on gate_p and gate_n), which has not been tried.

Source: extracted input and summing stages, schematic elsewhere, in the runs named above.

## Crossing corner

`make crossings` at commit 93ed189 read a flatness of 34.2 % at ff, -20 C, 3.6 V with wcs passives (doc/crossings.md), against 21 to 26 % at the other five crossing corners. The UGB runs from 61.3 MHz at 0.2 V to 82.3 MHz at 2.6 V. This is the same trade as attempt 1 above: the rppd nulling resistors sit at their high end while the output stage is fast, the zero falls below the crossover, and the crossover rises most where the summed gm is highest. A nulling element that tracks the output stage (a MOS resistor biased from the class-AB replica) would remove that spread; it has not been built.

Source: extracted input and summing stages, schematic elsewhere, `make crossings` at commit 93ed189.

## Crossing attempts and the kept value

Both values were run on scratch copies of the run folders of `signoff sim signoff/sample_buffer.toml loop` at the five corners and of `signoff sim crossings/crossings.toml loop` at the six crossing corners, at commit 651f21c (extracted input and summing stages, schematic elsewhere), with the compensation resistors edited in the cell netlist. Each figure is the worst over the supplies that the row names.

| Nulling resistor | Flatness, ff_wcs (%) | Flatness, worst main corner (%) | Phase margin, worst main corner (deg) | Phase margin, worst crossing (deg) | Lowest UGB (MHz) | Falling step, ss_hot (ns) |
|---|---|---|---|---|---|---|
| 2.2 kohm (l=4u) | 34.2 | 25.9 (ff_hot 3.6 V) | 58.5 (ff_cold 3.0 V) | 59.7 (ss_bcs) | 36.2 | 75.1 |
| 1.8 kohm (l=3.3u) | 21.0 | 23.5 (ff_hot 3.6 V) | 56.8 (ff_cold 3.0 V) | 57.0 (ss_bcs) | 34.6 | not run |
| 2.0 kohm (l=3.6u) | 24.9 | 24.5 (ff_hot 3.6 V) | 57.7 (ff_cold 3.0 V) | 58.2 (ss_bcs) | 35.2 | 75.0 |

The resistor spread of rppd is about 10 % each way, and the bcs end sets the phase margin while the wcs end sets the flatness at fast transistors. 2.0 kohm is kept: it brings every main and crossing corner within 25 % of flatness and keeps at least 57.7 deg of margin. The 60 deg aim at ff_cold and 3.0 V stays missed, as above.

## After the bypass moved to the follower sources

With the bypass capacitors driven from the follower sources (doc/notes/22-full-swing-settling.md, attempt 11), the lowest phase margin on the schematic is 57.3 deg at ff_cold and 3.0 V, 58.2 deg at ff_hot and 3.0 V and 58.6 deg at ff_cold and 3.6 V, in each case at a switch-over (vcm 2.3 V or 0.7 V), where the auxiliary pair's path through its 30 uA follower adds its lag. It was 58.8 deg at ff_cold and 3.0 V before. Nulling resistors of 2.2 kohm (l=4u) in a scratch copy of the same runs raised it by 0.8 to 1.5 deg (58.0 deg at ff_cold and 3.0 V) but took the flatness at ss_cold and 3.6 V to 30.1 %, over its limit, so 2.0 kohm stays. With the drawn input stage of the new trunk order (commit 0f42b28) the extracted figures fell further, to 55.7 deg at ff_cold and 3.0 V and 56.3 deg at ff_hot and 3.0 V, within 0.7 deg of the limit. A faster non-dominant pole (output stage) or faster followers would raise it, and both cost supply current that the full-swing settling has already used.

Two cheaper attempts were run on scratch copies of the extracted run folders of the loop, swing and step benches at commit 0f42b28 at every corner and supply. A split bypass (0.1 pF from the input pin and the rest from the follower source, on all four chains) gave 0.2 to 0.6 deg. Miller capacitors of 1.1 pF (w=l=27.2u) in place of 1.0 pF give at least 60.9 deg at every corner and supply (ff_hot and 3.0 V lowest), with the lowest bandwidth at 33.9 MHz (ss_hot), the flatness at most 24.6 % and the falling swing at most 95.8 ns (ss_cold, 90.9 ns before). The 1.1 pF capacitors are kept.

Source: scratch copies of `signoff sim signoff/sample_buffer.toml loop --schematic` run folders at commit b53e41d with the cell netlist edited (schematic), and of the extracted run folders named above.
