# Real-number model

model/sample_buffer.sv is a real-number SystemVerilog model of the buffer in unity-gain feedback, driven through the source resistance of the step bench and loaded by its 2 pF. Its parameters are read at time 0 from the file named by `+params=FILE`, one file a corner, and a missing, unreadable or garbled parameter stops the simulation with `$fatal`. benches/model.py writes the file from transistor runs at the corner that signoff sets. The ports of the model are listed in the following table.

| Port | Type | Function |
|---|---|---|
| vdd | input real | supply, V; the output swing and the input range are held at fixed gaps from it |
| inp | input real | open-circuit voltage of the driving source, V, whose resistance is the parameter source_ohm |
| en | input logic | the state advances only while en is 1; otherwise out holds its last value |
| out | output real | follower output, V |

## 1 Equations

The state advances on events, in steps of varying length, and the model sleeps once it has settled (doc/notes/30-model-speed.md). The input node v_in sits behind the source resistance R_s. The bypass capacitors of the shift chains hang on the follower sources, so the input pin carries none of their current. Its capacitance C_in(v_d) depends on the differential input v_d = v_in - out, because the gate of the off device of a steered pair faces a tail node that follows the other input. That part of the capacitance lies between inp and out. Its share at balance is already inside the measured loop gain, so only its change from balance is charged against the output:

    C_in(v_d) dv_in/dt = (v_src - v_in) / R_s + (C_in(v_d) - C_in(0)) dout/dt

Each chain gate g follows the static transfer g_s(v) of the voltage v on its follower's gate through its own time constant tau(g). It takes a share k of every movement of v through the source follower and the divider of the bypass capacitance C_bp with the auxiliary gate load C_g, about the follower gain times C_bp / (C_bp + C_g). The share is that of the static point of the present input, k(g_s(v)), because the follower conducts or is cut off by its input and not by the gate. A clipped chain therefore takes almost none of an edge until its input passes the knee of the static transfer (doc/notes/32-model-full-swing.md):

    dg/dt = k(g_s(v)) dv/dt + (g_s(v) - g) / tau(g)

The b-side chains (gate_pb, gate_nb) follow v = v_in and the a-side chains (gate_pa, gate_na) follow v = out. The four chains are alike, so both sides use the same tables.

The amplifier is an integrator into the Miller capacitance followed by a pole pair. The main pairs see the pins, and the auxiliary pairs see their chain gates, whose lag behind the static transfer differs between the two sides of a pair while the chains recover. The drive current is

    v_cm      = clip(v_in, in_gap_low, vdd - in_gap_high)
    lag_x     = (g_xb - g_sx(v_in)) - (g_xa - g_sx(out)),  x = p, n
    i         = gm(v_cm) (v_cm + v_os - out - s / A_0) + G_p(v_cm) lag_p + G_n(v_cm) lag_n

with gm from the gm table and G_p, G_n the gm at the auxiliary gates, both by linear interpolation. The N pairs steer to the higher of inp and inn and the P pairs to the lower, each with the tail current it has at that gate. The tail node of the conducting device follows its gate and takes its tail capacitance C_t with it. On a falling edge the bottom cascode of side b turns off once the P pairs push more current than the mirror returns, so the summing stage passes at most the fold limit I_fold. The drive saturates smoothly at these currents:

    I_up      = I_N(v_in) + I_P(out) + C_t d(v_in - out)/dt
    I_down    = min(I_P(v_in) + I_N(out) - C_t d(v_in - out)/dt, I_fold)
    C_m ds/dt = I_up tanh(i / I_up) for i > 0, I_down tanh(i / I_down) otherwise

The output follows s through the pole pair at the present common mode, with f_p and Q interpolated between the seven loop levels:

    d2out/dt2 = (2 pi f_p)^2 (s - out) - (2 pi f_p / Q) dout/dt

Both s and out are clipped to the output swing, from out_gap_low to vdd - out_gap_high. model.ugb_min_mhz is measured on the model from small steps at the levels of the gm table (doc/notes/31-model-bandwidth.md).

## 2 Parameter fit

