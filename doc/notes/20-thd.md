# Harmonic distortion at 2.6 Vpp and 1 MHz

The thd bench reads -56.8 dBc at tt (CI run of commit 93ed189, extracted input and summing stages, schematic elsewhere) against the stretch limit of -60 dBc. The third harmonic dominates (-57.9 dBc, second -70.6 dBc).

## Cause

Most of the distortion is already present on inp, before the buffer. A copy of the tt run folder of that CI run with v(inp) and the four auxiliary gates saved gives the following split, each in dBc of the output fundamental.

| Signal | THD (dBc) |
|---|---|
| out | -56.8 |
| inp against the source vsrc | -58.2 |
| out against inp (the buffer itself) | -63.4 |

The bypass capacitors (XCPB from inp to gate_pb, XCNB from inp to gate_nb, 0.6 pF each) carry almost no current while their chain follows inp. A chain clips when its gate reaches its rail: gate_pb holds near VDD - 0.14 V once inp rises above about 1.16 V, and gate_nb holds near 0.13 V once inp falls below about 2.1 V. The held gate leaves the whole C dv/dt of the capacitor to the 1 kohm source, so the input capacitance steps from 0.6 pF near either rail to 1.2 pF in mid-range, and the source drop of up to 5 mV at 8.2 V/us follows that step.

## Attempts

Each attempt edits the four bypass capacitors in a scratch copy of the extracted input-stage netlist. THD comes from the tt thd run folder of the CI run of commit f68f548; flatness and phase margin come from copies of `signoff sim signoff/sample_buffer.toml loop` run folders at commit 651f21c (2.2 kohm nulling resistors) at tt and at ff_hot with 3.6 V, the worst flatness case of the design.

| Attempt | Bypass capacitors | THD, tt (dBc) | Flatness tt / ff_hot 3.6 V (%) | Phase margin tt / ff_hot 3.6 V (deg) |
|---|---|---|---|---|
| design | 0.6 pF from inp | -56.8 | 22.7 / 25.9 | 66.0 / 62.1 |
| 1 | 0.3 pF from inp | -61.5 | 32.5 / 34.1 | 66.2 / 62.3 |
| 2 | 0.45 pF from inp | -58.9 | 26.4 / 29.0 | 66.2 / 62.2 |
| 3 | 0.6 pF from the follower source | -68.9 | 29.4 / 31.3 | 63.5 / 59.9 |
| 4 | 0.3 pF from inp and 0.3 pF from the follower source | -61.6 | 25.8 / 28.4 | 65.5 / 61.8 |

Smaller capacitors, or capacitors driven from the follower source, leave the auxiliary gates behind inp at the crossover, so the auxiliary pairs lose gm there and the bandwidth dips where they carry the input. Attempt 1 and attempt 3 miss the flatness row (at most 30 %). Attempt 4 meets the stretch limit at tt but takes 2.5 points of flatness margin at ff_hot, more at the fast crossing corner with wcs passives, and needs four more MIM capacitors wired to the follower sources in the drawn input stage. None is kept, and the THD row stays unmet at its design figure.

A way out that keeps the bandwidth is to drive the bypass capacitors from a low-impedance copy of the input (a replica follower with its own current), so that the clipped chain draws its charge from that copy instead of the source. It has not been built.

## After the bypass moved to the follower sources

With every bypass capacitor driven from its follower source (doc/notes/22-full-swing-settling.md), inp carries no bypass current, and `signoff sim signoff/sample_buffer.toml thd --schematic --corner tt` at commit adb410f reads -72.9 dBc (second harmonic -82.6 dBc, third -81.0 dBc). The source of the figure that the datasheet gives is named there.
