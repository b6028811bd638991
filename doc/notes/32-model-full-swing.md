# Model full-swing settling

The model bench (benches/model.py) judges the real-number model on the full swing of benches/swing.sp as well as on the 1 V step. Its deck swing runs the transistors through $SIGNOFF_NETLIST with the stimulus of that bench (0.2 V <-> VDD - 0.2 V, 1 ns edges, 500 ns a level, two edges each way, 1 kohm, 2 pF) and with its static reference, a DC sweep at both levels ahead of the transient. model/tb_swing.sv applies the same stimulus to the model in Icarus Verilog and Verilator after a hold of 1 us at VDD - 0.2 V. The model's static output is its own output at the end of that hold and at the end of the first 1.5 us of the swing, which sits at 0.2 V. The testbench writes a row whenever its input or its output moves, strobed at the end of the time step, and one row ahead of each edge.

Both records are measured by the settling of measure/swing.py (record_settling, the worse of two edges each way, 1 mV against the static output). The figure swing_error_pct is the largest magnitude of (model - transistor) / transistor over both edges and both simulators, and the bench prints both settlings of each edge and simulator as comments. Row model_swing_error holds it at most 15 %, and the design aim is 5 %. The deck of the model bench reads the same settling as the swing bench, 83.98 / 75.04 ns at ss_cold against 83.984 / 75.043 ns (`signoff sim signoff/sample_buffer.toml swing --corner ss_cold --at ibias=1e-05`, circuit of commit 9746238).

## 1 Results

The following table gives the figures of `signoff sim signoff/sample_buffer.toml model --corner C --out /tmp/swing16/final/C` at commit 1477263, one corner at a time. The transistor side simulates the extracted input and summing stages and the other four blocks from their schematics. The full-swing error is that of the worse edge, and the 1 V step error is the row model_settling.

| Corner | Transistor rise / fall (ns) | Model in Icarus, rise / fall (ns) | Model in Verilator, rise / fall (ns) | Full-swing error (%) | 1 V step error (%) |
|---|---|---|---|---|---|
| tt | 70.64 / 63.18 | 69.48 / 62.55 | 69.48 / 62.55 | 1.65 (rise) | 8.55 |
| ss_cold | 83.98 / 75.04 | 82.44 / 76.32 | 82.44 / 76.32 | 1.84 (rise) | 4.15 |
| ss_hot | 81.77 / 72.02 | 82.13 / 71.39 | 82.13 / 71.39 | 0.89 (fall) | 1.40 |
| ff_cold | 59.55 / 54.07 | 56.00 / 53.72 | 56.00 / 53.72 | 5.97 (rise) | 11.42 |
| ff_hot | 51.41 / 45.52 | 49.51 / 46.32 | 49.51 / 46.32 | 3.69 (rise) | 13.54 |

The model's 1 V step settles in 25.35 to 39.80 ns rising and 27.35 to 41.71 ns falling, the same figures as in the model bench runs on the circuit of commit 6ecb129 of section 3, because over 1.0 to 2.0 V the auxiliary pairs carry almost none of the gm (doc/notes/17-model.md section 6). The aim of 5 % is missed at ff_cold by one point, where the model's tail after the rising slew decays a little faster than the transistors'.

The following table gives the run time of the bench at tt, printed by the bench itself and measured around `signoff sim`. The earlier figure is from `signoff sim signoff/sample_buffer.toml model --corner tt` in an export of commit 9746238 with the same drawn blocks, run just after the five runs above.

| Commit | Bench in all (s) | In ngspice (s) | Wall time of signoff sim (s) |
|---|---|---|---|
| 9746238 | 239 | 179 | 242 |
| 1477263 | 351 | 224 | 354 |

The other corners took 345 to 360 s of wall time at 1477263. The time added is the deck swing (43 to 56 s of one ngspice process in scratch runs), one more AC point at each level of the gm sweep and the model's full swing, of which Icarus at its fixed 10 ps step takes about 68 s, with Verilator beside it.

## 2 Failure met: the rising swing held at the upper rail

With the parameters that the model bench fitted on the circuit of commit 6ecb129, the model's rising full swing went to 3.30 V with the input at 3.10 V and stayed there for about 300 ns. It never settled within its 500 ns segment at tt, ss_cold and ff_cold and settled in 333.5 ns at ss_hot (attempt 0 of section 3).