Every parameter comes from the run of the model bench itself, on the netlist of the corner. The following table gives the source of each.

| Parameter | Transistor run | Fit (measure/model_fit.py) |
|---|---|---|
| gm table | gm sweep, 0.2 V to VDD - 0.2 V in 25 mV, port currents at 1 kHz | gm_n + gm_p |
| auxiliary gate gm G_p, G_n | same sweep, port gm and slope of each inp chain at 1 kHz | port gm less the straight-line share of the main pair (measure/gm.py), divided by the chain slope, from the pair's own end of the sweep to where it falls below 2 % of its gm there |
| chain share k | same sweep, gate of each inp chain against inp at 100 MHz | real part |
| chain time constant tau | chain steps, follower steps from 0.2 V up to VDD/2 - 0.15, + 0.15, + 0.45 and + 0.75 V and back, the last on to VDD - 0.2 V, then down to VDD/2 + 0.15, - 0.15, - 0.45 and - 0.75 V and back, 200 ns a level, both chains of each side | difference of the chain equations of the two chains of a side solved for tau at every sample while both inputs move by less than 5 mV/ns, median at each held level of the static gate (doc/notes/32); elsewhere the single pole through the phasors at 1 kHz and 10 MHz of the sweep |
| static chain table | slow rail-to-rail drive (DC sweep, 10 mV) | gate voltages against inp |
| tail currents I_N, I_P | same drive, summed port currents of the N pairs and of the P pairs | as measured |
| in_gap_low, in_gap_high | same drive, sum of both | range where it holds half its mid-rail value |
| out_gap_low, out_gap_high, offset | same drive | output ends, output minus input at mid-rail |
| C_m, A_0 | double-injection loop gain at 0.2, 0.6, 1.0, 1.5, 2.0, VDD - 0.6, VDD - 0.2 V | A_0 at 10 Hz, f_1 at 3 dB down, medians |
| pole pair f_p, Q | same loop gains | least squares of the quadratic left after the dominant pole, where the loop gain lies between 0.5 and 4, at each level |
| C_in(v_d) | open loop at mid-rail, inp and inn at VDD/2 + v_d/2 and VDD/2 - v_d/2, v_d from -1 V to 1 V in 50 mV | imaginary part of the input admittance at 1 MHz |
| C_t | follower step from 0.5 V to VDD - 0.5 V | mean of I_N(v_in) + I_P(out) from 30 % to 70 % of the ramp divided by its slope, less C_m |
| I_fold | same step, back | C_m times the output slope from 30 % to 70 % |

The transistor step (1.0 V to 2.0 V and back, 1 ns edges, 1 kohm, 2 pF, as benches/step.sp) is not used by the fit and serves only as the reference of model.settle_error_pct. The model testbench ends each settling segment where the next edge starts, as measure/step.py does. In the same way the transistor full swing (deck swing, the stimulus and the DC sweep at both levels of benches/swing.sp) serves only as the reference of model.swing_error_pct, and no fit deck holds an edge between its two levels.

## 3 Agreement

The table below holds the figures of `signoff sim signoff/sample_buffer.toml model --schematic --corner C --out /tmp/wt-model-scratch/r2/C` at each corner C, from the schematic of all five blocks. They were run on a working tree that differs from commit 43763cc only in the order and wording of docstrings in measure/model_fit.py. The model columns come from the model in Icarus Verilog and Verilator, which agree to the printed digit. The error is the larger of the two edges.

| Corner | Transistor rise / fall (ns) | Model rise / fall (ns) | Error (%) | Model UGB, lowest (MHz) | Bench run time (s) |
|---|---|---|---|---|---|
| tt | 28.14 / 30.79 | 27.13 / 28.72 | 6.72 (fall) | 51.36 | 138 |
| ss_cold | 33.91 / 34.60 | 33.86 / 35.46 | 2.49 (fall) | 51.49 | 149 |
| ss_hot | 35.28 / 36.70 | 32.78 / 34.72 | 7.08 (rise) | 38.26 | 123 |
| ff_cold | 23.29 / 28.79 | 23.22 / 24.61 | 14.51 (fall) | 67.84 | 142 |
| ff_hot | 26.10 / 26.51 | 26.35 / 27.65 | 4.30 (fall) | 41.62 | 145 |

