# Kick of the master bias lines

nbias and pbias set every tail, sink and source of the buffer, and every full-swing edge kicked them. The swing bench on the schematic of the circuit of doc/notes/22 (attempt 11, without decoupling) read 25 to 30 mV on nbias (rising edges) and 33 to 43 mV on pbias (falling edges, ff_hot worst), decaying with 10 to 15 ns. In the extracted input stage of b53e41d the trunks add more: inp couples 24.9 fF into nbias and nbias 28.3 fF into pbias, and a probe at ff_cold moved nbias by 81 mV on a 3.2 V edge.

## 1 Cause

The lines are high-impedance gate lines (the 10 uA reference diodes, about 10 kohm) with 1 to 2 pF of gates on them. The tail drains tail_mn, tail_an, tail_mp and tail_ap follow the input common mode, so a 1 ns input edge moves them by about 2 V at once and injects their gate-drain overlap charge into the line. A scratch copy in which the four tails took their gates from ideal sources at the operating-point values of nbias and pbias read 7.2 mV and 10.0 mV at ff_hot in place of 30 and 43 mV, so the tails carry about three quarters of the kick. The rest comes from the chain devices whose drains follow the input (XIFPA/B, XIFNA/B, XSCPA/B, XSCNA/B). Since the edge is much faster than the lines' own time constant, the peak is the injected charge over the line capacitance, whatever the line impedance.

## 2 Attempts

Each attempt adds cap_cmim capacitors from nbias to vss and from pbias to vdd in scratch copies of the schematic run folders of the swing and startup benches (`signoff sim ... --schematic`, circuit of doc/notes/22 attempt 11). The following table lists the worst kick over the corners run and the slowest start-up.

| Attempt | Decoupling | Kick (mV) | Start-up (us) |
|---|---|---|---|
| none | | 43.5 (ff_hot) | 0.70 (ff_cold) |
| 1 | 4 pF each | 13.2 (ff_hot) | not run |
| 2 | 8 pF each | 7.8 (ff_hot) | 1.84 (ss_hot) |
| 3 | 6 pF on nbias, 8 pF on pbias, pbias reference diode and its nbias copy at two units (20 uA) | 7.6 (ff_hot) | 1.32 (ff_cold) |

Attempt 2 holds the kick but leaves only 0.16 us of the 2 us start-up limit, because at enable the reference current alone charges the capacitors. Attempt 3 gives the pbias line twice the current, which costs 10 uA of supply, and is kept: the start-up stays 0.7 us within its limit. The settling of the swing does not suffer (91.6 ns falling at ss_cold against 93.9 ns without decoupling). The trunks of the drawn input stage were ordered so that no input trunk runs beside a bias trunk; the extracted couplings are given in section 3.

## 3 Extracted couplings

The trunk band of layout/input_stage.py now runs, from bottom to top, vss, nbias, nshift and ndrop, ptop and ntop, pbot and nbot, a vss shield, the a-side nets (sum_pa, sum_na, follow_pa and follow_na, gate_pa and gate_na), inn, inp, the b-side nets in mirror order, a vdd shield, plift and pshift, pbias and vdd. Nets that share a row are split at the resistor array. The couplings of the extracted input stage before (commit b53e41d) and after (commit 25a4e80, `signoff run signoff/input_stage.toml`) are listed in the following table.

| Coupling or total | Before (fF) | After (fF) |
|---|---|---|
| inp to nbias / pbias / plift | 24.87 / 1.46 / 1.65 | 0.70 / 0.32 / 0.31 |
| inn to nbias / pbias / plift | 4.56 / 1.75 / 1.56 | 0.30 / 0.38 / 0.28 |
| nbias to pbias | 28.33 | 0.00 |
| sum_pa / sum_pb total | 32.8 / 33.8 | 47.0 / 48.2 |
| sum_na / sum_nb total | 45.8 / 37.2 | 52.1 / 51.0 |
| gate_pa / gate_pb total | 50.1 / 45.1 | 61.3 / 60.6 |
| gate_na / gate_nb total | 56.4 / 56.0 | 69.6 / 69.6 |
| follow_pa / follow_pb total | 53.5 / 52.2 | 71.2 / 71.2 |
| sum_pb to sum_na / sum_pa to sum_nb | 5.24 / 0.00 | 0.13 / 0.00 |
| gate_pa to sum_nb / gate_pb to sum_na | 3.22 / 0.19 | 0.52 / 0.42 |

