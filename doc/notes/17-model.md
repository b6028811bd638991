# Real-number model

model/sample_buffer.sv is a real-number SystemVerilog model of the buffer in unity-gain feedback, driven through the source resistance of the step bench and loaded by its 2 pF. Its parameters are read at time 0 from the file named by `+params=FILE`, one file a corner, and a missing, unreadable or garbled parameter stops the simulation with `$fatal`. benches/model.py writes the file from transistor runs at the corner that signoff sets. The ports of the model are listed in the following table.

| Port | Type | Function |
|---|---|---|
| vdd | input real | supply, V; the output swing and the input range are held at fixed gaps from it |
| inp | input real | open-circuit voltage of the driving source, V, whose resistance is the parameter source_ohm |
| en | input logic | the state advances only while en is 1; otherwise out holds its last value |
| out | output real | follower output, V |

## 1 Equations

The state advances every 10 ps by forward Euler. The input node v_in sits behind the source resistance R_s and carries the input capacitance C_in and the two bypass capacitors of the inp shift chains. Each chain gate g (P side and N side) follows its static transfer g_s(v_in) through its own time constant tau(g) and takes the share k(g) of every input movement through its bypass capacitor:

    dg/dt    = k(g) dv_in/dt + (g_s(v_in) - g) / tau(g)
    C dv_in/dt = (v_src - v_in) / R_s + C_bp (g_sp - g_p) / tau_p + C_bn (g_sn - g_n) / tau_n
    C        = C_in + C_bp (1 - k_p) + C_bn (1 - k_n)

The charge that a chain takes back through its shift resistor after it leaves its clipped state is therefore drawn from the source, which is the slow tail of the settling after both edges (doc/notes/15-falling-step-tail.md).

The amplifier is a two-pole follower. The input pair drives the Miller capacitance with the total gm at the present common mode, taken from the gm table by linear interpolation, and the second pole follows:

    v_cm      = clip(v_in, in_gap_low, vdd - in_gap_high)
    ds/dt     = clip(gm(v_cm) / C_m (v_cm + v_os - out - s / A_0), -SR_fall, SR_rise)
    dout/dt   = 2 pi f_2 (s - out)

Both s and out are clipped to the output swing, from out_gap_low to vdd - out_gap_high. The unity-gain frequency of the model at each common mode is the crossover of A_0 / ((1 + j f / f_1)(1 + j f / f_2)) with f_1 = gm / (2 pi C_m A_0), and model.ugb_min_mhz is its lowest value over the gm table.

## 2 Parameter fit

Every parameter comes from the run of the model bench itself, on the netlist of the corner (extracted input and summing stages). The following table gives the source of each.

| Parameter | Transistor run | Fit (measure/model_fit.py) |
|---|---|---|
| gm table | gm sweep, 0.2 V to VDD - 0.2 V in 25 mV, port currents at 1 kHz | gm_n + gm_p |
| chain share k | same sweep, gate of each inp chain against inp at 1 kHz and 10 MHz | single pole through both phasors |
| chain time constant tau | chain steps, follower steps from 0.5 V up to VDD/2 - 0.15, + 0.15, + 0.45 and + 0.75 V and back, then from VDD - 0.5 V down to VDD/2 + 0.15, - 0.15, - 0.45 and - 0.75 V and back, 200 ns a level | chain equation solved for tau at every sample, median over 20 mV of gate voltage (section 5) |
| static chain table | slow rail-to-rail drive (DC sweep, 10 mV) | gate voltages against inp |
| in_gap_low, in_gap_high | same drive, summed port currents of the four pairs | range where they hold half their mid-rail value |
| out_gap_low, out_gap_high, offset | same drive | output ends; output minus input at mid-rail |
| C_m, A_0, f_2 | double-injection loop gain at 0.2, 0.6, 1.0, 1.5, 2.0, VDD - 0.6, VDD - 0.2 V | A_0 at 10 Hz, f_1 at 3 dB down, f_2 from the phase at the crossover; medians |
| SR_rise, SR_fall | follower step from 0.5 V to VDD - 0.5 V and back | output slope from 30 % to 70 % |
| C_in, C_bp, C_bn | same large step | least squares of the source current on dv_in/dt and d(v_in - g)/dt |