The locked row model_settling (at most 15 %) holds at all five corners, but at ff_cold only by 0.5 points, and the aim of 10 % is missed there. The falling step at ff_cold rings through a lobe of 1.13 mV at 28 ns, which is what sets its 28.79 ns, while the model's lobe at that time is 0.64 mV and the model stays inside the 1 mV band from 24.61 ns on. Much of the remaining difference at the slow end of the falls comes from the bottom-cascode gate line ncasc. The falling edge turns off the side-b bottom cascode, its source jumps by about 0.8 V, and the line is kicked by 140 mV and then by -40 to -50 mV at the end of the slew, from which it recovers with a time constant near 10 ns. On a scratch copy of the step deck of section 6 with 20 pF added from ncasc to ground the transistor settles in 27.82 / 27.90 ns at tt, 22.98 / 23.18 ns at ff_cold and 34.69 / 35.93 ns at ss_hot, and the ff_cold lobe falls to 0.92 mV. The model describes no bias line, and against those three figures its error would be at most 6.2 % (ff_cold, fall).

With the Miller capacitors at 1.1 pF (commit 7b04793, doc/notes/16-phase-margin.md) and the extracted input and summing stages, `signoff run signoff/sample_buffer.toml` at commit 6e3b880 reads errors of 9.70 % at tt, 2.19 % at ss_cold, 0.53 % at ss_hot, 11.55 % at ff_cold and 4.93 % at ff_hot, and a lowest model bandwidth of 35.0 MHz (ss_hot); doc/datasheet.md section 8 lists that run corner by corner. A pole-pair fit with a quadratic term that is not positive, as at VDD - 0.6 V at ff_hot with every bias current halved, is held at Q = 0.25 with the measured first-order lag (measure/model_fit.py, Q_FLOOR), because the model then has no curvature to reproduce and a larger spread of its two real poles would have put the far pole beyond the 10 ps step of the model at the time.

With the reference diode doubled (tests/faults/reference_width.patch applied with `patch -p1` to a scratch copy of commit 43763cc, model bench at ss_hot on the schematic) every bias current halves, and the transistor step settles in 52.29 / 51.41 ns and the model in 50.51 / 54.64 ns (6.29 %). The model row model_settle_fall (at most 100 ns) therefore no longer catches that fault, because the transistor step itself now settles well inside 100 ns. The fault is now caught by the model's lowest bandwidth, row model_ugb_min (doc/notes/18-circuit-faults.md, section 3).

Each bench run took 123 to 149 s, one corner at a time, of which 63 to 82 s in ngspice on two processes (the input-capacitance deck adds about 46 s of one process after the other decks) and about 56 s in Icarus Verilog.

## 4 Failure met: chain time constants at the soft clip

Sections 4 and 5 were met with the bypass capacitors on the input pins (20 kohm shift resistors, 15 uA followers). The chain fit they describe was kept until the full-swing work of doc/notes/32-model-full-swing.md, which takes the time constant from the difference of both chains of a side and the share at 100 MHz.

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

## 6 Rework for the bypass on the follower sources

Commits 8fa0b7a and adb410f moved the bypass capacitors from the input pins to the follower sources (0.5 pF on the P side, 0.6 pF on the N side, 16 kohm shift resistors, 30 uA followers) and decoupled nbias and pbias. The transistor step then settled in 23 to 37 ns. The model of the previous sections missed by 26.1 % at tt, and at the other corners its fit of the bypass capacitances from the source current returned negative values or a model that never settled. The attempts are listed in the following table. Attempt 0 is `signoff sim` of the model bench at adb410f. Attempts 1 to 7 are refits of copies of those run folders, with the rail-to-rail drive deck run again in ngspice to split the tail currents (and the input-capacitance deck of section 2 for attempt 7), and with the model in Verilator only. Each entry gives the rise and fall errors, model minus transistor, against the transistor steps of the table in section 3.