Cause: the model's state along the rising edge at tt showed gate_nb at 1.66 V 27 ns after the edge, 0.52 V above its static level of 1.14 V, and gate_na 0.14 V below the static level of the railed output. The lag of the auxiliary N pair, 0.65 V, drove 245 uA into the Miller node against the 151 uA with which the main pairs pulled back on 0.2 V of error, so the Miller node stayed at its clip. Two parts of the chain equation made that lag. The share k(g) was looked up at the gate itself, so it grew as the clipped gate rose, and gate_nb had taken 0.65 V of the edge when the input had reached only 1.76 V. In the transistors the follower stays cut off until the input passes the knee of the static transfer, and gate_nb had risen by only 0.27 V when inp reached 1.83 V and took most of the edge above that (tt, scratch copy of deck swing with the chain nodes saved). The time constants above a gate of 1.0 V, 100 to 770 ns, came from chain-step samples in which the gate returned from the common shift of the chain lines rather than through its own R (C_bp + C_g). After the rising swing ndrop falls from 1.06 V to 0.93 V and recovers over about 400 ns at tt, and it moves both N gates up together by up to 0.48 V (doc/notes/22-full-swing-settling.md section 5).

Fix: the share is taken at the static point of the present input, and the time constant is fitted from the difference of the two chains of a side, in chain steps that start from the swing levels. Section 3 gives the attempts and section 4 the fit.

## 3 Attempts

Every attempt is a refit of copies of the model bench folders of `signoff sim signoff/sample_buffer.toml model --corner C` on the circuit of commit 6ecb129 (extracted input and summing stages), with the model in Verilator only. For attempts 3 to 5 the chain steps, with both chains of each side saved, and for attempt 5 the gm sweep at 100 MHz were run again in ngspice on the netlists of those folders. The transistor full swing is that of `signoff sim signoff/sample_buffer.toml swing --corner C --at ibias=1e-05` on the same circuit at commit 9746238, and at tt that of the 10 uA swing run of `make ibias` in the main tree. The folders are not kept. The following table gives the rise and fall errors in percent, model minus transistor.

| Attempt | Change | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 0 | fit of commit 6ecb129 | +607 / -30 | +495 / -25 | +308 / -22 | +739 / -31 | -1.9 / -11.1 |
| 1 | time constants of the 10 MHz phasor fit alone | -26.5 / -26.4 | -20.8 / -22.5 | -21.2 / -22.9 | -27.9 / -26.9 | -7.1 / -14.4 |
| 2 | 1, share of the static point of the input | -20.0 / -25.1 | -18.3 / -21.6 | -17.6 / -21.6 | -19.9 / -25.6 | -13.1 / -13.7 |
| 3 | 2, time constants from the difference of both chains, steps from 0.5 V and VDD - 0.5 V | -19.2 / -24.5 | -17.2 / -20.8 | -17.2 / -21.3 | -19.0 / -25.2 | -11.5 / -13.9 |
| 4 | 3, steps from 0.2 V and VDD - 0.2 V | +2.4 / +1.1 | -1.9 / +2.0 | -0.1 / -1.1 | -2.8 / +2.1 | +9.1 / +14.2 |
| 5 | 4, share read at 100 MHz (kept) | -1.7 / -1.0 | -1.8 / +1.7 | +0.4 / -0.9 | -6.0 / -0.6 | -3.7 / +1.8 |

Attempt 1 settles at every corner but 7 to 28 % early. The phasor fit gives 10.1 ns on the N side and 6.5 ns on the P side at tt, while the difference of the transistors' N gates decays with about 11 ns after the rising swing and that of the P gates with about 9 ns after the falling one. The model's own tail decays faster still than its time constant, because the a-side gate moves with the output as the output settles.

Attempt 2 keeps almost all of a clipped chain's gate at its clip until the input passes the knee, as the transistors do. Attempt 3 measures the time constants where the chain steps hold, and those steps hold no level at which the swing ends (at tt the N gate sits at 1.14 V at 3.1 V against 0.86 V at 2.8 V, and the P gate at 2.18 V at 0.2 V against 2.47 V at 0.5 V), so the ends of the swing kept the phasor values. Attempt 4 starts the steps from the swing levels. Its last rising step goes on to VDD - 0.2 V instead of back to 0.2 V, so that no fit deck holds an edge between the two levels. A fixed 20 mV grid of levels first split the samples of the hold at 2.8 V at ss_cold into 11.4 ns and 16.0 ns and read -14.2 % on the rising edge, so the samples are grouped where their level jumps by more than 20 mV.