The twins now differ by at most 2.5 %. The totals rose because the shields and the equal trunk lengths add wire, and the block grew from 218.5 x 79.9 um to 229.5 x 77.1 um, with 1170 fF of wiring against 1032 fF. With the decoupling of section 2 the extracted swing bench reads a kick of at most 6.5 mV (README section 2).

## 4 Other output lines of the bias network

The bias_kick row watches nbias and pbias only, while every output line of bias_network feeds gates whose drains or sources follow the input. The swing run at ss_cold (`signoff sim signoff/sample_buffer.toml swing --corner ss_cold --schematic` at commit 09bd4cb) was copied, every output line was saved in the copy, and ngspice was run on it directly. The settling read the same as in the run itself (89.06 ns rising, 98.56 ns falling). The following table gives the largest excursion of each line from its level before the edge and the time from the edge until the line stays within 1 mV of its level at the end of the 500 ns hold. The two edges of each direction agree within 0.3 mV and 1.5 ns, and the worse of the two is given.

| Line | Rising edge, excursion (mV) | Rising edge, recovery (ns) | Falling edge, excursion (mV) | Falling edge, recovery (ns) |
|---|---|---|---|---|
| nbias | +4.4 | 147 | -4.2 | 163 |
| pbias | +3.4 | 206 | -4.9 | 223 |
| psum | -4.5 | 235 | +5.3 | 253 |
| ncasc | -99.8 | 288 | +174.2 | 304 |
| pcasc | -71.8 | 244 | -46.2 | 262 |
| nab | -55.9 | 205 | -26.1 | 222 |
| pab | -53.1 | 203 | -45.1 | 222 |
| nshift | +18.5 | 123 | -17.5 | 119 |
| pshift | +22.8 | 194 | -11.2 | 113 |
| plift | +29.8 | 79 | -32.2 | 90 |
| ndrop | +62.9 | 182 | -16.0 | 68 |
| ptop | -113.9 | 141 | +118.5 | 141 |
| pbot | -50.8 | 227 | +52.6 | 244 |
| ntop | -35.7 | 192 | +16.7 | 190 |
| nbot | +173.7 | 205 | +61.7 | 101 |
| ndeg | +28.1 | 156 | -4.6 | 61 |

nbias, pbias and psum are the quiet lines, within 5.3 mV. Their recovery times are long because they drift back by a few millivolts over some 100 ns, not because they are kicked far. Every other line moves by 11 mV or more. The replica nodes ptop and nbot and the cascode line ncasc move most, and the chain lines plift, ndrop, nshift and pshift move by 11 to 63 mV and take 68 to 194 ns to return within 1 mV.

The chain lines set both chains of a side at once, so their kick shifts both auxiliary gates of that side together. In a second copy of the run folder plift, ndrop, nshift and pshift were held by ideal sources at their operating-point values (1.96267, 0.97640, 0.83889 and 2.01781 V). The settling moved from 89.06 to 90.74 ns rising and from 98.56 to 98.53 ns falling, and the difference of the two P-side gates on the falling edge was the same in both runs (31 mV at 60 ns, 2.0 mV at 80 ns). The disturbance is therefore common to both auxiliary gates and moves the settling by at most 1.7 ns. It does move the switch-over after every edge: with the lines free, both N-side gates stand 135 to 140 mV above their final level 60 ns after a rising edge and 94 mV at 100 ns, against under 5 mV with the lines held, and they come within 4 mV only after about 200 ns. No row judges this. The split into a common shift and a differential lag is described in doc/notes/22, section 5.

Source: the schematic runs named above, the extracted runs of section 3, and the two ss_cold swing runs of section 4 (schematic, commit 09bd4cb).