The transistor step (1.0 V to 2.0 V and back, 1 ns edges, 1 kohm, 2 pF, as benches/step.sp) is not used by the fit and serves only as the reference of model.settle_error_pct.

## 3 Agreement

The table below holds the figures of `signoff sim signoff/sample_buffer.toml model --corner C --out /tmp/work/model/C` at each corner C, from the extracted input and summing stages and the schematic of the bias network, output stage and compensation (nulling resistors of 2.0 kohm). The model columns come from the model in Icarus Verilog and Verilator, which agree to the printed digit. The error is the larger of the two edges.

| Corner | Transistor rise / fall (ns) | Model rise / fall (ns) | Error (%) | Model UGB, lowest (MHz) | Bench run time (s) |
|---|---|---|---|---|---|
| tt | 58.42 / 66.87 | 57.37 / 69.27 | 3.60 (fall) | 45.34 | 137 |
| ss_cold | 56.86 / 58.29 | 57.18 / 59.36 | 1.83 (fall) | 44.93 | 142 |
| ss_hot | 68.98 / 75.01 | 66.55 / 70.42 | 6.12 (fall) | 34.84 | 137 |
| ff_cold | 53.18 / 60.39 | 45.75 / 66.57 | 13.96 (rise) | 57.38 | 141 |
| ff_hot | 54.27 / 56.75 | 51.10 / 54.83 | 5.83 (rise) | 38.78 | 147 |

The locked row model_settling (at most 15 %) holds at all five corners. It is within 5 % at tt and ss_cold and within 6.2 % at ss_hot and ff_hot, and ff_cold agrees worst. At ff_cold the N-side chain gate is coupled 0.62 V above its static level of 0.18 V by the rising step, because that chain sits deeper in its soft clip at 2.0 V than at the other corners. For the first 10 ns its follower is cut off and the gate slews, with an apparent time constant of 27 to 37 ns, while the fit leaves out every sample more than 0.5 V from the static level and the model relaxes there with 15 to 17 ns. The model gate therefore reaches its clip a few nanoseconds early, and the output enters the 1 mV band 7.4 ns before the transistor output. The falling step at ff_cold is 10 % slow. There the P-side table holds 20 to 28 ns between 2.9 and 3.07 V of gate, against 14 to 20 ns for the gate after the 1 V fall, because the P-side chain steps at ff_cold fall by 1.15 to 2.05 V and leave their followers cut off for longer. These local time constants were read from the transistor step for the explanation only and feed no parameter.

Each bench run took 137 to 147 s, with two corners running at a time except ff_hot, of which 105 to 117 s in ngspice on two processes (the chain steps deck adds about 45 s of one process) and about 18 s in Icarus Verilog.

## 4 Failure met: chain time constants at the soft clip

The first fit took the time constant and share of each chain from the 10 MHz phasor at every point of the sweep. At ss_hot the model settled after the rising step in 45.4 ns against 69.3 ns on the transistors (34 %). The N-side chain table held 32 ns at a gate of 0.34 V and 4 ns at 0.40 V, around the 0.36 V where that gate settles after the rising step.

Cause: near the soft clip of a chain its low-frequency slope approaches its bypass share (0.80 against 0.82 at 2.0 V, ss_hot), so the gate follows inp equally at every frequency, the phasor turns by less than a degree and the single-pole fit divides one small number by another. A time constant of 140 ns and a negative one were fitted at the two points nearest 2.0 V.