| Attempt | Change | tt (%) | ss_cold (%) | ss_hot (%) | ff_cold (%) | ff_hot (%) |
|---|---|---|---|---|---|---|
| 0 | as at adb410f | +19.0 / +26.1 | never settles | fit stopped | fit stopped | fit stopped |
| 1 | bypass terms set to 0, segment end at the next edge | -14.7 / -13.2 | not run | not run | not run | not run |
| 2 | slew limits from the tail currents of the steered pairs, input capacitance by least squares alone | +4.8 / -2.4 | -25.2 / -24.2 | -3.4 / -6.0 | +8.9 / -10.1 | +24.9 / +10.1 |
| 3 | as 2, tail capacitance charged by d(v_in - out)/dt | +0.6 / -4.0 | -27.9 / -25.2 | -6.4 / -7.2 | +3.6 / -11.7 | +19.6 / +7.7 |
| 4 | as 3, pole pair per level in place of one second pole | +13.3 / +7.6 | +16.2 / +18.7 | +2.5 / +2.4 | +20.8 / +3.3 | +7.7 / +11.2 |
| 5 | as 4, tanh saturation in place of the hard clip | -3.4 / -7.3 | -0.6 / +1.6 | -6.7 / -6.1 | -0.3 / -14.8 | +1.4 / +4.7 |
| 6 | as 5, auxiliary pairs on the lag of four chains | -3.6 / -7.5 | -0.4 / +2.4 | -6.8 / -6.1 | -0.8 / -15.2 | +0.6 / +3.7 |
| 7 | as 6, input capacitance over differential input | -3.6 / -6.7 | -0.2 / +2.5 | -7.1 / -5.4 | -0.3 / -14.5 | +1.0 / +4.3 |

Without the bypass terms (attempt 1) the model slewed at the rate of the large step (77 V/us at tt), while the 1 V step slews at 52 V/us. The large step ends at VDD - 0.5 V, where the auxiliary N pair adds its tail, so a single slew rate per edge cannot serve both steps, and the limits were taken from the tail currents at the present input and output (attempt 2). The ramp of the large rising step then needs a capacitance 0.15 to 0.18 pF above C_m, which is the tail capacitance of attempt 3. It also puts the charge of the tail nodes into the Miller node during the input edge, which the transistor shows as a jump of 50 to 90 mV at the start of the 1 V ramp. The single second pole gave a smooth approach, while the transistors ring at 125 to 170 MHz after the slew and dip by up to 12 % of a small step near 9 ns. The quadratic fit of attempt 4 reproduces that dip, but with the hard clip the model rang after every slew. The smooth saturation of attempt 5 removed most of it. Attempts 6 and 7 move the errors by less than a point, because over the 1 V step the auxiliary pairs carry at most 2 % of the gm and the input pin follows the source within about 20 mV. They are kept because the auxiliary pairs and the chains decide the settling near the rails, and because the input capacitance is then measured rather than fitted to a noisy source current.

The following variants were tried on top of attempt 6 and not kept. The worst corner of each is given.

| Variant | Worst error (%) |
|---|---|
| square-law pair transfer (full current at sqrt(2) times I/gm) in place of tanh | +19.5 (ff_cold, rise) |
| open-loop pair transfer measured at mid-rail in place of tanh | +18.7 (ff_cold, rise) |
| charge that the fold limit holds back returned once the current drops below it | -17.5 (ff_cold, fall) |
| pole pair fitted where the loop gain lies between 0.3 and 4 | -16.4 (ff_cold, fall) |
| pole pair fitted to the closed-loop step of the measured loop gain | -15.8 (ff_cold, fall) |

The measured pair transfer lies between tanh and the square law (0.89 of the tail current at 1.12 times I/gm, against 0.81 and 0.93). The sharper knee makes the model ring above 1 mV after the rising edge at ff_cold, where the transistor does not, because the model has no other softening of the slew end. Every variant moves single lobes near 1 mV across the band, so none was chosen for a corner alone.

Source: schematic, in the runs named above, from commit adb410f for attempts 0 to 7 and the variants and from the working tree of commit 43763cc for section 3. The refit folders were kept only under /tmp and are not part of the project.
