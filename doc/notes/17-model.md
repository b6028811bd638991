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
| chain tables (tau, k) | same sweep, gate of each inp chain against inp at 1 kHz and 10 MHz | single pole through both phasors |
| static chain table | slow rail-to-rail drive (DC sweep, 10 mV) | gate voltages against inp |
| in_gap_low, in_gap_high | same drive, summed port currents of the four pairs | range where they hold half their mid-rail value |
| out_gap_low, out_gap_high, offset | same drive | output ends; output minus input at mid-rail |
| C_m, A_0, f_2 | double-injection loop gain at 0.2, 0.6, 1.0, 1.5, 2.0, VDD - 0.6, VDD - 0.2 V | A_0 at 10 Hz, f_1 at 3 dB down, f_2 from the phase at the crossover; medians |
| SR_rise, SR_fall | follower step from 0.5 V to VDD - 0.5 V and back | output slope from 30 % to 70 % |
| C_in, C_bp, C_bn | same large step | least squares of the source current on dv_in/dt and d(v_in - g)/dt |

The transistor step (1.0 V to 2.0 V and back, 1 ns edges, 1 kohm, 2 pF, as benches/step.sp) is not used by the fit and serves only as the reference of model.settle_error_pct.

## 3 Agreement

The table below holds the figures of `signoff sim signoff/sample_buffer.toml model --corner C` for each corner listed, from the extracted input and summing stages and the schematic of the other blocks; the model columns come from the model in Icarus Verilog and Verilator, which agree to the printed digit.

| Corner | Transistor rise / fall (ns) | Model rise / fall (ns) | Error (%) | Model UGB, lowest (MHz) | Bench run time (s) |
|---|---|---|---|---|---|
| tt | 58.62 / 66.97 | 54.13 / 64.76 | 7.65 (rise) | 45.86 | 103 |
| ss_hot | 69.27 / 75.10 | 54.92 / 72.45 | 20.71 (rise) | 35.21 | 119 |
| ff_cold | 53.28 / 60.58 | 42.96 / 55.45 | 19.37 (rise) | 58.10 | 111 |

The locked row model_settling (at most 15 %) holds at tt and is missed at ss_hot and ff_cold, so it stays in signoff/pending; ss_cold and ff_hot were not run. The rising edge is the worst at every corner, and the model settles early there. After the rising step the last millivolts are the N-side chain gate relaxing from its coupled-up level to its soft clip near 2.0 V (0.22 V at tt, 0.36 V at ss_hot), where section 4 leaves no fitted point and the time constant is interpolated from points 0.1 V to 0.2 V of inp away. The transistor gate relaxes there with about 15 to 20 ns at ss_hot, while the model uses about 15 ns, and the 1 mV entry moves with the logarithm of the tail amplitude over that time constant, so a few nanoseconds of time constant make 10 to 15 ns of settling. The falling step agrees within 9 % at every corner run. A time constant taken from a transient of the chain near its clip, instead of the 10 MHz phasor, is the next step.

Each bench run took 103 to 119 s on two ngspice processes, of which 74 to 87 s in ngspice and about 18 s in Icarus Verilog (Verilator builds in about 10 s and runs in 0.2 s).

## 4 Failure met: chain time constants at the soft clip

The first fit took the time constant and share of each chain from the 10 MHz phasor at every point of the sweep. At ss_hot the model settled after the rising step in 45.4 ns against 69.3 ns on the transistors (34 %). The N-side chain table held 32 ns at a gate of 0.34 V and 4 ns at 0.40 V, around the 0.36 V where that gate settles after the rising step.

Cause: near the soft clip of a chain its low-frequency slope approaches its bypass share (0.80 against 0.82 at 2.0 V, ss_hot), so the gate follows inp equally at every frequency, the phasor turns by less than a degree and the single-pole fit divides one small number by another. A time constant of 140 ns and a negative one were fitted at the two points nearest 2.0 V.

Fix: points whose phasor turns by less than 3 deg take their values from their neighbours, and a running median over five points removes a lone point that is still far off. The error at ss_hot fell from 34.5 % to the 20.7 % of section 3, while the error at tt rose from 5.5 % to 7.7 %, because the P-side points near 1.0 V, where the falling step ends, are now interpolated too. The remaining miss is discussed in section 3.

Source: model, schematic and extracted layout as named in each paragraph; the figures before the fix are from `signoff sim` of the model bench at tt and ss_hot at commit 0b7c658; the refits reused those run folders with the changed measure/model_fit.py, ran the model in Verilator only, and the folders were not kept.