Attempt 4 missed the aim at ff_hot. There the N chain's knee spans a static gate of 0.29 to 0.47 V (input 2.3 to 2.9 V), where the 10 MHz fit gave a share of 0.10 to 0.18 against a real part of 0.18 to 0.47 of the gate's transfer at 100 MHz, because the slope lies close to the share and the single-pole fit divides one small number by another (doc/notes/17-model.md section 4). The model's b-side gate landed about 120 mV under its static level after the edge, against about 30 mV in the transistors, and the lag of the auxiliary N pair at the end of the slew reached 74 mV against 28 mV. Attempt 5 reads the share as that real part, with the 100 MHz point well above every chain pole, and the lag then peaks at 36 mV.

## 4 Chain time constants from the difference of both chains

The chain steps save both chains of each side. Subtracting the chain equation of the a-side gate (input out) from that of the b-side gate (input v_in), with one time constant for both, gives

    tau = ((g_s(v_in) - g_s(out)) - (g_b - g_a)) / (d(g_b - g_a)/dt - k_b dv_in/dt + k_a dout/dt)

with each share k taken at the static gate of its input. The shift that the kicked chain lines put on both gates cancels. measure/model_fit.py (relaxation) solves it at every sample at which both inputs move by less than 5 mV/ns and the difference lies between 5 mV and 0.5 V from its static value. The samples gather at the levels that the steps hold, and their medians at each level of the mean static gate of the two inputs replace the time constant of the phasor fit over their range, as before. At tt the fit gives 13.9 ns on the N side at a static gate of 1.15 V and 11.0 ns on the P side at 2.17 V, against the 10.1 ns and 6.5 ns of the phasor fit there.

## 5 What the model leaves out

In the first 3 ns of every full-swing edge the slew boost moves the transistors' output by 1.3 to 2.1 V, after which the output falls back by 0.2 to 0.33 V and then ramps at 55 to 65 V/us (tt and ff_hot). The model's boost acts on the Miller node, so its output ramps on without the fall-back and shapes the end of the slew differently. On the rising edge at tt it overshoots by 34 mV at 28 ns against 20 mV at 35 ns. The tail after the overshoot, set by the chain time constants, brings the settling within the figures of section 1. The model also gives each chain one time constant, which the fit takes from where the steps hold, and it does not saturate the auxiliary pairs apart from the main pairs.

## 6 On the event-driven model

The fit of section 4 was merged with the event-driven model of doc/notes/30-model-speed.md at commit 9702dfb. The following table gives `signoff sim signoff/sample_buffer.toml model --corner C` at that commit, with the transistor side on the extracted input and summing stages. Icarus Verilog and Verilator print the same figures.

| Corner | Transistor rise / fall (ns) | Model rise / fall (ns) | Full-swing error (%) | 1 V step error (%) | Bench in all (s) |
|---|---|---|---|---|---|
| tt | 70.64 / 63.18 | 69.83 / 62.82 | 1.15 | 8.49 | 347 |
| ss_cold | 83.98 / 75.04 | 82.81 / 76.59 | 2.07 | 4.22 | 339 |
| ss_hot | 81.77 / 72.02 | 82.43 / 71.67 | 0.81 | 1.38 | 329 |
| ff_cold | 59.55 / 54.07 | 56.33 / 53.96 | 5.41 | 11.38 | 356 |
| ff_hot | 51.41 / 45.52 | 49.85 / 46.64 | 3.04 | 13.62 | 354 |

The aim of 5 % on the full swing is missed at ff_cold (5.41 %, rising edge), and the aim of 5 % on the 1 V step at tt, ff_cold and ff_hot. The five runs ran side by side on 8 cores, with three ngspice decks at a time in each. At commit 7dcb0bb the gm sweep of the bench takes its 1 kHz, 10 MHz and 100 MHz points from one ac sweep a level instead of three, because every ac analysis solves its own operating point first. Run alone on the deck of the tt run above, it wrote the same gm.dat to the last digit in 79 s of CPU against 157 s.
