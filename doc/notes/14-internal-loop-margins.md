# Internal loop margins

The four supply replicas and the class-AB control are feedback amplifiers of their own. The bench internal_loops (benches/internal_loops.py) cuts each loop in a copy of the netlist, inserts a voltage and a current injection at the cut, and combines them by double injection as the loop bench does. The buffer runs as a follower with its 2 pF load, at 0.2 V, mid-rail and VDD - 0.2 V, and every loop reports its lowest phase margin over the three levels. The project row internal_loops asks for at least 45 deg on the lowest of them.

## 1 Breaks

Each replica loop is cut at the gate of its shunt, the only point where the whole loop signal passes through one terminal. The class-AB control has no such point, because gate_p and gate_n are also tied through the compensation capacitors, the output devices and the main loop, so it is cut at the source of each class-AB device in turn. The breaks are listed in the following table.

| Loop | Block | Cut | Net |
|---|---|---|---|
| ptop | bias_network | XPSH gate | plift |
| pbot | bias_network | XNSH gate | nshift |
| ntop | bias_network | XPSC gate | pshift |
| nbot | bias_network | XNSD gate | ndrop |
| class_ab_p | output_stage | XM3 source | gate_p |
| class_ab_n | output_stage | XM4 source | gate_n |

Two other cuts were tried on the way at ff_cold. The pbot loop cut at the source of its follower copy XPFB gave 51.1, 55.3 and 51.4 deg against 51.0, 55.2 and 50.6 deg at the shunt gate, with the same 48.7 dB of low-frequency gain, once the bulk was cut with the source (a source cut alone leaves the body on the driving side and read a low-frequency gain of -3.2, a false positive feedback). The ptop loop cut at the source of XPXA read 67 to 71 deg at 10 MHz against 83 deg at 33 MHz at the shunt gate. The 0.5 pF Miller capacitor XPMA still closes the loop around that cut, so that reading is not the loop gain, and the shunt gate is kept.

## 2 Results

The table below lists the lowest phase margin of each loop over the three levels, with its unity-gain frequency in parentheses (deg, MHz).

| Loop | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ptop | 82.0 (25.9) | 82.4 (25.9) | 82.9 (20.4) | 82.5 (33.3) | 74.0 (18.4) |
| pbot | 51.7 (59.5) | 56.8 (51.1) | 53.5 (48.0) | 50.6 (70.9) | 51.7 (55.7) |
| ntop | 60.0 (31.0) | 67.5 (25.6) | 63.6 (23.5) | 56.1 (39.8) | 55.3 (32.4) |
| nbot | 56.0 (93.5) | 53.8 (84.8) | 58.3 (73.7) | 54.8 (113.5) | 63.8 (83.8) |
| class_ab_n | 121.5 (12.6) | 126.5 (10.8) | 146.2 (5.0) | 107.5 (22.8) | 119.2 (13.3) |
| lowest | 51.7 | 53.8 | 53.5 | 50.6 | 51.7 |

The pbot loop, compensated by the 38 fF capacitor XPCC alone, is the lowest at four corners, with 50.6 deg at ff_cold, a little above the hand estimate of 45 to 50 deg. A replica margin still moves by up to 6 deg with the output level. The replica lines also drive the shift chains, whose devices follow the common mode, which is the likely path; it was not examined further.

The class-AB loop is weak. Cut at the source of XM3 its gain stays below 0 dB at every frequency and level (it is -0.04 at low frequency near ground and +0.08 at mid-rail). Cut at the source of XM4 it reaches 0 dB near ground (2.4 dB of low-frequency gain at tt) and, at ff_cold, at mid-rail, with a margin above 100 deg wherever it does, and stays below 0 dB at the other levels. A loop that never reaches 0 dB has no phase margin, so the bench prints instead how far below 0 dB its gain stays wherever the feedback turns regenerative (negative real part), a lower bound of its gain margin. That figure is 7.2 to 9.9 dB for class_ab_p and 5.1 to 8.5 dB for class_ab_n over the five corners, and no project row judges it.

Source: schematic, `signoff sim -j 1 signoff/sample_buffer.toml internal_loops --corner C` at each of the five corners in the working tree of commits 88a1c75 to 7aa4fbe (run folders build/new/il_C); the two other cuts are scratch runs of the same decks with the cut moved.