Fix: points whose phasor turns by less than 3 deg take their values from their neighbours, and a running median over five points removes a lone point that is still far off. The error at ss_hot fell from 34.5 % to 20.7 %, while the error at tt rose from 5.5 % to 7.7 %, because the P-side points near 1.0 V, where the falling step ends, are now interpolated too. The remaining miss was the rising step at ss_hot and ff_cold (20.7 % and 19.4 %), which section 5 removes.

Source: model, schematic and extracted layout as named in each paragraph; the figures before the fix are from `signoff sim` of the model bench at tt and ss_hot at commit 0b7c658; the refits reused those run folders with the changed measure/model_fit.py, ran the model in Verilator only, and the folders were not kept.

## 5 Chain time constants from the chain steps

The 10 MHz phasor turns by only 2 to 5 deg over the linear range of each chain as well, because its low-frequency slope (0.87 to 0.98 at tt) lies close to its bypass share (0.75 to 0.86), so its time constant is poorly conditioned wherever a step moves the gate. The time constant is therefore taken from the chain steps deck of section 2. At every sample the chain equation of section 1 is solved for tau with the static gate level g_s(v_in) of the rail-to-rail drive and the share k of the phasor fit:

    tau = (g_s(v_in) - g) / (dg/dt - k dv_in/dt)

Samples closer than 10 mV to the static level, samples at which the bypass term is more than half the relaxation, and samples more than 0.5 V from the static level are left out. The medians over 20 mV bins of gate voltage, with at least three samples each, replace the time constant of the phasor table over their range and add rows beyond it. The end levels of the chain steps are fixed from mid-rail at every supply and are not those of the transistor step.

The attempts are listed in the following table. Attempts 1 and 4 are bench runs at every corner with the present netlists, attempt 1 at commit 03139c9 in run folders /tmp/work/model/attempt1/C and attempt 4 in /tmp/work/model/C, none of them committed. Attempts 2 and 3 were refits of the tt, ss_hot and ff_cold run folders of the previous version of this note (nulling resistors of 2.2 kohm), with the chain steps run separately in ngspice on their netlists and the model in Verilator only, and those folders were not kept. The errors of attempts 2 and 3 are against the transistor steps of those runs (58.62 / 66.97 ns at tt, 69.27 / 75.10 ns at ss_hot, 53.28 / 60.58 ns at ff_cold).

| Attempt | Samples | tt (%) | ss_cold (%) | ss_hot (%) | ff_cold (%) | ff_hot (%) |
|---|---|---|---|---|---|---|
| 1 | all, steps from 0.5 V and VDD - 0.5 V | 5.39 / 11.86 | 3.34 / 27.57 | 1.16 / 2.85 | 8.89 / 15.24 | 5.41 / 1.87 |
| 2 | all, steps of 1 V to the same end levels | 4.2 / 12.1 | not run | 2.4 / 7.1 | not run | not run |
| 3 | within 0.3 V of the static level | 4.9 / 6.2 | not run | 5.3 / 10.6 | 20.4 / 7.9 | not run |
| 4 | within 0.5 V of the static level | 1.80 / 3.60 | 0.56 / 1.83 | 3.52 / 6.12 | 13.96 / 10.23 | 5.83 / 3.38 |

Each entry gives the rise and fall errors. Attempt 1 made the falling step too slow at tt and at both cold corners, because the P-side gate relaxes from far below its static level in the chain steps and its follower is cut off for longer than after a 1 V step. Steps of 1 V (attempt 2) did not change this at tt. A limit of 0.3 V, near the 15 uA follower bias across the 20 kohm shift resistor, left too little of the N-side relaxation at ff_cold (attempt 3). A time constant of the form tau(g) + |g_s - g| / r with one relaxation rate r per chain was also fitted by least squares on the chain steps of the earlier ff_cold folder and gave negative time constants on the P side, so it was not used in the model. Attempt 4 is the fit of section 2.

Source: model, extracted input and summing stages and schematic elsewhere, as stated for each attempt.
